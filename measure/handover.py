"""Hand-over bench: drift of the ring's frequency once hold falls and the band filters take over."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from measure.wave import WaveformError, crossings, read_wrdata, swing_level
from model.fit import FitError, filter_time_constant, read_columns

WAVEFORM = "handover.txt"
SETTLED = "settled.txt"
FILTER_AC = "filter_ac.txt"
COLUMNS = ("v(ring)", "v(hold)", "v(band0)")
AC_COLUMNS = ("vbn_re", "vbn_im", "vbp_re", "vbp_im")

# the row's two moments after hold's fall
EARLY = 20e-9
LATE = 20e-6
# Each window spans 20 ns and counts whole groups of four periods, since the
# prescaler's four-cycle pattern loads the ring unevenly from cycle to cycle.
SPAN = 20e-9
GROUP = 4
# the settled run's frequency, over its last 40 ns
SETTLED_SPAN = 40e-9


class HandoverError(ValueError):
    pass


def window_frequency(edges, centre, span=SPAN, where=""):
    """Frequency over the whole groups of four periods that fit in a window, centred in it."""
    edges = np.asarray(edges, dtype=float)
    inside = edges[(edges >= centre - span / 2) & (edges <= centre + span / 2)]
    periods = (len(inside) - 1) // GROUP * GROUP
    if periods < GROUP:
        raise HandoverError(f"{where}: {max(len(inside) - 1, 0)} ring periods in {span * 1e9:g} ns, "
                            f"at least {GROUP} needed")
    first = (len(inside) - 1 - periods) // 2
    chosen = inside[first:first + periods + 1]
    return periods / (chosen[-1] - chosen[0])


def logic_edges(time, value, name):
    """Rising and falling crossings of a logic signal at half its first value, which is high."""
    level = value[0] / 2
    if not level > 0.4:
        raise HandoverError(f"{name} starts at {value[0]:.3f} V, not high")
    return crossings(time, value, level, "rise"), crossings(time, value, level, "fall")


def sequence(wave):
    """Time of hold's fall and of the band's last change before it."""
    time = wave["time"]
    rises, falls = logic_edges(time, wave["v(hold)"], "hold")
    if len(falls) != 1 or len(rises) != 0:
        raise HandoverError(f"hold falls {len(falls)} times and rises {len(rises)} times, "
                            "one fall and no rise expected")
    hold_fall = float(falls[0])

    changes = np.sort(np.concatenate(logic_edges(time, wave["v(band0)"], "band bit 0")))
    if len(changes) == 0:
        raise HandoverError("the band never changes")
    if changes[-1] > hold_fall:
        raise HandoverError(f"the band changes {(changes[-1] - hold_fall) * 1e9:.1f} ns after hold falls")
    return hold_fall, float(changes[-1])


def ring_edges(wave):
    return crossings(wave["time"], wave["v(ring)"], swing_level(wave["v(ring)"]), "rise")


def settled_frequency(wave):
    """Frequency over the end of the run whose band never changes and whose hold never falls."""
    rises, falls = logic_edges(wave["time"], wave["v(hold)"], "hold in the settled run")
    if len(rises) or len(falls):
        raise HandoverError("hold moves in the settled run")
    if np.ptp(wave["v(band0)"]) > 0.1:
        raise HandoverError("the band moves in the settled run")
    stop = float(wave["time"][-1])
    return window_frequency(ring_edges(wave), stop - SETTLED_SPAN / 2, SETTLED_SPAN, "end of the settled run")


def drift(early, settled, filter_rc):
    """Frequency change from EARLY to LATE after hold falls.

    Once the bypass opens, vbn and vbp relax through the filters' RC toward the
    levels that the bypass holds them at, so the ring moves from its early
    frequency toward the settled one along exp(-t / RC).
    """
    return (settled - early) * (1 - math.exp(-(LATE - EARLY) / filter_rc))


def analyse(folder):
    folder = Path(folder)
    wave = read_wrdata(folder / WAVEFORM, COLUMNS)
    hold_fall, band_change = sequence(wave)
    if wave["time"][-1] < hold_fall + EARLY + SPAN / 2:
        raise HandoverError(f"the record ends {(wave['time'][-1] - hold_fall) * 1e9:.1f} ns after hold falls, "
                            f"{(EARLY + SPAN / 2) * 1e9:.0f} ns needed")
    early = window_frequency(ring_edges(wave), hold_fall + EARLY, where=f"{EARLY * 1e9:g} ns after hold falls")
    settled = settled_frequency(read_wrdata(folder / SETTLED, COLUMNS))

    try:
        ac = read_columns(folder / FILTER_AC, "frequency", list(AC_COLUMNS))
        filter_rc, _, _ = filter_time_constant(ac["frequency"], ac["vbn_re"] + 1j * ac["vbn_im"],
                                               ac["vbp_re"] + 1j * ac["vbp_im"])
    except FitError as error:
        raise HandoverError(f"band filters: {error}") from None

    change = drift(early, settled, filter_rc)
    return {
        "drift_mhz": change / 1e6,
        "early_mhz": early / 1e6,
        "late_mhz": (early + change) / 1e6,
        "settled_mhz": settled / 1e6,
        "filter_rc_us": filter_rc * 1e6,
        "settle_ns": (hold_fall - band_change) * 1e9,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("measure.handover: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        figures = analyse(folder)
    except (HandoverError, WaveformError) as error:
        print(f"measure.handover: {error}", file=sys.stderr)
        return 1
    print(f"drift_mhz = {figures['drift_mhz']:.4f}")
    print(f"early_mhz = {figures['early_mhz']:.3f}")
    print(f"late_mhz = {figures['late_mhz']:.3f}")
    print(f"settled_mhz = {figures['settled_mhz']:.3f}")
    print(f"filter_rc_us = {figures['filter_rc_us']:.3f}")
    print(f"settle_ns = {figures['settle_ns']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
