"""Ring bench: band range, overlap of adjacent bands and gain at mid-window."""

import os
import sys
from pathlib import Path

from measure.table import TableError, read_numbers

TABLE = "ring_table.txt"
COLUMNS = ("band", "point", "vctrl_v", "freq_mhz", "freq_late_mhz", "swing_v", "power_mw", "vdd_v")
BANDS = range(8)
POINTS = (0, 1, 2)  # window bottom, middle, top

# The two measuring windows must agree this closely, or the band bias was still settling.
SETTLED = 0.005
# A full-swing ring output reaches this share of the supply.
MIN_SWING = 0.9


def read_table(path):
    """Rows of the ring table as {(band, point): {column: value}}."""
    path = Path(path)
    rows = {}
    for number, row in read_numbers(path, COLUMNS):
        key = (int(row["band"]), int(row["point"]))
        if key[0] != row["band"] or key[1] != row["point"] or key[0] not in BANDS or key[1] not in POINTS:
            raise TableError(f"{path}:{number}: no band {row['band']:g} point {row['point']:g}")
        if key in rows:
            raise TableError(f"{path}:{number}: band {key[0]} point {key[1]} appears twice")
        rows[key] = row

    missing = [f"band {band} point {point}" for band in BANDS for point in POINTS if (band, point) not in rows]
    if missing:
        raise TableError(f"{path}: missing {', '.join(missing)}")
    return rows


def check_rows(rows):
    """Every point oscillates, full swing and settled, on supply power, and frequency rises with vctrl in every band."""
    for (band, point), row in sorted(rows.items()):
        where = f"band {band} point {point}"
        if row["freq_mhz"] <= 0 or row["freq_late_mhz"] <= 0:
            raise TableError(f"{where}: no oscillation was measured")
        if abs(row["freq_late_mhz"] / row["freq_mhz"] - 1) > SETTLED:
            raise TableError(
                f"{where}: {row['freq_mhz']:g} MHz then {row['freq_late_mhz']:g} MHz, not settled"
            )
        if row["swing_v"] < MIN_SWING * row["vdd_v"]:
            raise TableError(f"{where}: swing {row['swing_v']:g} V of a {row['vdd_v']:g} V supply")
        # A run from a false operating point has read 1644 MHz at -172.6 mW.
        if row["power_mw"] <= 0:
            raise TableError(f"{where}: the ring draws {row['power_mw']:g} mW, a false operating point")

    for band in BANDS:
        points = [rows[(band, point)] for point in POINTS]
        for lower, upper in zip(points, points[1:]):
            if upper["vctrl_v"] <= lower["vctrl_v"]:
                raise TableError(f"band {band}: vctrl does not rise from point to point")
            if upper["freq_mhz"] <= lower["freq_mhz"]:
                raise TableError(
                    f"band {band}: frequency falls with vctrl "
                    f"({lower['freq_mhz']:g} MHz at {lower['vctrl_v']:g} V, "
                    f"{upper['freq_mhz']:g} MHz at {upper['vctrl_v']:g} V)"
                )


def overlap_pct(rows):
    """Worst shared span of adjacent bands, as a share of the narrower band's span."""
    worst = None
    for band in BANDS[:-1]:
        low_band = (rows[(band, 0)]["freq_mhz"], rows[(band, 2)]["freq_mhz"])
        high_band = (rows[(band + 1, 0)]["freq_mhz"], rows[(band + 1, 2)]["freq_mhz"])
        shared = low_band[1] - high_band[0]
        narrower = min(low_band[1] - low_band[0], high_band[1] - high_band[0])
        share = 100 * shared / narrower
        if worst is None or share < worst:
            worst = share
    return worst


def kappa_per_v(rows, band):
    """Kvco / f at mid-window, Kvco from the window's ends."""
    bottom, middle, top = (rows[(band, point)] for point in POINTS)
    kvco = (top["freq_mhz"] - bottom["freq_mhz"]) / (top["vctrl_v"] - bottom["vctrl_v"])
    return kvco / middle["freq_mhz"]


def figures(rows):
    check_rows(rows)
    kappas = [kappa_per_v(rows, band) for band in BANDS]
    return {
        "fmin_mhz": min(rows[(0, point)]["freq_mhz"] for point in POINTS),
        "fmax_mhz": max(rows[(7, point)]["freq_mhz"] for point in POINTS),
        "overlap_pct": overlap_pct(rows),
        "kappa_min_per_v": min(kappas),
        "kappa_max_per_v": max(kappas),
        "power_band7_mw": rows[(7, 2)]["power_mw"],
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("measure.ring: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        results = figures(read_table(Path(folder) / TABLE))
    except TableError as error:
        print(f"measure.ring: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
