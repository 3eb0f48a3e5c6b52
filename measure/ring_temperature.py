"""Ring over temperature: a band picked at one end of -40 to 125 C, used at the other."""

import math
import os
import sys
from pathlib import Path

from measure.table import TableError, read_numbers

TABLE = "ring_temperature_table.txt"
COLUMNS = ("temp_c", "band", "point", "vctrl_v", "freq_mhz", "freq_late_mhz", "vdd_v")
TEMPERATURES = (-40, 125)
BANDS = range(8)
POINTS = (0, 1, 2)  # window bottom, middle, top
MODULI = (12, 19)
FREF_MHZ = 50.0

# the logic's counter: fb edges in 32 reference cycles, six bits
TARGET_COUNT = 32
COUNT_LIMIT = 63

# The two measuring windows must agree this closely, or the band bias was still settling.
SETTLED = 0.005


def read_table(path):
    """Rows of the table as {(temp_c, band, point): {column: value}}."""
    path = Path(path)
    rows = {}
    for number, row in read_numbers(path, COLUMNS):
        key = (round(row["temp_c"]), int(row["band"]), int(row["point"]))
        if (key[0] != row["temp_c"] or key[1] != row["band"] or key[2] != row["point"]
                or key[0] not in TEMPERATURES or key[1] not in BANDS or key[2] not in POINTS):
            raise TableError(
                f"{path}:{number}: no temperature {row['temp_c']:g} band {row['band']:g} point {row['point']:g}"
            )
        if key in rows:
            raise TableError(f"{path}:{number}: {key[0]} C band {key[1]} point {key[2]} appears twice")
        rows[key] = row

    missing = [f"{temp} C band {band} point {point}" for temp in TEMPERATURES for band in BANDS
               for point in POINTS if (temp, band, point) not in rows]
    if missing:
        raise TableError(f"{path}: missing {', '.join(missing[:4])}" + (" and more" if len(missing) > 4 else ""))
    return rows


def curves(rows):
    """{(temp_c, band): [(vctrl_v, freq_mhz) bottom to top]}, each point settled and rising."""
    result = {}
    for temp in TEMPERATURES:
        for band in BANDS:
            curve = []
            for point in POINTS:
                row = rows[(temp, band, point)]
                where = f"{temp} C band {band} point {point}"
                if row["freq_mhz"] <= 0 or row["freq_late_mhz"] <= 0:
                    raise TableError(f"{where}: no oscillation was measured")
                if abs(row["freq_late_mhz"] / row["freq_mhz"] - 1) > SETTLED:
                    raise TableError(
                        f"{where}: {row['freq_mhz']:g} MHz then {row['freq_late_mhz']:g} MHz, not settled"
                    )
                curve.append((row["vctrl_v"], row["freq_mhz"]))
            for lower, upper in zip(curve, curve[1:]):
                if upper[0] <= lower[0]:
                    raise TableError(f"{temp} C band {band}: vctrl does not rise from point to point")
                if upper[1] <= lower[1]:
                    raise TableError(f"{temp} C band {band}: frequency falls with vctrl")
            result[(temp, band)] = curve
    return result


def count(freq_mhz, target_mhz):
    """fb edges in the counting window, as the logic reads them."""
    return min(COUNT_LIMIT, math.floor(TARGET_COUNT * freq_mhz / target_mhz + 1e-9))


def search(middle_counts, bottom_count_band0, top_count_band7):
    """Band that the logic keeps, and its failed flag, from counts at mid-window.

    Follows rtl/band_search.sv: band 4, a binary search over two more trials,
    the neighbour across the target, the nearer of the two (the lower band on a
    tie), and for the end bands a recount at the window's edge.
    """
    band = 4
    first_count = middle_counts[band]
    band = _next_trial(band, first_count, 0b100)
    second_band, second_count = band, middle_counts[band]
    band = _next_trial(band, second_count, 0b010)
    last = (band, middle_counts[band])
    other = last

    if last[1] != TARGET_COUNT and not (last[1] < TARGET_COUNT and band == 7):
        neighbour = (band - 1) % 8 if last[1] > TARGET_COUNT else band + 1
        if neighbour == 4:
            other = (4, first_count)
        elif neighbour == second_band:
            other = (second_band, second_count)
        else:
            other = (neighbour, middle_counts[neighbour])

    distance = [abs(candidate[1] - TARGET_COUNT) for candidate in (last, other)]
    if distance[0] < distance[1] or (distance[0] == distance[1] and last[0] < other[0]):
        kept = last
    else:
        kept = other

    failed = False
    if kept[0] == 0 and kept[1] > TARGET_COUNT:
        failed = bottom_count_band0 > TARGET_COUNT
    elif kept[0] == 7 and kept[1] < TARGET_COUNT:
        failed = top_count_band7 < TARGET_COUNT
    return kept[0], failed


def _next_trial(band, trial_count, step_bit):
    base = band & ~step_bit if trial_count > TARGET_COUNT else band
    return base | (step_bit >> 1)


def needed_vctrl(curve, target_mhz):
    """vctrl at which the curve reaches target, extended along the end segment outside it."""
    segments = list(zip(curve, curve[1:]))
    if target_mhz <= curve[0][1]:
        (v0, f0), (v1, f1) = segments[0]
    elif target_mhz >= curve[-1][1]:
        (v0, f0), (v1, f1) = segments[-1]
    else:
        (v0, f0), (v1, f1) = next(segment for segment in segments if segment[0][1] <= target_mhz <= segment[1][1])
    return v0 + (target_mhz - f0) * (v1 - v0) / (f1 - f0)


def margin_mv(curve, target_mhz):
    """Distance of the needed vctrl from the nearer window edge; negative outside the window."""
    vctrl = needed_vctrl(curve, target_mhz)
    return 1e3 * min(vctrl - curve[0][0], curve[-1][0] - vctrl)


def cases(table):
    """Each N calibrated at each end of the range, judged at the other end."""
    results = []
    for modulus in MODULI:
        target = modulus * FREF_MHZ
        for calibration, other in (TEMPERATURES, TEMPERATURES[::-1]):
            middle = {band: count(table[(calibration, band)][1][1], target) for band in BANDS}
            band, failed = search(middle, count(table[(calibration, 0)][0][1], target),
                                  count(table[(calibration, 7)][-1][1], target))
            results.append({
                "n": modulus,
                "calibration_c": calibration,
                "band": band,
                "failed": failed,
                "margin_there_mv": margin_mv(table[(calibration, band)], target),
                "margin_mv": margin_mv(table[(other, band)], target),
            })
    return results


def figures(rows):
    table = curves(rows)
    results = cases(table)
    names = {TEMPERATURES[0]: "cold", TEMPERATURES[1]: "hot"}
    out = {"margin_mv": min(result["margin_mv"] for result in results)}
    for result in results:
        tag = f"n{result['n']}_from_{names[result['calibration_c']]}"
        out[f"band_{tag}"] = result["band"]
        out[f"margin_{tag}_mv"] = result["margin_mv"]
    out["failed_calibrations"] = sum(result["failed"] for result in results)
    out["calibration_margin_mv"] = min(result["margin_there_mv"] for result in results)
    drifts = [100 * (table[(TEMPERATURES[1], band)][1][1] / table[(TEMPERATURES[0], band)][1][1] - 1)
              for band in BANDS]
    out["drift_min_pct"] = min(drifts)
    out["drift_max_pct"] = max(drifts)
    return out


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("measure.ring_temperature: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        results = figures(read_table(Path(folder) / TABLE))
    except TableError as error:
        print(f"measure.ring_temperature: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
