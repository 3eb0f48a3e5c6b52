"""Hold levels on vctrl and their settling, from the vhold bench's record."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from measure.wave import WaveformError, crossings, read_wrdata

RECORD = "vhold.txt"
COLUMNS = ("v(vdd)", "v(vctrl)", "v(hold)", "v(level0)", "v(level1)", "i(Vgen_meter)")

FREF = 50e6
WINDOW_MARGIN = 0.45
LEVEL_NAMES = ("bottom", "middle", "top")

# settled means within this of the segment's final value
SETTLE_BAND = 5e-3

# the final value is the mean over the segment's last reference cycle
FINAL_SPAN = 1 / FREF

# edges of the two level bits closer than this are one change
CHANGE_MERGE = 2e-9

# the generator's lock current is read over this span before hold rises
LOCK_SPAN = 10e-9


class HoldError(ValueError):
    pass


def targets(vdd):
    return {"bottom": WINDOW_MARGIN, "middle": vdd / 2, "top": vdd - WINDOW_MARGIN}


def selected(level0, level1):
    if level1:
        return "top"
    return "middle" if level0 else "bottom"


def bit_edges(time, value, level):
    return np.sort(np.concatenate([crossings(time, value, level, "rise"),
                                   crossings(time, value, level, "fall")]))


def segments(wave, vdd):
    """(start, stop, level name) for hold's rise and every later change of level."""
    time = wave["time"]
    half = vdd / 2
    hold_rises = crossings(time, wave["v(hold)"], half, "rise")
    if len(hold_rises) != 1:
        raise HoldError(f"hold rises {len(hold_rises)} times, once expected")
    if np.any(crossings(time, wave["v(hold)"], half, "fall") > hold_rises[0]):
        raise HoldError("hold falls during the record")
    start = hold_rises[0]

    changes = [start]
    for edge in bit_edges(time, wave["v(level0)"], half).tolist() + bit_edges(time, wave["v(level1)"], half).tolist():
        if edge > start + CHANGE_MERGE:
            changes.append(edge)
    changes.sort()
    merged = [changes[0]]
    for edge in changes[1:]:
        if edge - merged[-1] > CHANGE_MERGE:
            merged.append(edge)

    bounds = merged + [time[-1]]
    result = []
    for begin, end in zip(bounds[:-1], bounds[1:]):
        if end - begin < 2 * FINAL_SPAN:
            raise HoldError(f"the level set at {begin * 1e9:.1f} ns lasts {(end - begin) * 1e9:.1f} ns, "
                            "too short to judge")
        probe = 0.5 * (begin + end)
        bits = [float(np.interp(probe, time, wave[name])) > half for name in ("v(level0)", "v(level1)")]
        result.append((begin, end, selected(*bits)))
    return result


def settle(time, vctrl, begin, end):
    """Final value over the last reference cycle, and the time from begin to the last exit from the band."""
    inside = (time >= begin) & (time <= end)
    if np.count_nonzero(inside) < 4:
        raise HoldError(f"fewer than four samples between {begin * 1e9:.1f} and {end * 1e9:.1f} ns")
    t = time[inside]
    v = vctrl[inside]
    tail = t >= end - FINAL_SPAN
    final = float(np.mean(v[tail]))
    outside = np.abs(v - final) > SETTLE_BAND
    if np.any(outside & tail):
        raise HoldError(f"vctrl is still more than {SETTLE_BAND * 1e3:.0f} mV from its final "
                        f"{final:.4f} V in the last cycle before {end * 1e9:.1f} ns")
    if not np.any(outside):
        return final, 0.0
    last = np.nonzero(outside)[0][-1]
    # the band's crossing between the last sample outside and the next
    t0, t1 = t[last], t[last + 1]
    e0, e1 = abs(v[last] - final), abs(v[last + 1] - final)
    share = (e0 - SETTLE_BAND) / (e0 - e1) if e0 != e1 else 0.0
    return final, float(t0 + share * (t1 - t0) - begin)


def worst(values):
    """The value farthest from zero, the first of equals."""
    return max(values, key=abs)


def analyse(folder):
    wave = read_wrdata(Path(folder) / RECORD, list(COLUMNS))
    time = wave["time"]
    vdd = float(np.median(wave["v(vdd)"]))
    if not 1.0 < vdd < 2.5:
        raise HoldError(f"supply reads {vdd:.3f} V")
    goal = targets(vdd)

    errors = {name: [] for name in LEVEL_NAMES}
    settling = []
    changes = []
    for begin, end, name in segments(wave, vdd):
        final, settled = settle(time, wave["v(vctrl)"], begin, end)
        errors[name].append(final - goal[name])
        settling.append((settled, begin, name))
        changes.append({"begin_s": begin, "level": name, "start_v": float(np.interp(begin, time, wave["v(vctrl)"])),
                        "final_v": final, "settle_s": settled})
    missing = [name for name in LEVEL_NAMES if not errors[name]]
    if missing:
        raise HoldError(f"the record never selects {', '.join(missing)}")

    first = segments(wave, vdd)[0][0]
    lock = (time >= first - LOCK_SPAN) & (time < first)
    if np.count_nonzero(lock) < 2:
        raise HoldError(f"no samples in the {LOCK_SPAN * 1e9:.0f} ns before hold rises")
    hold = time >= first
    current = wave["i(Vgen_meter)"]

    slowest = max(settling)
    return {
        "vdd": vdd,
        "errors": {name: worst(values) for name, values in errors.items()},
        "settle_s": slowest[0],
        "slowest_change": (slowest[1], slowest[2]),
        "changes": len(settling),
        "segments": changes,
        "lock_power_w": vdd * float(np.mean(current[lock])),
        "hold_power_w": vdd * float(np.trapezoid(current[hold], time[hold]) / (time[-1] - first)),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.vhold")
    parser.add_argument("folder", nargs="?", help="run folder; $SIGNOFF_DIR by default")
    args = parser.parse_args(argv)
    folder = args.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("vhold: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2

    try:
        result = analyse(folder)
    except (HoldError, WaveformError) as error:
        print(f"vhold: {error}", file=sys.stderr)
        return 1

    start, name = result["slowest_change"]
    print(f"vhold: schematic, vdd {result['vdd']:.3f} V, {result['changes']} level changes, "
          f"slowest the change to {name} at {start * 1e9:.1f} ns, band {SETTLE_BAND * 1e3:.0f} mV")
    print(f"vhold: generator draws {result['lock_power_w'] * 1e6:.0f} uW in lock, "
          f"{result['hold_power_w'] * 1e6:.0f} uW on average in hold")
    for level in LEVEL_NAMES:
        print(f"{level}_error_mv = {result['errors'][level] * 1e3:.2f}")
    print(f"settle_ns = {result['settle_s'] * 1e9:.1f}")
    print(f"settle_cycles = {result['settle_s'] * FREF:.2f}")
    print(f"lock_power_uw = {result['lock_power_w'] * 1e6:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
