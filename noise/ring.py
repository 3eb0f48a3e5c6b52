"""The ring at one lock point: its running cycle and its frequency's gain from the starving bias."""

from pathlib import Path

import numpy as np

from measure.wave import WaveformError, crossings, read_wrdata
from model import fit
from noise import NoiseError

STAGES = ("x1", "x2", "x3")
EDGES = tuple((stage, edge) for stage in STAGES for edge in ("rise", "fall"))

# vbp and vbn settle with about 6 ns once the ring runs, and within 5 ns of a step
SETTLE = 20e-9
WINDOW = 8e-9
STEP_SETTLE = 8e-9
# about 3 mV on either starving node, a 1% move of the ring
STEP_CURRENT = 1e-6
STEP_EDGE = 100e-12
CYCLE_STEPS = 50
CYCLE_POINTS = 24
MIN_EDGES = 4


def band_bits(band):
    return [(band >> index) & 1 for index in range(3)]


def ring_lines(env, band, vctrl):
    """ring_vco with bias_gen at one band, vctrl held by a source.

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
        "Xvco vctrl band0 band1 band2 ibias_ring pd 0 ring vdd 0 ring_vco",
        "Cw_ring ring 0 10f",
    ]


def stage_vectors():
    return [f"v(xvco.{stage})" for stage in STAGES]


# ---------------------------------------------------------------- running cycle and df/dv

def cycle_schedule():
    """Windows of the cycle run: unperturbed, then a current step on vbn, then one on vbp instead."""
    base = (SETTLE, SETTLE + WINDOW)
    vbn = (base[1] + STEP_SETTLE, base[1] + STEP_SETTLE + WINDOW)
    vbp = (vbn[1] + STEP_SETTLE, vbn[1] + STEP_SETTLE + WINDOW)
    return {"base": base, "vbn": vbn, "vbp": vbp, "vbn_step": base[1], "vbp_step": vbn[1]}


def cycle_deck(env, band, vctrl, period, waves):
    schedule = cycle_schedule()
    on, off = schedule["vbn_step"], schedule["vbp_step"]
    step = period / CYCLE_STEPS
    lines = fit.deck_head(env, f"Ring cycle and df/dv at the starving nodes, band {band}, vctrl {vctrl:.4f} V")
    lines += ring_lines(env, band, vctrl)
    lines += [
        f"Ivbn 0 xvco.vbn pwl(0 0 {on:.6e} 0 {on + STEP_EDGE:.6e} {STEP_CURRENT:.3e} "
        f"{off:.6e} {STEP_CURRENT:.3e} {off + STEP_EDGE:.6e} 0)",
        f"Ivbp 0 xvco.vbp pwl(0 0 {off:.6e} 0 {off + STEP_EDGE:.6e} {STEP_CURRENT:.3e})",
        *transient_lines(step, schedule["vbp"][1], waves),
    ]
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


def starving_gains(base, vbn_step, vbp_step):
    """Kp and Kn (Hz/V), df = Kp dv(vbp) + Kn dv(vbn), from the two steps against the base.

    Each state holds the ring's frequency and the two node voltages. A step on
    vbp moves vbn too, through the mirror that makes vbn, so the two steps are
    solved together.
    """
    changes = np.array([[state["vbp"] - base["vbp"], state["vbn"] - base["vbn"]] for state in (vbn_step, vbp_step)])
    shifts = np.array([state["frequency"] - base["frequency"] for state in (vbn_step, vbp_step)])
    if not np.all(np.isfinite(changes)) or np.linalg.cond(changes) > 100:
        raise NoiseError("the steps on vbn and vbp move the two nodes alike, so df/dv cannot be told apart")
    kp, kn = np.linalg.solve(changes, shifts)
    return float(kp), float(kn)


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


def measure_cycle(env, folder, band, vctrl, period):
    """Frequency alone and with each current step, and the cycle's stage voltages, at one lock point."""
    vdd = float(env["SIGNOFF_VDD"])
    name = f"cycle_b{band}_{vctrl:.4f}"
    waves = f"{name}.txt"
    fit.run_ngspice(cycle_deck(env, band, vctrl, period, waves), name, folder)
    wave = read_stage_waves(Path(folder) / waves, "cycle run")
    sequences = edge_sequences(wave, vdd / 2)
    schedule = cycle_schedule()
    frequencies = {key: window_frequency(sequences, *schedule[key]) for key in ("base", "vbn", "vbp")}
    phases, voltages = cycle_points(wave, sequences, *schedule["base"])
    return {"frequency": frequencies["base"], "frequencies": frequencies, "phases": phases, "voltages": voltages}
