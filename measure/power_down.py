"""Supply current of the whole PLL in power-down, from the power_down bench's record."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from measure.wave import WaveformError, read_wrdata

RECORD = "power_down.txt"
BANDS = (4, 7)
COLUMNS = ("v(vdd4)", "v(ref)", "band4_a", "band7_a", "v(xpll4.vctrl)", "v(xpll7.vctrl)",
           "v(xpll4.ring)", "v(xpll7.ring)")

FREF = 50e6
WINDOW_MARGIN = 0.45

# the figure is the mean over the last five reference cycles, judged against the five before
WINDOW_CYCLES = 5

# Settled means the two windows agree within 2%, or within 1 nA where the
# current is leakage alone and the solver's tolerance is a few tenths of a nA.
SETTLE_RELATIVE = 0.02
SETTLE_ABSOLUTE = 1e-9

# vctrl must start at the window's top and stay there, or the record is not the case
VCTRL_TOLERANCE = 0.02


class PowerDownError(ValueError):
    pass


def window_mean(time, value, begin, end):
    """Mean of a record between its time points nearest begin and end."""
    # Trap rings on a supply current from one step to the next, but the
    # trapezoid integral between two of its own time points is the charge
    # that moved, which does not ring. A bound inside a step would take part
    # of one ringing sample: 0.1 uA on a mean of 20 nA.
    first = int(np.argmin(np.abs(time - begin)))
    last = int(np.argmin(np.abs(time - end)))
    if last <= first:
        raise PowerDownError(f"no time point between {begin * 1e9:.1f} and {end * 1e9:.1f} ns")
    return float(np.trapezoid(value[first:last + 1], time[first:last + 1]) / (time[last] - time[first]))


def settled_current(time, current):
    """Mean over the last window, after checking that the window before agrees with it."""
    span = WINDOW_CYCLES / FREF
    end = float(time[-1])
    if end - float(time[0]) < 3 * span:
        raise PowerDownError(f"the record lasts {(end - time[0]) * 1e9:.0f} ns, "
                             f"shorter than three windows of {span * 1e9:.0f} ns")
    last = window_mean(time, current, end - span, end)
    before = window_mean(time, current, end - 2 * span, end - span)
    if abs(last - before) > max(SETTLE_RELATIVE * abs(last), SETTLE_ABSOLUTE):
        raise PowerDownError(f"the current moves from {before * 1e6:.4f} to {last * 1e6:.4f} uA "
                             f"between the last two windows of {span * 1e9:.0f} ns")
    return last


def analyse(folder):
    wave = read_wrdata(Path(folder) / RECORD, list(COLUMNS))
    time = wave["time"]
    vdd = float(np.median(wave["v(vdd4)"]))
    if not 1.0 < vdd < 2.5:
        raise PowerDownError(f"supply reads {vdd:.3f} V")
    top = vdd - WINDOW_MARGIN

    result = {"vdd": vdd, "bands": {}}
    for band in BANDS:
        vctrl = wave[f"v(xpll{band}.vctrl)"]
        far = float(np.max(np.abs(vctrl - top)))
        if far > VCTRL_TOLERANCE:
            raise PowerDownError(f"band {band}: vctrl strays {far * 1e3:.0f} mV from the window's top, "
                                 f"{top:.3f} V")
        try:
            current = settled_current(time, wave[f"band{band}_a"])
        except PowerDownError as error:
            raise PowerDownError(f"band {band}: {error}") from None
        ring = wave[f"v(xpll{band}.ring)"]
        tail = time >= time[-1] - WINDOW_CYCLES / FREF
        result["bands"][band] = {
            "current_a": current,
            "vctrl_v": float(vctrl[-1]),
            "ring_swing_v": float(np.ptp(ring[tail])),
        }
    result["worst_band"] = max(BANDS, key=lambda band: result["bands"][band]["current_a"])
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.power_down")
    parser.add_argument("folder", nargs="?", help="run folder; $SIGNOFF_DIR by default")
    args = parser.parse_args(argv)
    folder = args.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("power_down: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2

    try:
        result = analyse(folder)
    except (PowerDownError, WaveformError) as error:
        print(f"power_down: {error}", file=sys.stderr)
        return 1

    bands = result["bands"]
    for band in BANDS:
        print(f"power_down: band {band}, vctrl ends at {bands[band]['vctrl_v']:.3f} V, "
              f"ring swings {bands[band]['ring_swing_v'] * 1e3:.1f} mV over the last window")
    for band in BANDS:
        print(f"band{band}_ua = {bands[band]['current_a'] * 1e6:.4f}")
    print(f"ring_swing_mv = {max(b['ring_swing_v'] for b in bands.values()) * 1e3:.2f}")
    print(f"supply_ua = {bands[result['worst_band']]['current_a'] * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
