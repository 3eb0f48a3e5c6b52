"""Prescaler sweep: highest correct input frequency, supply current and vddp at 950 MHz."""

import os
import sys
from pathlib import Path

import numpy as np

from measure.wave import WaveformError, crossings, read_wrdata, swing_level

WAVEFORM = "prescaler.txt"
COLUMNS = ("v(clk)", "v(out)", "v(mc)", "v(vddp)", "i(vdd)")
SUPPLY_HZ = 950e6

# Output periods dropped after every step of frequency or modulus: the step
# lands anywhere in the prescaler's cycle, so the first period can be of
# either length, and we allow one more for the rail to follow the new load.
SKIP_PERIODS = 2
MIN_PERIODS = 2

# A run of fewer input cycles than one output period holds nothing to judge. At
# ss and -40 C one such run of a single cycle came at a step of mc, where one
# clock edge moved with the prescaler's load, and read 2070 MHz amid 2100.
SHORT_RUN = 5


class AnalysisError(ValueError):
    pass


def lower_columns(columns):
    return {name.lower(): values for name, values in columns.items()}


def input_runs(edges, labels):
    """Runs of input cycles at one frequency and one label, in order.

    edges are the input clock's rising edges and labels a value for each cycle
    between them; a run ends where a period differs by more than 2% from the
    run's mean so far, or where the label changes.
    """
    if len(edges) < 3:
        raise AnalysisError("the input clock has fewer than three rising edges")
    periods = np.diff(edges)
    runs = []
    start = 0
    for index in range(1, len(periods) + 1):
        if index < len(periods):
            mean = (edges[index] - edges[start]) / (index - start)
            step = abs(periods[index] / mean - 1)
            if step < 0.02 and labels[index] == labels[start]:
                continue
        runs.append(
            {
                "frequency": (index - start) / (edges[index] - edges[start]),
                "label": labels[start],
                "start": edges[start],
                "stop": edges[index],
            }
        )
        start = index
    return runs


def input_segments(time, clk, mc, level):
    """Runs of input cycles at one frequency and one modulus."""
    edges = crossings(time, clk, level, "rise")
    if len(edges) < 3:
        raise AnalysisError("the input clock has fewer than three rising edges")
    # mc steps together with the input frequency, so read it mid-cycle
    middles = edges[:-1] + np.diff(edges) / 2
    mc_high = np.interp(middles, time, mc) > level
    segments = input_runs(edges, list(mc_high))
    for segment in segments:
        segment["mc"] = bool(segment.pop("label"))
        segment["edges"] = edges
    return segments


def judge_segment(segment, out_edges):
    """Input cycles in each whole output period of the segment, after the settling periods."""
    inside = out_edges[(out_edges >= segment["start"]) & (out_edges <= segment["stop"])]
    edges = segment["edges"]
    counts = [int(np.count_nonzero((edges > a) & (edges <= b))) for a, b in zip(inside[:-1], inside[1:])]
    kept = counts[SKIP_PERIODS:]
    expected = 5 if segment["mc"] else 4
    window = (inside[SKIP_PERIODS], inside[-1]) if len(kept) >= 1 else None
    correct = len(kept) >= MIN_PERIODS and all(count == expected for count in kept)
    return correct, kept, window


def mean_over(time, value, windows):
    """Time average of value over a set of (start, stop) windows."""
    integral = np.concatenate(([0.0], np.cumsum(np.diff(time) * (value[1:] + value[:-1]) / 2)))
    total = 0.0
    duration = 0.0
    for start, stop in windows:
        total += np.interp(stop, time, integral) - np.interp(start, time, integral)
        duration += stop - start
    if duration <= 0:
        raise AnalysisError("no whole output cycle to average over")
    return total / duration


def analyse(columns):
    columns = lower_columns(columns)
    missing = [name for name in COLUMNS if name not in columns]
    if missing:
        raise AnalysisError(f"no column {', '.join(missing)}")
    time = columns["time"]
    clk = columns["v(clk)"]
    level = swing_level(clk)
    out_edges = crossings(time, columns["v(out)"], swing_level(columns["v(out)"]), "rise")

    segments = input_segments(time, clk, columns["v(mc)"], level)

    # frequencies in sweep order, each with both moduli
    results = {}
    order = []
    for segment in segments:
        if round(segment["frequency"] * (segment["stop"] - segment["start"])) < SHORT_RUN:
            continue
        key = 10 * round(segment["frequency"] / 10e6)
        if key not in results:
            if order and key < order[-1]:
                raise AnalysisError(f"the sweep goes down from {order[-1]} MHz to {key} MHz")
            results[key] = {}
            order.append(key)
        correct, kept, window = judge_segment(segment, out_edges)
        previous = results[key].get(segment["mc"])
        if previous is not None:
            correct = correct and previous[0]
        results[key][segment["mc"]] = (correct, window)

    for key in order:
        if set(results[key]) != {False, True}:
            raise AnalysisError(f"{key} MHz was not run with both moduli")

    passing = [all(results[key][mc][0] for mc in (False, True)) for key in order]
    if not passing[0]:
        raise AnalysisError(f"the prescaler already fails at the lowest frequency, {order[0]} MHz")
    first_failure = passing.index(False) if False in passing else len(order)
    if first_failure == len(order):
        print(f"measure.prescaler: no failure up to {order[-1]} MHz, so fmax is a lower bound", file=sys.stderr)
    fmax_mhz = order[first_failure - 1]

    supply_key = 10 * round(SUPPLY_HZ / 10e6)
    if supply_key not in results:
        raise AnalysisError(f"the sweep has no {supply_key} MHz step for the supply current")
    windows = [results[supply_key][mc][1] for mc in (False, True)]
    if any(window is None for window in windows):
        raise AnalysisError(f"no whole output period at {supply_key} MHz")
    supply_ua = -mean_over(time, columns["i(vdd)"], windows) * 1e6
    vddp_v = mean_over(time, columns["v(vddp)"], windows)

    return {"fmax_mhz": fmax_mhz, "supply_ua": supply_ua, "vddp_v": vddp_v}


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("measure.prescaler: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        figures = analyse(read_wrdata(Path(folder) / WAVEFORM))
    except (WaveformError, AnalysisError) as error:
        print(f"measure.prescaler: {error}", file=sys.stderr)
        return 1
    print(f"fmax_mhz = {figures['fmax_mhz']:d}")
    print(f"supply_ua = {figures['supply_ua']:.2f}")
    print(f"vddp_v = {figures['vddp_v']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
