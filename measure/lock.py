"""Lock error, divider count and power of a closed-loop run."""

import argparse
import sys

import numpy as np

from measure.wave import WaveformError, crossings, read_wrdata


def phase_errors(ref_edges, fb_edges):
    """Feedback minus reference time at each reference edge, from the nearest feedback edge.

    Positive when the feedback lags, which the pump answers with up pulses.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if len(ref_edges) < 2 or len(fb_edges) < 1:
        raise WaveformError("fewer than two reference edges or no feedback edge")
    nearest = fb_edges[np.argmin(np.abs(fb_edges[None, :] - ref_edges[:, None]), axis=1)]
    return nearest - ref_edges


def lock_error(ref_edges, fb_edges, last):
    """Worst absolute and mean signed phase error over the last reference cycles.

    A reference edge whose nearest feedback edge is half a period or more away
    means the loop is not locked there, and fails.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    errors = phase_errors(ref_edges, fb_edges)
    period = np.median(np.diff(ref_edges))

    # the record may end before the last reference edge's feedback edge
    judged = ref_edges <= fb_edges[-1] + period / 2
    errors = errors[judged]
    if len(errors) < last:
        raise WaveformError(f"only {len(errors)} reference cycles to judge, {last} needed")
    window = errors[-last:]
    if np.any(np.abs(window) >= period / 2):
        raise WaveformError("a reference edge in the last cycles has no feedback edge within half a period")
    return float(np.max(np.abs(window))), float(np.mean(window))


def count_errors(ring_edges, fb_edges, modulus):
    """Feedback periods that do not hold exactly `modulus` ring edges, and the number of periods."""
    ring_edges = np.asarray(ring_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if len(fb_edges) < 2:
        raise WaveformError("fewer than two feedback edges")
    counts = np.searchsorted(ring_edges, fb_edges[1:]) - np.searchsorted(ring_edges, fb_edges[:-1])
    return int(np.sum(counts != modulus)), len(counts), counts


def average_power(time, current, vdd, start, stop):
    """Mean of vdd times the supply current between two times, by the trapezoid rule."""
    time = np.asarray(time, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise WaveformError(f"power window {start:g} to {stop:g} s is outside the record")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    i = np.interp(t, time, np.asarray(current, dtype=float))
    return float(vdd * np.trapezoid(i, t) / (stop - start))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.lock")
    parser.add_argument("wavefile")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--modulus", type=int, required=True)
    parser.add_argument("--ref", default="v(ref)")
    parser.add_argument("--fb", default="v(fb)")
    parser.add_argument("--ring", default="v(ring)")
    parser.add_argument("--supply", help="column of the IP's supply current, drawn from vdd")
    parser.add_argument("--last", type=int, default=8, help="reference cycles judged at the end")
    parser.add_argument("--after", type=float, default=0.0, help="ignore edges before this time (s)")
    args = parser.parse_args(argv)

    try:
        names = [args.ref, args.fb, args.ring] + ([args.supply] if args.supply else [])
        wave = read_wrdata(args.wavefile, names)
        time = wave["time"]
        level = args.vdd / 2
        ref = crossings(time, wave[args.ref], level, "rise")
        fb = crossings(time, wave[args.fb], level, "rise")
        ring = crossings(time, wave[args.ring], level, "rise")
        ref, fb = ref[ref >= args.after], fb[fb >= args.after]

        worst, offset = lock_error(ref, fb, args.last)
        errors, periods, _ = count_errors(ring, fb, args.modulus)
        print(f"lock_error_ps = {worst * 1e12:.2f}")
        print(f"lock_offset_ps = {offset * 1e12:.2f}")
        print(f"count_errors = {errors}")
        print(f"counted_cycles = {periods}")
        if args.supply:
            start = ref[-args.last - 1]
            power = average_power(time, wave[args.supply], args.vdd, start, ref[-1])
            print(f"power_mw = {power * 1e3:.3f}")
    except WaveformError as error:
        print(f"measure.lock: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
