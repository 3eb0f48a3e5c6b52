"""The ring's impulse sensitivity, from small charge kicks on one stage node in one transient.

A kick of charge q at phase theta of the cycle moves every later edge by
dt = h(theta) q, with h in s/C and dt > 0 for later edges. In Hajimiri and
Lee's terms h = -Gamma / (2 pi f0 q_max).
"""

from pathlib import Path

import numpy as np

from model import fit
from noise import NoiseError
from noise.ring import EDGES, RING_VCO, edge_sequences, read_stage_waves, ring_lines, transient_lines

KICKS = 20
# periods from one kick to the next; the first after a kick is left out of the fits
KICK_SPACING = 4
KICK_SKIP = 1.0
KICK_NODE = "x1"
# A few fC against a q_max near 230 fC (about 130 fF swinging 1.8 V at tt), in a
# pulse short against the stage's edge of about 0.4 ns.
KICK_CHARGE = 4e-15
KICK_RISE = 5e-12
KICK_FLAT = 10e-12
ISF_STEPS = 200
ISF_SETTLE = 20e-9
MIN_FIT_EDGES = 3


def kick_times(period, kicks=KICKS, spacing=KICK_SPACING, start=ISF_SETTLE):
    """Kick centres, each 1/kicks of a cycle further on than the last and the first after start's settling."""
    first = start + spacing * period
    return first + np.arange(kicks) * (spacing + 1 / kicks) * period


def kick_guard():
    return KICK_FLAT / 2 + KICK_RISE


def kick_pwl(times, charge):
    """A trapezoid of current for each kick, carrying charge."""
    amplitude = charge / (KICK_FLAT + KICK_RISE)
    points = ["0 0"]
    for time in times:
        begin = time - kick_guard()
        points += [f"{begin:.6e} 0", f"{begin + KICK_RISE:.6e} {amplitude:.6e}",
                   f"{time + KICK_FLAT / 2:.6e} {amplitude:.6e}", f"{time + kick_guard():.6e} 0"]
    return points


def kick_deck(env, band, vctrl, period, times, charge, waves, cell=RING_VCO):
    step = period / ISF_STEPS
    stop = times[-1] + (KICK_SPACING + 1 / len(times)) * period
    lines = fit.deck_head(env, f"Ring impulse sensitivity, {len(times)} kicks on {KICK_NODE}, band {band}, "
                               f"vctrl {vctrl:.4f} V")
    lines += ring_lines(env, band, vctrl, cell)
    lines += [
        f"Ikick 0 xvco.{KICK_NODE} pwl(",
        *[f"+ {point}" for point in kick_pwl(times, charge)],
        "+ )",
        *transient_lines(step, stop, waves),
    ]
    return "\n".join(lines) + "\n"


def line_shift(times, before, after, kick):
    """Shift at the kick between lines fitted to one edge sequence before and after it.

    Each line is t = a + b i over the edges' running index i. Both are read at the
    kick's own index, found on the line before. Returns the shift and that index.
    """
    index = np.arange(len(times))
    sides = []
    for start, stop in (before, after):
        inside = (times >= start) & (times < stop)
        if inside.sum() < MIN_FIT_EDGES:
            raise NoiseError(f"{inside.sum()} edges between {start * 1e9:.2f} and {stop * 1e9:.2f} ns, "
                             f"at least {MIN_FIT_EDGES} needed for a line")
        sides.append(np.polyfit(index[inside], times[inside], 1))
    (slope, intercept), line_after = sides
    at = (kick - intercept) / slope
    return float(np.polyval(line_after, at) - (intercept + slope * at)), float(at)


def kick_response(sequences, times, period, charge):
    """Phase of each kick and h (s/C), with the spread of the six edge sequences' shifts.

    Phase 0 is the rising crossing of x1. The line before a kick uses the edges
    from KICK_SKIP periods after the kick before it, the line after from
    KICK_SKIP periods after the kick to the next kick.
    """
    times = np.asarray(times, dtype=float)
    pitch = float(np.mean(np.diff(times))) if len(times) > 1 else (KICK_SPACING + 1) * period
    bounds = np.concatenate([[times[0] - pitch], times, [times[-1] + pitch]])
    skip = KICK_SKIP * period
    phases, sensitivities, spreads = [], [], []
    for k, kick in enumerate(times):
        before = (bounds[k] + skip, kick - kick_guard())
        after = (kick + skip, bounds[k + 2] - kick_guard())
        shifts = []
        for key in EDGES:
            shift, at = line_shift(sequences[key], before, after, kick)
            shifts.append(shift)
            if key == (KICK_NODE, "rise"):
                phases.append(at % 1.0)
        sensitivities.append(np.mean(shifts) / charge)
        spreads.append(np.std(shifts) / charge)
    order = np.argsort(phases)
    return np.array(phases)[order], np.array(sensitivities)[order], np.array(spreads)[order]


def measure_isf(env, folder, band, vctrl, period, charge=KICK_CHARGE, kicks=KICKS, tag="", cell=RING_VCO):
    """h(phase) of the ring's stage node x1 at one lock point, from one transient."""
    vdd = float(env["SIGNOFF_VDD"])
    name = f"kicks_b{band}_{vctrl:.4f}{tag}"
    waves = f"{name}.txt"
    times = kick_times(period, kicks)
    fit.run_ngspice(kick_deck(env, band, vctrl, period, times, charge, waves, cell), name, folder)
    wave = read_stage_waves(Path(folder) / waves, "kick run")
    sequences = edge_sequences(wave, vdd / 2)
    rises = sequences[(KICK_NODE, "rise")]
    settled = rises[(rises > ISF_SETTLE) & (rises < times[0])]
    if len(settled) < 2:
        raise NoiseError("the ring does not run before the first kick")
    measured = (settled[-1] - settled[0]) / (len(settled) - 1)
    phases, h, spread = kick_response(sequences, times, measured, charge)
    return {"phases": phases, "h": h, "spread": spread, "period": measured}
