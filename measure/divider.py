"""Pulse-swallow divider: values of N at which a feedback period or the swallow count is wrong."""

import os
import sys
from pathlib import Path

import numpy as np

from measure.prescaler import AnalysisError, input_runs
from measure.wave import WaveformError, crossings, read_wrdata, swing_level

WAVEFORM = "divider.txt"
COLUMNS = ("v(clk)", "v(pout)", "v(fb)", "v(p0)", "v(p1)", "v(p2)", "v(s0)", "v(s1)")
DIVISORS = range(12, 20)
FAST_HZ = 1.3e9
LOCK_HZ_PER_N = 50e6

# A run that opens with a step of P and S drops its first fb period. The step
# lands anywhere in the count, and fb rises at the start of the last prescaler
# cycle, so that period still begins with a cycle of the old count. In the
# first run the flip-flops' power-up state plays the same part. A run that
# only changes the input frequency keeps every period.
SKIP_PERIODS = 1
MIN_PERIODS = 2


def settings(time, columns, middles, level):
    """(P, S) in force at each input cycle, from the static control levels."""
    bits = {name: np.interp(middles, time, columns[f"v({name})"]) > level for name in ("p0", "p1", "p2", "s0", "s1")}
    p = bits["p0"] * 1 + bits["p1"] * 2 + bits["p2"] * 4
    s = bits["s0"] * 1 + bits["s1"] * 2
    return list(zip(p.tolist(), s.tolist()))


def case_of(run):
    p, s = run["label"]
    n = 4 * p + s
    if n not in DIVISORS or s > p:
        raise AnalysisError(f"P = {p}, S = {s} is not a setting of the divider")
    for name, target in (("lock", n * LOCK_HZ_PER_N), ("fast", FAST_HZ)):
        if abs(run["frequency"] / target - 1) < 0.01:
            return n, name
    raise AnalysisError(f"N = {n} runs at {run['frequency'] / 1e6:.1f} MHz, neither its lock frequency nor {FAST_HZ / 1e9:g} GHz")


def count_between(edges, start, stop):
    return int(np.count_nonzero((edges > start) & (edges <= stop)))


def check_period(start, stop, clk_edges, pout_edges, p, s):
    """Problems with one fb period, as text; empty when it is right."""
    problems = []
    n = 4 * p + s

    # the prescaler edge that launched each fb edge is the last one before it
    before = pout_edges[pout_edges <= start]
    after = pout_edges[pout_edges <= stop]
    if len(before) == 0:
        return ["no prescaler edge before fb"]

    # Count input cycles between the prescaler edges that launched fb, not
    # between the fb edges. fb trails its clk edge by 0.8 to 1.2 ns at the cold
    # crossings, more than a period at 1.3 GHz and less than one at N x 50 MHz,
    # so a period that straddles the bench's step in frequency would hold one
    # clk edge too few. pout trails clk by under 0.45 ns.
    cycles = count_between(clk_edges, before[-1], after[-1])
    if cycles != n:
        problems.append(f"{cycles} input cycles")

    # fb's own lag must hold still, or the loop would see a period other than N cycles
    inside = clk_edges[(clk_edges > before[-1]) & (clk_edges <= after[-1])]
    if len(inside) >= 2:
        moved = (stop - after[-1]) - (start - before[-1])
        if abs(moved) > np.min(np.diff(inside)) / 2:
            problems.append(f"fb's lag behind the prescaler moved {moved * 1e12:+.0f} ps")

    launch = pout_edges[(pout_edges >= before[-1]) & (pout_edges <= after[-1])]
    moduli = [count_between(clk_edges, a, b) for a, b in zip(launch[:-1], launch[1:])]
    fives = moduli.count(5)
    fours = moduli.count(4)
    if fives != s or fours != p - s or len(moduli) != p:
        problems.append(f"prescaler periods {moduli}")
    return problems


def analyse(columns):
    columns = {name.lower(): values for name, values in columns.items()}
    missing = [name for name in COLUMNS if name not in columns]
    if missing:
        raise AnalysisError(f"no column {', '.join(missing)}")
    time = columns["time"]
    level = swing_level(columns["v(clk)"])
    clk_edges = crossings(time, columns["v(clk)"], level, "rise")
    pout_edges = crossings(time, columns["v(pout)"], level, "rise")
    fb_edges = crossings(time, columns["v(fb)"], level, "rise")
    if len(clk_edges) < 3:
        raise AnalysisError("the input clock has fewer than three rising edges")

    middles = clk_edges[:-1] + np.diff(clk_edges) / 2
    runs = input_runs(clk_edges, settings(time, columns, middles, level))

    failures = {}
    seen = set()
    previous = None
    for run in runs:
        n, speed = case_of(run)
        seen.add((n, speed))
        p, s = run["label"]
        skip = SKIP_PERIODS if run["label"] != previous else 0
        previous = run["label"]
        inside = fb_edges[(fb_edges >= run["start"]) & (fb_edges <= run["stop"])]
        pairs = list(zip(inside[:-1], inside[1:]))[skip:]
        problems = []
        if len(pairs) < MIN_PERIODS:
            problems.append(f"only {len(pairs)} fb periods to check")
        for start, stop in pairs:
            problems += check_period(start, stop, clk_edges, pout_edges, p, s)
        if problems:
            failures.setdefault(n, []).append(f"{speed}: {'; '.join(sorted(set(problems)))}")

    expected = {(n, speed) for n in DIVISORS for speed in ("lock", "fast")}
    if seen != expected:
        absent = sorted(expected - seen)
        raise AnalysisError(f"cases not run: {', '.join(f'N = {n} {speed}' for n, speed in absent)}")
    return {"miscounts": len(failures), "failures": failures}


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("measure.divider: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        figures = analyse(read_wrdata(Path(folder) / WAVEFORM))
    except (WaveformError, AnalysisError) as error:
        print(f"measure.divider: {error}", file=sys.stderr)
        return 1
    for n, problems in sorted(figures["failures"].items()):
        print(f"measure.divider: N = {n}: {' | '.join(problems)}", file=sys.stderr)
    print(f"miscounts = {figures['miscounts']:d}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
