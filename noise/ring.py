"""The ring at one lock point: its running cycle and its frequency's gain from the starving gates."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from measure.wave import WaveformError, crossings, read_wrdata
from model import fit
from noise import NoiseError

STAGES = ("x1", "x2", "x3")
EDGES = tuple((stage, edge) for stage in STAGES for edge in ("rise", "fall"))

# The ring's period settles within 1 ps of its own in 10 ns from its start, and
# the gates do not move while it starts: the band gates sit on 20 pF and the fine
# gates on diodes. At tt, N = 12, band 1, windows from 12 and 20 ns gave the same
# gains within 0.6%.
SETTLE = 12e-9
WINDOW_PERIODS = 8
CYCLE_STEPS = 50
CYCLE_POINTS = 24
MIN_EDGES = 4


@dataclass(frozen=True)
class Gate:
    """A starving gate node of the ring: the current stepped into it, the sign its df/dv must have, its path."""

    node: str
    step: float
    sign: int
    path: str


@dataclass(frozen=True)
class RingCell:
    """How the budget instantiates a ring: its ports in the decks and its starving gate nodes."""

    ports: str
    gates: tuple


# The band nodes sit behind 1 MOhm with hold low, so 3 nA moves them about 3 mV,
# as 1 uA moves the diode nodes of the fine path. A PMOS gate slows the ring as
# it rises and an NMOS gate speeds it up.
GATES = (
    Gate("vbp", 3e-9, -1, "band"),
    Gate("vbn", 3e-9, 1, "band"),
    Gate("fsum", 1e-6, -1, "fine"),
    Gate("vfn", 1e-6, 1, "fine"),
)
RING_VCO = RingCell("vctrl band0 band1 band2 ibias_ring pd 0 ring vdd 0", GATES)


def band_bits(band):
    return [(band >> index) & 1 for index in range(3)]


def ring_lines(env, band, vctrl, cell=RING_VCO):
    """ring_vco with bias_gen at one band, vctrl held by a source, hold low.

    The prescaler, divide2 and buffer are left off the ring's output. The level
    restorer keeps them off the stage nodes: at tt the held ring runs within 0.1%
    of the model's table, which was measured with them, and they would double
    the kick run's time.
    """
    vdd = float(env["SIGNOFF_VDD"])
    return [
        "Vpd pd_src 0 0",
        "Rpd pd_src pd 1k",
        f"Vctrl vctrl 0 {vctrl:.6f}",
        *fit.logic_sources("band", band_bits(band), vdd),
        "Xbias pd ibias_cp ibias_ring iref_comp vdd 0 bias_gen",
        "Xcp_load ibias_cp ibias_cp 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "Xcomp iref_comp vddp vdd 0 compensator",
        f"Xvco {cell.ports} ring_vco",
        "Cw_ring ring 0 10f",
    ]


def stage_vectors():
    return [f"v(xvco.{stage})" for stage in STAGES]


# ---------------------------------------------------------------- running cycle and df/dv

def step_sources(cell):
    return [f"I{gate.node} 0 xvco.{gate.node} dc 0" for gate in cell.gates]


def step_states(cell):
    """The DC steps of a cycle run or an operating point: none, then each gate's current alone."""
    states = [("base", {gate.node: 0.0 for gate in cell.gates})]
    for stepped in cell.gates:
        states.append((stepped.node, {gate.node: gate.step if gate is stepped else 0.0 for gate in cell.gates}))
    return states


