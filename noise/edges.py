"""Edge jitter of the feedback divider, divide2 and the output buffer, bounded from their own nodes.

Every node that crosses its mid-swing between the clock edge that starts an
edge and that edge itself adds kT/C / slew^2 to its variance. C counts the
netlist's capacitors on the node and the gates on it, but no junction, so it
lies under the node's real load and the figure bounds the thermal jitter from
above.
"""

import re
from pathlib import Path

import numpy as np

from measure.wave import WaveformError, crossings, read_wrdata
from model import fit
from noise import NoiseError
from noise.netlist import subckt_table
from noise.pump import BOLTZMANN

# gate oxide of the kit's 1.8 V devices, about 4.1 nm (F/um^2)
GATE_CAPACITANCE = 8.4e-15
C_FLOOR = 0.5e-15
EDGE_STEPS = 40
# From any state the 3-bit program counter reaches its terminal count within
# eight prescaler cycles, so the run lasts that long at the larger modulus, then
# one feedback period more. The first clock cycles are not written.
COUNTER_CYCLES = 8 * 5
EDGE_LEAD = 10
# nodes swinging less than this are not switching
MIN_SWING = 0.3
# each cell with its nets in the deck
CELLS = {
    "xpre": ("prescaler45", ["clk", "mc", "pout", "vddp", "vdd", "0"]),
    "xswallow": ("swallow_counter", ["pout", "s0", "s1", "load", "mc", "vdd", "0"]),
    "xprogram": ("program_counter", ["pout", "p0", "p1", "p2", "load", "fb", "vdd", "0"]),
    "xdiv2": ("divide2", ["clk", "0", "q", "vdd", "0"]),
    "xbuffer": ("clock_buffer", ["q", "out", "vdd", "0"]),
}
# the deck's own capacitors on the nets between the cells
TOP_NETS = {"clk": 10e-15, "pout": 5e-15, "mc": 3e-15, "load": 3e-15, "fb": 6e-15, "q": 4e-15, "out": 300e-15}
GLOBAL_NETS = {"0", "gnd"}
# the cells and nets that an edge passes through, from the clock edge that starts it
BUFFER_PATH = ("xdiv2", "xbuffer", "q", "out")
DIVIDER_PATH = ("xpre", "xprogram", "pout", "fb")


def _value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+0-9.e]+)([fpnum]?)", text)
    if not match:
        raise NoiseError(f"'{text}' is not a value")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def internal_nets(table, cell, prefix, loads=None):
    """Flattened names of an instance's own nets and its subcircuits', with the capacitance (F) seen on each.

    Each net gets [total, gates]: the capacitors on the net and W L of every gate
    on it, inside this instance and below, and the gates' share alone.
    """
    if cell not in table:
        raise NoiseError(f"no subcircuit {cell} in the netlist or the files it includes")
    loads = {} if loads is None else loads
    ports, lines = table[cell]

    def name(net):
        return None if net in GLOBAL_NETS else (f"{prefix}.{net}" if net not in ports else (prefix, net))

    for line in lines:
        fields = line.split()
        terminals = [field for field in fields if "=" not in field]
        if not terminals or terminals[0][0] not in "xc":
            continue
        if terminals[0][0] == "c":
            for net in terminals[1:3]:
                if name(net) is not None:
                    loads.setdefault(name(net), [0.0, 0.0])[0] += _value(terminals[3])
            continue
        model = terminals[-1]
        if model in table:
            inner = internal_nets(table, model, f"{prefix}.{terminals[0]}")
            for net, value in inner.items():
                if isinstance(net, tuple):
                    port = table[model][0].index(net[1])
                    net = name(terminals[1 + port])
                if net is not None:
                    entry = loads.setdefault(net, [0.0, 0.0])
                    entry[0] += value[0]
                    entry[1] += value[1]
        elif "fet" in model:
            params = dict(field.split("=", 1) for field in fields if "=" in field)
            area = _value(params.get("w", "0")) * _value(params.get("l", "0")) * _value(params.get("m", "1"))
            gate = name(terminals[2])
            if gate is not None:
                loads.setdefault(gate, [0.0, 0.0])
                loads[gate][0] += area * GATE_CAPACITANCE
                loads[gate][1] += area * GATE_CAPACITANCE
            for net in (terminals[1], terminals[3]):
                if name(net) is not None:
                    loads.setdefault(name(net), [0.0, 0.0])
    return loads


