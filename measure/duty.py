"""Duty cycle, edge times and supply power of the output clock at both ends of the ring's range."""

import os
import sys
from pathlib import Path

import numpy as np

from measure.table import TableError, read_numbers
from measure.wave import WaveformError, crossings, read_wrdata

TARGETS_MHZ = (950, 600)
WAVEFORM = "duty_{target}.txt"
COLUMNS = ("v(out)", "v(ring)", "v(vdd)", "i(vdivide)", "i(vbuffer)")
# two output cycles make one whole cycle of the prescaler load
MIN_CYCLES = 2

SEARCH = "duty_search.txt"
SEARCH_COLUMNS = ("target_mhz", "band", "vctrl_v", "freq_mhz", "runs")

# The bench searches to 1.5%, and the ring measured over out's cycles must agree.
FREQUENCY_TOLERANCE = 0.02

# out must come within 10% of both rails, or its edge times are not defined
RAIL_MARGIN = 0.1


class AnalysisError(ValueError):
    pass


def whole_cycles(time, value, vdd):
    """Rising edges at vdd/2 that bound whole cycles, and the fall inside each."""
    rises = crossings(time, value, vdd / 2, "rise")
    if len(rises) < MIN_CYCLES + 1:
        raise AnalysisError(f"out has {len(rises)} rising edges at vdd/2, fewer than the {MIN_CYCLES + 1} needed")
    # crossings of one trace alternate, so each cycle holds exactly one fall
    falls = crossings(time, value, vdd / 2, "fall")
    falls = falls[falls > rises[0]][: len(rises) - 1]
    return rises, falls


def duty_pct(rises, falls):
    """High time over period, summed over the whole cycles."""
    return 100 * np.sum(falls - rises[:-1]) / (rises[-1] - rises[0])


def edge_times(time, value, vdd, rises, falls):
    """Mean 10-90% rise and 90-10% fall times of the edges at the given vdd/2 crossings."""
    low, high = RAIL_MARGIN * vdd, (1 - RAIL_MARGIN) * vdd
    low_rise, high_rise = crossings(time, value, low, "rise"), crossings(time, value, high, "rise")
    high_fall, low_fall = crossings(time, value, high, "fall"), crossings(time, value, low, "fall")

    def spans(middles, starts, stops):
        result = []
        for middle in middles:
            before, after = starts[starts <= middle], stops[stops >= middle]
            if not len(before) or not len(after):
                raise AnalysisError(f"the edge of out at {middle * 1e9:.4f} ns does not span 10% to 90% of vdd")
            result.append(after[0] - before[-1])
        return np.mean(result)

    return spans(rises, low_rise, high_rise), spans(falls, high_fall, low_fall)


def check_swing(time, value, vdd, start, stop):
    span = (time >= start) & (time <= stop)
    low, high = value[span].min(), value[span].max()
    if low > RAIL_MARGIN * vdd or high < (1 - RAIL_MARGIN) * vdd:
        raise AnalysisError(f"out swings from {low:.3f} V to {high:.3f} V, not within 10% of both rails")


def mean_over(time, value, start, stop):
    span = (time >= start) & (time <= stop)
    return np.trapezoid(value[span], time[span]) / (time[span][-1] - time[span][0])


def analyse(columns):
    time = columns["time"]
    out, ring = columns["v(out)"], columns["v(ring)"]
    vdd = float(np.mean(columns["v(vdd)"]))
    if not vdd > 0:
        raise AnalysisError(f"vdd reads {vdd} V")

    if out.max() - out.min() < vdd / 2:
        raise AnalysisError("out does not switch")
    # start at the first time out is low, so that the first edge is whole
    low = np.nonzero(out < RAIL_MARGIN * vdd)[0]
    if not len(low):
        raise AnalysisError(f"out never falls below {RAIL_MARGIN * vdd:.3f} V")
    first = low[0]
    rises, falls = whole_cycles(time[first:], out[first:], vdd)
    start, stop = rises[0], rises[-1]
    check_swing(time, out, vdd, start, stop)

    ring_rises = crossings(time, ring, vdd / 2, "rise")
    ring_rises = ring_rises[(ring_rises >= start) & (ring_rises <= stop)]
    if len(ring_rises) < 2:
        raise AnalysisError("the ring clock does not switch during the output's whole cycles")
    # every cycle on its own, since one dropped or extra edge hardly moves a mean
    ratios = np.diff(rises) / np.mean(np.diff(ring_rises))
    wrong = np.nonzero(np.abs(ratios - 2) > 0.05)[0]
    if len(wrong):
        raise AnalysisError(f"the output cycle from {rises[wrong[0]] * 1e9:.4f} ns lasts {ratios[wrong[0]]:.3f} ring periods, not 2")

    rise, fall = edge_times(time, out, vdd, rises[:-1], falls)
    return {
        "duty_pct": duty_pct(rises, falls),
        "rise_ps": rise * 1e12,
        "fall_ps": fall * 1e12,
        "period_ps": (stop - start) / (len(rises) - 1) * 1e12,
        "ring_mhz": 2e-6 * (len(rises) - 1) / (stop - start),
        "divide2_uw": vdd * mean_over(time, columns["i(vdivide)"], start, stop) * 1e6,
        "clock_buffer_uw": vdd * mean_over(time, columns["i(vbuffer)"], start, stop) * 1e6,
    }