def cycle_deck(env, band, vctrl, period, waves, cell=RING_VCO):
    """One transient unperturbed and one with a DC current into each gate, in one ngspice run.

    The band gates settle through 1 MOhm onto 20 pF, 20 us, so each step goes in
    before the operating point instead of during a run.
    """
    step = period / CYCLE_STEPS
    lines = fit.deck_head(env, f"Ring cycle and df/dv at the starving gates, band {band}, vctrl {vctrl:.4f} V")
    lines += ring_lines(env, band, vctrl, cell)
    lines += step_sources(cell)
    lines += [".ic v(xvco.x1)=0", ".save " + " ".join(stage_vectors()), ".control", "set num_threads=1",
              "set wr_singlescale", "set wr_vecnames"]
    for name, currents in step_states(cell):
        lines += [f"alter i{node} dc = {current:.4e}" for node, current in currents.items()]
        lines += [f"tran {step:.4e} {SETTLE + WINDOW_PERIODS * period:.6e} 0 {step:.4e}",
                  f"wrdata {waves}_{name}.txt " + " ".join(stage_vectors()), "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def transient_lines(step, stop, waves):
    """The ring started off its metastable point, run with a fixed largest step, the stage nodes written."""
    return [
        ".ic v(xvco.x1)=0",
        ".save " + " ".join(stage_vectors()),
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {step:.4e} {stop:.6e} 0 {step:.4e}",
        f"wrdata {waves} " + " ".join(stage_vectors()),
        ".endc",
        ".end",
    ]


def read_stage_waves(path, run):
    """The stage nodes' waveforms that a run wrote; a missing or garbled file fails with the run's name."""
    try:
        return read_wrdata(path, stage_vectors())
    except WaveformError as error:
        raise NoiseError(f"{run}: {error}") from None


def edge_sequences(wave, level):
    """Crossing times of every stage node through level, rising and falling."""
    return {(stage, edge): crossings(wave["time"], wave[f"v(xvco.{stage})"], level, edge)
            for stage, edge in EDGES}


def window_frequency(sequences, start, stop):
    """Ring frequency over a window, the mean over the six edge sequences of each one's whole periods."""
    frequencies = []
    for key, times in sequences.items():
        inside = times[(times >= start) & (times <= stop)]
        if len(inside) < MIN_EDGES:
            raise NoiseError(f"{len(inside)} {key[1]} edges of {key[0]} between {start * 1e9:.1f} and "
                             f"{stop * 1e9:.1f} ns, at least {MIN_EDGES} needed")
        frequencies.append((len(inside) - 1) / (inside[-1] - inside[0]))
    return float(np.mean(frequencies))


def starving_gains(states, gates):
    """df/dv (Hz/V) at each gate, df = sum K_i dv_i, from a step into each gate against the base.

    Each state holds the ring's frequency and every gate's voltage. A step into
    one gate moves others too, through the mirrors between them, so the steps
    are solved together. A gain against its gate's sign fails.
    """
    nodes = [gate.node for gate in gates]
    missing = [node for node in ["base", *nodes] if node not in states]
    if missing:
        raise NoiseError(f"no step state for {', '.join(missing)}; df/dv needs a step into every gate")
    base = states["base"]
    try:
        changes = np.array([[states[stepped][node] - base[node] for node in nodes] for stepped in nodes])
    except KeyError as error:
        raise NoiseError(f"a step state lacks the voltage of {error.args[0]}") from None
    shifts = np.array([states[stepped]["frequency"] - base["frequency"] for stepped in nodes])
    if not np.all(np.isfinite(changes)) or not np.all(np.isfinite(shifts)) or np.linalg.cond(changes) > 100:
        raise NoiseError("the steps move the gates alike, so df/dv at " + ", ".join(nodes) + " cannot be told apart")
    gains = dict(zip(nodes, np.linalg.solve(changes, shifts).tolist()))
    for gate in gates:
        if np.sign(gains[gate.node]) != gate.sign:
            raise NoiseError(f"df/dv at {gate.node} is {gains[gate.node] / 1e9:.3f} GHz/V, where its sign must be "
                             f"{'+' if gate.sign > 0 else '-'}")
    return gains


def cycle_points(wave, sequences, start, stop, count=CYCLE_POINTS):
    """Stage node voltages at count points of the cycle, averaged over the whole cycles in a window.

    Phase 0 is the rising crossing of x1; point j lies j/count of each cycle later.
    """
    rises = sequences[("x1", "rise")]
    rises = rises[(rises >= start) & (rises <= stop)]
    if len(rises) < 2:
        raise NoiseError("no whole cycle of x1 in the window")
    phases = np.arange(count) / count
    voltages = np.zeros((count, len(STAGES)))
    for first, last in zip(rises, rises[1:]):
        times = first + phases * (last - first)
        voltages += np.stack([np.interp(times, wave["time"], wave[f"v(xvco.{stage})"]) for stage in STAGES], axis=1)
    return phases, voltages / (len(rises) - 1)


def measure_cycle(env, folder, band, vctrl, period, cell=RING_VCO):
    """Frequency alone and with each gate's step, and the cycle's stage voltages, at one lock point."""
    vdd = float(env["SIGNOFF_VDD"])
    name = f"cycle_b{band}_{vctrl:.4f}"
    fit.run_ngspice(cycle_deck(env, band, vctrl, period, name, cell), name, folder)
    window = (SETTLE, SETTLE + WINDOW_PERIODS * period)
    frequencies = {}
    for state, _ in step_states(cell):
        wave = read_stage_waves(Path(folder) / f"{name}_{state}.txt", f"cycle run, {state}")
        sequences = edge_sequences(wave, vdd / 2)
        frequencies[state] = window_frequency(sequences, *window)
        if state == "base":
            phases, voltages = cycle_points(wave, sequences, *window)
    return {"frequency": frequencies["base"], "frequencies": frequencies, "phases": phases, "voltages": voltages}