def edge_deck(env, modulus, frequency, nets, waves):
    vdd = float(env["SIGNOFF_VDD"])
    period = 1 / frequency
    cycles = COUNTER_CYCLES + modulus + 2
    stop = cycles * period
    step = period / EDGE_STEPS
    pwl = fit.clock_pwl([{"freq": frequency, "start": 0.0, "cycles": cycles}], vdd)
    lines = fit.deck_head(env, f"Divider and output edges at N = {modulus}, {frequency / 1e6:.0f} MHz")
    lines += [
        "Vpd pd_src 0 0",
        "Rpd pd_src pd 1k",
        *fit.bias_lines(),
        "* ring-like clock through kit inverters",
        "Vclk src 0 pwl(",
        *[f"+ {point}" for point in pwl],
        "+ )",
        "Xdrive1 src 0 0 vdd vdd clkb sky130_fd_sc_hd__inv_1",
        "Xdrive2 clkb 0 0 vdd vdd clk sky130_fd_sc_hd__inv_2",
        *fit.divider_lines(modulus, vdd, "clk"),
        "Xdiv2 clk 0 q vdd 0 divide2",
        "Xbuffer q out vdd 0 clock_buffer",
        "Cout out 0 300f",
        "Cw_q q 0 4f",
        "Cw_ring clk 0 10f",
        ".save " + " ".join(f"v({net})" for net in nets),
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {step:.4e} {stop:.6e} {EDGE_LEAD * period:.6e} {step:.4e}",
        f"wrdata {waves} " + " ".join(f"v({net})" for net in nets),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def node_loads(table):
    """Capacitance (F) on every node of the cells and on the nets between them, and the gates' share."""
    loads = {net: [value, 0.0] for net, value in TOP_NETS.items()}
    for instance, (cell, connections) in CELLS.items():
        ports = table.get(cell, ([], []))[0]
        if len(ports) != len(connections):
            raise NoiseError(f"{cell} has ports {' '.join(ports)}, not the {len(connections)} the deck connects")
        for net, (total, gates) in internal_nets(table, cell, instance).items():
            if isinstance(net, tuple):
                net = connections[ports.index(net[1])]
                if net not in TOP_NETS:
                    continue
            entry = loads.setdefault(net, [0.0, 0.0])
            entry[0] += total
            entry[1] += gates
    return loads


def node_crossings(wave, loads, temp_c):
    """Mid-swing crossings of every switching node that drives a gate, each with kT/C / slew^2 (s^2).

    A node inside a series stack drives no gate, and its noise moves no edge
    by itself.
    """
    time = wave["time"]
    energy = BOLTZMANN * (temp_c + 273.15)
    found = []
    for net, (total, gates) in loads.items():
        if gates <= 0 and net not in ("out", "fb"):
            continue
        capacitance = max(total, C_FLOOR)
        value = wave[f"v({net})"]
        low, high = np.percentile(value, [1, 99])
        if high - low < MIN_SWING:
            continue
        level = 0.5 * (low + high)
        slope = np.gradient(value, time)
        for edge in ("rise", "fall"):
            for moment in crossings(time, value, level, edge):
                slew = abs(float(np.interp(moment, time, slope)))
                if slew > 0:
                    found.append((float(moment), net, energy / capacitance / slew ** 2))
    return found


def path_variance(found, start, stop, path):
    """The variance added by the crossings of the path's nodes between start and stop."""
    return sum(variance for moment, net, variance in found
               if start < moment <= stop and (net in path or net.startswith(tuple(f"{cell}." for cell in path))))


def edge_jitter(wave, loads, vdd, temp_c):
    """Worst bound (s rms) on a feedback rising edge and on an output rising edge."""
    time = wave["time"]
    ring = np.sort(np.concatenate([crossings(time, wave["v(clk)"], vdd / 2, edge) for edge in ("rise", "fall")]))
    found = node_crossings(wave, loads, temp_c)

    def trigger(moment):
        earlier = ring[ring < moment]
        if len(earlier) == 0:
            raise NoiseError(f"no ring edge before the edge at {moment * 1e9:.2f} ns")
        return earlier[-1]

    out = crossings(time, wave["v(out)"], vdd / 2, "rise")
    fb = crossings(time, wave["v(fb)"], vdd / 2, "rise")
    if len(out) < 2 or len(fb) < 1:
        raise NoiseError(f"{len(out)} output and {len(fb)} feedback rising edges in the edge run")
    buffers = max(path_variance(found, trigger(moment), moment, BUFFER_PATH) for moment in out[1:])
    divider = []
    for moment in fb:
        clocks = [earlier for earlier, net, _ in found if net == "pout" and earlier < moment]
        if not clocks:
            continue
        divider.append(path_variance(found, trigger(max(clocks)), moment, DIVIDER_PATH))
    if not divider:
        raise NoiseError("no feedback edge with a prescaler edge before it")
    return float(np.sqrt(max(divider))), float(np.sqrt(buffers))


def measure_edges(env, folder, modulus, frequency):
    """Bounds (s rms) on the jitter of a feedback edge and of an output edge, from a ring-like clock."""
    vdd = float(env["SIGNOFF_VDD"])
    loads = node_loads(subckt_table([env["SIGNOFF_NETLIST"], env["SIGNOFF_HEADER"]]))
    name = f"edges_n{modulus}"
    waves = f"{name}.txt"
    fit.run_ngspice(edge_deck(env, modulus, frequency, list(loads), waves), name, folder)
    try:
        wave = read_wrdata(Path(folder) / waves, [f"v({net})" for net in loads])
    except WaveformError as error:
        raise NoiseError(f"edge run: {error}") from None
    divider, buffers = edge_jitter(wave, loads, vdd, float(env["SIGNOFF_TEMP"]))
    return {"divider": divider, "buffers": buffers, "nodes": len(loads)}