def read_search(path):
    """The band and vctrl that the bench found for each target, as {target: row}."""
    path = Path(path)
    try:
        numbers = read_numbers(path, SEARCH_COLUMNS, "search table")
    except TableError as error:
        raise AnalysisError(str(error)) from None

    rows = {}
    for number, row in numbers:
        target = int(row["target_mhz"])
        if target != row["target_mhz"] or target not in TARGETS_MHZ:
            raise AnalysisError(f"{path}:{number}: no target {row['target_mhz']:g} MHz")
        if target in rows:
            raise AnalysisError(f"{path}:{number}: target {target} MHz appears twice")
        rows[target] = row

    missing = [f"{target} MHz" for target in TARGETS_MHZ if target not in rows]
    if missing:
        raise AnalysisError(f"{path}: no row for {', '.join(missing)}")
    return rows


def worst(duties):
    """The duty cycle farthest from 50%."""
    if not duties:
        raise AnalysisError("no duty cycle to judge")
    return max(duties, key=lambda duty: abs(duty - 50))


def measure(folder, searched=True):
    """Figures of each target, and the worst duty cycle over them.

    searched: the ring was set to each target by the bench's band and vctrl
    search, whose table names them; without it the clock came from a source.
    """
    folder = Path(folder)
    search = read_search(folder / SEARCH) if searched else None
    figures = {}
    for target in TARGETS_MHZ:
        try:
            result = analyse(read_wrdata(folder / WAVEFORM.format(target=target), COLUMNS))
        except (WaveformError, AnalysisError) as error:
            raise AnalysisError(f"at {target} MHz: {error}") from None
        if abs(result["ring_mhz"] / target - 1) > FREQUENCY_TOLERANCE:
            raise AnalysisError(
                f"the ring ran at {result['ring_mhz']:.1f} MHz, more than {FREQUENCY_TOLERANCE:.0%} from {target} MHz"
            )
        figures[target] = {
            "duty": result["duty_pct"],
            "ring": result["ring_mhz"],
            "rise": result["rise_ps"],
            "fall": result["fall_ps"],
            "divide2": result["divide2_uw"],
            "buffer": result["clock_buffer_uw"],
        }
        if search:
            figures[target]["band"] = search[target]["band"]
            figures[target]["vctrl"] = search[target]["vctrl_v"]

    printed = {"duty_pct": worst([figures[target]["duty"] for target in TARGETS_MHZ])}
    for target in TARGETS_MHZ:
        each = figures[target]
        printed[f"duty_{target}_pct"] = each["duty"]
        printed[f"ring_{target}_mhz"] = each["ring"]
        if search:
            printed[f"band_{target}"] = each["band"]
            printed[f"vctrl_{target}_v"] = each["vctrl"]
        printed[f"rise_{target}_ps"] = each["rise"]
        printed[f"fall_{target}_ps"] = each["fall"]
        printed[f"divide2_{target}_uw"] = each["divide2"]
        printed[f"clock_buffer_{target}_uw"] = each["buffer"]
    return printed


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv not in ([], ["--source-clock"]):
        sys.exit(f"measure.duty: unknown arguments {' '.join(argv)}; the only one is --source-clock")
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("measure.duty: SIGNOFF_DIR is not set")
    try:
        figures = measure(folder, searched=not argv)
    except (WaveformError, AnalysisError) as error:
        sys.exit(f"measure.duty: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
