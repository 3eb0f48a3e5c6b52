"""Phase thresholds of the lock window, from fb stepped against ref."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from measure.wave import WaveformError, crossings, read_wrdata

RECORD = "lock_window.txt"
COLUMNS = ("v(ref)", "v(fb)", "v(late)", "v(early)")

# flags at offsets up to this are false
FALSE_FLAG_SPAN = 0.3e-9

# Cycles tested at one offset land within a picosecond of each other, and a
# tested 0.3 ns lands a few picoseconds either side of it; this covers both.
OFFSET_TOLERANCE = 10e-12

# a flag must read within this share of the swing from a rail
LEVEL_MARGIN = 0.2


class LockWindowError(ValueError):
    pass


def flag_at(time, value, moment, rails, name):
    low, high = rails
    level = float(np.interp(moment, time, value))
    share = (level - low) / (high - low)
    if share < LEVEL_MARGIN:
        return False
    if share > 1 - LEVEL_MARGIN:
        return True
    raise LockWindowError(f"{name} is {level:.3f} V at {moment * 1e9:.3f} ns, "
                          "between the logic levels")


def cycles(wave):
    """Offset (fb minus ref, positive when fb lags) and both flags, for each reference cycle."""
    time = wave["time"]
    low, high = np.percentile(wave["v(ref)"], [1, 99])
    if not high - low > 0:
        raise LockWindowError("ref does not switch")
    level = 0.5 * (low + high)
    ref_edges = crossings(time, wave["v(ref)"], level, "rise")
    fb_edges = crossings(time, wave["v(fb)"], level, "rise")
    if len(ref_edges) < 2 or len(fb_edges) < 1:
        raise LockWindowError(f"{len(ref_edges)} ref and {len(fb_edges)} fb rising edges; "
                              "need at least two and one")
    period = float(np.median(np.diff(ref_edges)))

    # Each flag is read half a period after the edge that clocked it, when it
    # has long settled and the next edge is still far.
    result = []
    for edge in ref_edges:
        nearest = fb_edges[np.argmin(np.abs(fb_edges - edge))]
        offset = float(nearest - edge)
        if abs(offset) > period / 4:
            raise LockWindowError(f"no fb edge within a quarter period of the ref edge at "
                                  f"{edge * 1e9:.3f} ns")
        late_moment = edge + period / 2
        early_moment = nearest + period / 2
        if max(late_moment, early_moment) > time[-1]:
            break
        late = flag_at(time, wave["v(late)"], late_moment, (low, high), "late")
        early = flag_at(time, wave["v(early)"], early_moment, (low, high), "early")
        result.append((offset, late, early))
    if not result:
        raise LockWindowError("no whole reference cycle in the record")
    return result


def threshold(records, side):
    """Smallest lag (late) or lead (early) that sets the flag, half way to the largest below it that did not."""
    if side == "late":
        points = [(offset, late) for offset, late, _ in records]
    elif side == "early":
        points = [(-offset, early) for offset, _, early in records]
    else:
        raise ValueError(f"side must be 'late' or 'early', not {side!r}")
    word = "lag" if side == "late" else "lead"

    wrong = [-shift for shift, flag in points if flag and shift < -OFFSET_TOLERANCE]
    if wrong:
        raise LockWindowError(f"{side} set at a {'lead' if side == 'late' else 'lag'} of "
                              f"{max(wrong) * 1e12:.0f} ps; late and early swapped?")

    points = [(shift, flag) for shift, flag in points if shift >= -OFFSET_TOLERANCE]
    flagged = [shift for shift, flag in points if flag]
    if not flagged:
        largest = max(shift for shift, _ in points)
        raise LockWindowError(f"{side} never set, up to a {word} of {largest * 1e12:.0f} ps")
    smallest = min(flagged)

    dropped = [shift for shift, flag in points if not flag and shift > smallest + OFFSET_TOLERANCE]
    if dropped:
        raise LockWindowError(f"{side} clear at a {word} of {max(dropped) * 1e12:.0f} ps, above the "
                              f"{smallest * 1e12:.0f} ps that set it")

    clear = [shift for shift, flag in points if not flag and shift < smallest]
    if not clear:
        raise LockWindowError(f"{side} set at every {word} tested, down to "
                              f"{smallest * 1e12:.0f} ps")
    return 0.5 * (max(clear) + smallest), max(clear), smallest


def false_flags(records):
    return sum(1 for offset, late, early in records
               if abs(offset) <= FALSE_FLAG_SPAN + OFFSET_TOLERANCE and (late or early))


def analyse(folder):
    wave = read_wrdata(Path(folder) / RECORD, list(COLUMNS))
    records = cycles(wave)
    late = threshold(records, "late")
    early = threshold(records, "early")
    offsets = [offset for offset, _, _ in records]
    return {
        "threshold_late_ps": late[0] * 1e12,
        "threshold_early_ps": early[0] * 1e12,
        "late_bracket_ps": (late[1] * 1e12, late[2] * 1e12),
        "early_bracket_ps": (early[1] * 1e12, early[2] * 1e12),
        "false_flags": false_flags(records),
        "cycles": len(records),
        "span_ps": (min(offsets) * 1e12, max(offsets) * 1e12),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.lock_window")
    parser.add_argument("folder", nargs="?", help="run folder; $SIGNOFF_DIR by default")
    args = parser.parse_args(argv)
    folder = args.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("lock_window: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2

    try:
        result = analyse(folder)
    except (LockWindowError, WaveformError) as error:
        print(f"lock_window: {error}", file=sys.stderr)
        return 1

    first, last = result["span_ps"]
    print(f"lock_window: schematic, {result['cycles']} reference cycles, "
          f"offsets {first:.0f} to {last:.0f} ps")
    for side in ("late", "early"):
        clear, set_ = result[f"{side}_bracket_ps"]
        print(f"lock_window: {side} clear at {clear:.0f} ps, set at {set_:.0f} ps")
    print(f"threshold_late_ps = {result['threshold_late_ps']:.0f}")
    print(f"threshold_early_ps = {result['threshold_early_ps']:.0f}")
    print(f"false_flags = {result['false_flags']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
