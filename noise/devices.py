"""The ring held still at one lock point: the bias chain's noise and the stage devices' noise.

Both decks hold the three stage nodes with sources, so the ring cannot run
and .noise sees one bias point. The bias chain's deck holds them at their
mean over the cycle; the stage deck moves them through points of the cycle.
"""

import re
from pathlib import Path

import numpy as np

from model import fit
from noise import NoiseError, netlist, spectra
from noise.ring import RING_VCO, STAGES, ring_lines, step_sources, step_states

# one-sided densities from 1 kHz to 1 GHz
NOISE_SWEEP = "dec 10 1k 1g"
SUPPLIES = {"vdd", "vss", "0"}
CHAIN_GROUPS = ("band", "filter", "fine")


# ---------------------------------------------------------------- netlist

def resistor_bodies(path, cells):
    """Paths of every xhigh_po resistor in the given instances, as {instance: cell}."""
    table = netlist.subckt_table([path])
    return [f"{instance}.{name}" for instance, cell in cells.items()
            for name, model, _, _ in netlist.devices(table, cell) if "res_xhigh_po" in model]


def reached_devices(table, cell, nets, kinds=("fet",)):
    """A cell's devices of the given kinds on a drain-source (or resistor) path from the nets to a supply."""
    devices = [device for device in netlist.devices(table, cell) if any(kind in device[1] for kind in kinds)]
    reached, frontier, found = set(nets), list(nets), []
    while frontier:
        net = frontier.pop()
        for name, model, drain, source in devices:
            if net in (drain, source) and (name, model) not in found:
                found.append((name, model))
                other = source if net == drain else drain
                if other not in SUPPLIES and other not in reached:
                    reached.add(other)
                    frontier.append(other)
    return found


def stage_devices(path, stage, cell="ring_vco"):
    """A cell's devices whose current reaches a stage node: drain-source paths from it to a supply."""
    found = reached_devices(netlist.subckt_table([path]), cell, [stage])
    if not found:
        raise NoiseError(f"no device of {cell} drives {stage}")
    return found


def chain_groups(path, gates, cell="ring_vco", instance="xvco"):
    """The ring's bias-chain devices outside the band chain, as {label: group}.

    The fine path holds every device on a drain-source or resistor path from a
    fine gate to a supply. The band filter holds the resistors with an end on a
    band gate. Any other device of the chain, bias_gen's among them, belongs to
    the band chain.
    """
    table = netlist.subckt_table([path])
    fine = [gate.node for gate in gates if gate.path == "fine"]
    band = {gate.node for gate in gates if gate.path == "band"}
    groups = {f"{instance}.{name}": "fine"
              for name, _ in reached_devices(table, cell, fine, kinds=("fet", "res_xhigh_po", "res_high_po"))}
    for name, model, first, second in netlist.devices(table, cell):
        if ("res_xhigh_po" in model or "res_high_po" in model) and {first, second} & band:
            groups[f"{instance}.{name}"] = "filter"
    return groups


# ---------------------------------------------------------------- resistor bodies

def body_name(path):
    return "body_" + path.replace(".", "_")


def body_lines(paths):
    """A thermal copy across each xhigh_po body: a plain resistor's noise, read by a noiseless VCCS.

    The kit builds the body as a behavioural resistor, which is silent in .noise.
    With the copy equal to the body and the gain 1/R, the VCCS puts 4kT/R across
    the body. Both are set at the operating point by body_control.
    """
    lines = []
    for path in paths:
        name = body_name(path)
        lines += [f"R{name} {name} 0 1meg", f"G{name} {path}.t1 {path}.t2 {name} 0 1u"]
    return lines


def body_control(paths):
    # A body's value is its voltage over the current in the head beside it.
    lines = ["op"]
    for path in paths:
        name = body_name(path)
        lines += [
            f"let r_{name} = abs(v({path}.t1, {path}.t2) / @r.{path}.rend1[i])",
            f"let g_{name} = 1 / r_{name}",
            f"alter r{name} = $&r_{name}",
            f"alter g{name} gain = $&g_{name}",
            f'echo "body {path} $&r_{name}"',
        ]
    return lines


def read_bodies(text, paths):
    found = re.findall(r"^body\s+(\S+)\s+([-+0-9.eE]+)\s*$", text, re.MULTILINE)
    values = {path: float(value) for path, value in found}
    if sorted(values) != sorted(paths) or not all(1.0 < value < 1e9 for value in values.values()):
        raise NoiseError("resistor bodies at the operating point: " + ", ".join(f"{p} {v:g}" for p, v in values.items())
                         + f"; expected one value between 1 Ohm and 1 GOhm for each of {', '.join(paths)}")
    return values


# ---------------------------------------------------------------- held ring

def held_lines(env, band, vctrl, voltages, cell=RING_VCO):
    lines = ring_lines(env, band, vctrl, cell)
    lines += [f"V{stage} xvco.{stage} 0 {voltage:.6f}" for stage, voltage in zip(STAGES, voltages)]
    # .noise needs an input with an AC value; this one reaches nothing
    lines += ["Vnoise_in noise_in 0 dc 0 ac 1", "Rnoise_in noise_in 0 1k"]
    return lines


def starving_control(mean, cell=RING_VCO):
    """Operating points of the held ring at the cycle's mean: alone, then with each gate's step."""
    lines = [f"alter v{stage} dc = {voltage:.6f}" for stage, voltage in zip(STAGES, mean)]
    echoed = " ".join(f"$&v(xvco.{gate.node})" for gate in cell.gates)
    for name, currents in step_states(cell):
        lines += [f"alter i{node} dc = {current:.4e}" for node, current in currents.items()]
        lines += ["op", f'echo "starving {name} {echoed}"']
    return lines + [f"alter i{gate.node} dc = 0" for gate in cell.gates]


