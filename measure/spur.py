"""Reference spur at the output, from the locked pump's vctrl ripple and the ring's gain."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from measure.wave import WaveformError, read_wrdata

REFERENCE_HZ = 50e6
OUTPUT_DIVIDER = 2
RIPPLE_FILE = "vctrl.txt"
RIPPLE_COLUMN = "v(vctrl)"
GAIN_FILE = "ring_gain.txt"
GAIN_NAME = "kvco_hz_per_v"

# a record may miss a whole number of cycles by this much, for the time grid
CYCLE_TOLERANCE = 1e-3


class SpurError(ValueError):
    pass


def whole_cycles(time, frequency):
    """Number of cycles of frequency that the record spans; fails unless it is whole."""
    span = float(time[-1] - time[0])
    cycles = span * frequency
    count = round(cycles)
    if count < 1 or abs(cycles - count) > CYCLE_TOLERANCE:
        raise SpurError(f"the record spans {cycles:.4f} cycles of {frequency / 1e6:g} MHz, "
                        "not a whole number")
    return count


def ripple_amplitude(time, value, frequency=REFERENCE_HZ):
    """Amplitude of the component at frequency, by a single-bin DFT over the whole record.

    The open-loop bench lets vctrl drift by the pump's net charge, which a locked
    loop would cancel, so we take out the straight line through the record's ends
    first. A periodic ripple over whole cycles has equal ends and is not touched.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if len(time) != len(value) or len(time) < 3:
        raise SpurError("the record needs at least three samples of time and value")
    whole_cycles(time, frequency)

    span = time[-1] - time[0]
    drift = value[0] + (value[-1] - value[0]) * (time - time[0]) / span
    ripple = value - drift

    # trapezoid rule, so an uneven time grid is fine
    phasor = ripple * np.exp(-2j * math.pi * frequency * (time - time[0]))
    return float(abs(2 * np.trapezoid(phasor, time) / span))


def spur_dbc(kvco, amplitude, reference=REFERENCE_HZ, divider=OUTPUT_DIVIDER):
    """Sideband of a ring frequency-modulated by kvco times amplitude, seen after the divider."""
    if not (math.isfinite(kvco) and kvco > 0):
        raise SpurError(f"ring gain {kvco!r} Hz/V is not a positive number")
    if not (math.isfinite(amplitude) and amplitude > 0):
        raise SpurError(f"ripple amplitude {amplitude!r} V is not a positive number")
    at_ring = 20 * math.log10(kvco * amplitude / (2 * reference))
    return at_ring - 20 * math.log10(divider)


def read_ring_gain(path):
    path = Path(path)
    if not path.is_file():
        raise SpurError(f"{path}: no such file")
    found = re.findall(rf"^\s*{GAIN_NAME}\s*=?\s*(\S+)\s*$", path.read_text(), re.MULTILINE)
    if len(found) != 1:
        raise SpurError(f"{path}: expected one line '{GAIN_NAME} <number>', found {len(found)}")
    try:
        kvco = float(found[0])
    except ValueError:
        raise SpurError(f"{path}: '{found[0]}' is not a number") from None
    if not (math.isfinite(kvco) and kvco > 0):
        raise SpurError(f"{path}: ring gain {kvco:g} Hz/V is not positive")
    return kvco


def analyse(folder):
    folder = Path(folder)
    wave = read_wrdata(folder / RIPPLE_FILE, [RIPPLE_COLUMN])
    amplitude = ripple_amplitude(wave["time"], wave[RIPPLE_COLUMN])
    kvco = read_ring_gain(folder / GAIN_FILE)
    return {
        "spur_dbc": spur_dbc(kvco, amplitude),
        "ripple_uv": amplitude * 1e6,
        "kvco_mhz_per_v": kvco / 1e6,
        "cycles": whole_cycles(wave["time"], REFERENCE_HZ),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.spur")
    parser.add_argument("folder", nargs="?", help="run folder; $SIGNOFF_DIR by default")
    args = parser.parse_args(argv)
    folder = args.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("spur: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2

    try:
        result = analyse(folder)
    except (SpurError, WaveformError) as error:
        print(f"spur: {error}", file=sys.stderr)
        return 1

    print(f"spur: schematic, 50 MHz ripple over {result['cycles']} reference cycles")
    print(f"ripple_uv = {result['ripple_uv']:.4g}")
    print(f"kvco_mhz_per_v = {result['kvco_mhz_per_v']:.4g}")
    print(f"spur_dbc = {result['spur_dbc']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
