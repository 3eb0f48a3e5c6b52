"""Lock error, drift, divider count, power and correction of a closed-loop run."""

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


# a record whose judged cycles still move by more than this has not settled
MAX_DRIFT = 2e-12


def drift(errors):
    """Change of the phase error across a run of cycles, from a least-squares straight line.

    The line, rather than the first and last values, keeps a cycle's ripple out of it.
    """
    errors = np.asarray(errors, dtype=float)
    if len(errors) < 3:
        raise WaveformError("fewer than three cycles to judge the drift on")
    index = np.arange(len(errors))
    slope = np.polyfit(index, errors, 1)[0]
    return float(slope * (len(errors) - 1))


def lock_error(ref_edges, fb_edges, last, max_drift=MAX_DRIFT):
    """Worst absolute and mean signed phase error over the last reference cycles, and their drift.

    A reference edge whose nearest feedback edge is half a period or more away
    means the loop is not locked there, and fails. So does a record that still
    drifts by more than max_drift over the judged cycles, since its error is not
    yet the settled one.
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
    moved = drift(window)
    if abs(moved) > max_drift:
        raise WaveformError(f"the phase error still moves {moved * 1e12:+.2f} ps over the last {last} cycles, "
                            f"more than {max_drift * 1e12:g} ps: the run has not settled")
    return float(np.max(np.abs(window))), float(np.mean(window)), moved


def count_errors(ring_edges, fb_edges, modulus):
    """Feedback periods that do not hold exactly `modulus` ring edges, and the number of periods."""
    ring_edges = np.asarray(ring_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if len(fb_edges) < 2:
        raise WaveformError("fewer than two feedback edges")
    counts = np.searchsorted(ring_edges, fb_edges[1:]) - np.searchsorted(ring_edges, fb_edges[:-1])
    return int(np.sum(counts != modulus)), len(counts), counts


def feedback_frequency(fb_edges, until, modulus):
    """Ring frequency from the feedback period that ends at the last fb edge at or before `until`."""
    fb_edges = np.asarray(fb_edges, dtype=float)
    before = fb_edges[fb_edges <= until]
    if len(before) < 2:
        raise WaveformError(f"fewer than two feedback edges up to {until:g} s")
    period = before[-1] - before[-2]
    if not period > 0:
        raise WaveformError("feedback edges out of order")
    return modulus / period


def correction(ref_edges, fb_edges, cycles):
    """How far the phase error moved toward zero over the first reference cycles.

    Positive when the loop answers a phase error in the right direction: a lagging
    feedback edge must come earlier, a leading one later.
    """
    errors = phase_errors(ref_edges, fb_edges)
    if len(errors) < cycles:
        raise WaveformError(f"only {len(errors)} reference cycles, {cycles} needed for the correction")
    first, last = errors[0], errors[cycles - 1]
    if first == 0:
        raise WaveformError("no phase error at the first cycle to correct")
    return float((first - last) * np.sign(first)), float(first), float(last)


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
    parser.add_argument("--ref", default="v(ref)")
    parser.add_argument("--fb", default="v(fb)")
    parser.add_argument("--ring", help="column of the ring, for the divider count")
    parser.add_argument("--modulus", type=int, help="N, needed with --ring")
    parser.add_argument("--supply", help="column of the IP's supply current, drawn from vdd")
    parser.add_argument("--last", type=int, default=0, help="reference cycles judged for lock at the end")
    parser.add_argument("--correction", type=int, default=0,
                        help="reference cycles after --after over which the correction is read")
    parser.add_argument("--after", type=float, default=0.0, help="ignore edges before this time (s)")
    args = parser.parse_args(argv)

    try:
        if args.ring and not args.modulus:
            raise WaveformError("--ring needs --modulus")
        if not (args.last or args.ring or args.supply or args.correction):
            raise WaveformError("nothing to measure: give --last, --ring, --supply or --correction")
        names = [args.ref, args.fb] + [name for name in (args.ring, args.supply) if name]
        wave = read_wrdata(args.wavefile, names)
        time = wave["time"]
        level = args.vdd / 2
        ref = crossings(time, wave[args.ref], level, "rise")
        fb = crossings(time, wave[args.fb], level, "rise")
        ref, fb = ref[ref >= args.after], fb[fb >= args.after]
        if len(ref) < 2 or len(fb) < 2:
            raise WaveformError(f"fewer than two reference or feedback edges after {args.after:g} s")

        if args.last:
            worst, offset, moved = lock_error(ref, fb, args.last)
            print(f"lock_error_ps = {worst * 1e12:.2f}")
            print(f"lock_offset_ps = {offset * 1e12:.2f}")
            print(f"lock_drift_ps = {moved * 1e12:.2f}")
        if args.ring:
            ring = crossings(time, wave[args.ring], level, "rise")
            errors, periods, _ = count_errors(ring, fb, args.modulus)
            print(f"count_errors = {errors}")
            print(f"counted_cycles = {periods}")
        if args.correction:
            moved, first, last = correction(ref, fb, args.correction)
            print(f"correction_ps = {moved * 1e12:.2f}")
            print(f"correction_first_ps = {first * 1e12:.2f}")
            print(f"correction_last_ps = {last * 1e12:.2f}")
        if args.supply:
            cycles = args.last or args.correction or len(ref) - 1
            if len(ref) < cycles + 1:
                raise WaveformError(f"only {len(ref)} reference edges for power over {cycles} cycles")
            power = average_power(time, wave[args.supply], args.vdd, ref[-cycles - 1], ref[-1])
            print(f"power_mw = {power * 1e3:.3f}")
    except WaveformError as error:
        print(f"measure.lock: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