def read_starving(text, name, cell=RING_VCO):
    """The gates' voltages at each step state that starving_control echoed."""
    nodes = [gate.node for gate in cell.gates]
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) != len(nodes) + 2 or fields[0] != "starving":
            continue
        try:
            found[fields[1]] = dict(zip(nodes, (float(field) for field in fields[2:])))
        except ValueError:
            raise NoiseError(f"{name}: unreadable line {line.strip()!r}") from None
    expected = [state for state, _ in step_states(cell)]
    if sorted(found) != sorted(expected):
        raise NoiseError(f"{name}: the held ring's gates were echoed for {', '.join(sorted(found)) or 'no state'}, "
                         f"not for {', '.join(expected)}")
    return found


def frequency_lines(gains):
    """Noiseless VCVS in series that put sum K_i v(gate_i), the ring's frequency in Hz, on node freq."""
    nodes = list(gains)
    if not nodes:
        raise NoiseError("no starving gate to read the ring's frequency from")
    outputs = ["freq"] + [f"freq_{index}" for index in range(1, len(nodes))] + ["0"]
    lines = [f"Ek_{node} {outputs[index]} {outputs[index + 1]} xvco.{node} 0 {gains[node]:.6e}"
             for index, node in enumerate(nodes)]
    return lines + ["Rfreq freq 0 1meg"]


def bias_noise_deck(env, band, vctrl, voltages, gains, bodies, table, cell=RING_VCO):
    """.noise of sum K_i v(gate_i), the ring's frequency in Hz, with hold low so the band filters are in."""
    lines = fit.deck_head(env, f"Bias chain's noise to the ring's frequency, band {band}, vctrl {vctrl:.4f} V",
                          solver="sparse")
    lines += held_lines(env, band, vctrl, voltages, cell)
    lines += body_lines(bodies)
    lines += frequency_lines(gains)
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    lines += body_control(bodies)
    lines += [f"noise v(freq) vnoise_in {NOISE_SWEEP} 1", "setplot previous", f"wrdata {table} all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure_bias_chain(env, folder, band, vctrl, voltages, gains, cell=RING_VCO):
    """Frequency noise (Hz^2/Hz) of the ring from its bias chain, by device, with the body values used."""
    bodies = resistor_bodies(env["SIGNOFF_NETLIST"], {"xvco": "ring_vco", "xbias": "bias_gen"})
    name = f"bias_noise_b{band}_{vctrl:.4f}"
    table = f"{name}.txt"
    text = fit.run_ngspice(bias_noise_deck(env, band, vctrl, voltages, gains, bodies, table, cell), name, folder)
    values = read_bodies(text, bodies)
    columns = spectra.read_table(Path(folder) / table)
    return {"frequency": columns["frequency"], "total": spectra.total_density(columns),
            "devices": spectra.device_spectra(columns), "bodies": values,
            "negative_parts": columns["negative_parts"]}


# ---------------------------------------------------------------- stage devices over the cycle

def stage_columns(devices):
    columns = ["onoise_spectrum"]
    for name, model in devices:
        column = f"onoise.m.xvco.{name}.m{model}"
        columns += [column, column + ".1overf"]
    return columns


def stage_noise_deck(env, band, vctrl, voltages, devices, table, cell=RING_VCO):
    """The gates' steps with the ring held, then .noise of the current into x1 at each cycle point.

    The source holding x1 takes the stage's noise current; a noiseless CCVS of
    1 Ohm reads it as a voltage.
    """
    lines = fit.deck_head(env, f"Stage noise over the cycle, band {band}, vctrl {vctrl:.4f} V", solver="sparse")
    lines += held_lines(env, band, vctrl, voltages[0], cell)
    lines += step_sources(cell)
    lines += ["Hsense sense 0 Vx1 1", "Rsense sense 0 1meg"]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    lines += starving_control(np.mean(voltages, axis=0), cell)
    for index, point in enumerate(voltages):
        lines += [f"alter v{stage} dc = {voltage:.6f}" for stage, voltage in zip(STAGES, point)]
        lines += [f"noise v(sense) vnoise_in {NOISE_SWEEP} 1", "setplot previous",
                  f"wrdata {table}_{index}.txt " + " ".join(stage_columns(devices)), "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure_stage_noise(env, folder, band, vctrl, voltages, cell=RING_VCO):
    """Stage 1's noise current into x1 (A^2/Hz) at each cycle point, white summed and flicker by device,
    with the held ring's gate voltages alone and with each gate's step."""
    devices = stage_devices(env["SIGNOFF_NETLIST"], "x1")
    name = f"stage_noise_b{band}_{vctrl:.4f}"
    text = fit.run_ngspice(stage_noise_deck(env, band, vctrl, voltages, devices, name, cell), name, folder)
    starving = read_starving(text, name, cell)
    white, flicker, frequency = [], [], None
    for index in range(len(voltages)):
        columns = spectra.read_table(Path(folder) / f"{name}_{index}.txt", stage_columns(devices))
        if frequency is not None and not np.allclose(columns["frequency"], frequency):
            raise NoiseError(f"{name}_{index}.txt: frequencies differ from the first point's")
        frequency = columns["frequency"]
        parts = spectra.device_spectra(columns)
        white.append(sum(part["white"] for part in parts.values()))
        flicker.append({label: part["flicker"] for label, part in parts.items()})
    labels = sorted(flicker[0])
    return {"frequency": frequency, "white": np.array(white),
            "flicker": {label: np.array([point[label] for point in flicker]) for label in labels},
            "devices": labels, "starving": starving}
