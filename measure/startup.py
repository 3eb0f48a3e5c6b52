"""Start-up bench: settling of the ring's current, vddp, the pump's bias and the held vctrl after pd's release."""

import os
import sys
from pathlib import Path

import numpy as np

from measure.wave import WaveformError, crossings, read_wrdata

WAVEFORM = "startup.txt"
COLUMNS = ("v(vdd)", "v(pd)", "v(vddp)", "v(vctrl)", "ring_a", "pump_a")
TOLERANCE = 0.02
# The ring's switching rides on its current and on vddp (0.2 to 0.3% at ss and
# -40 C), and a time step landing on a peak once read 0.56% and failed the
# still-moving check. Outputs are averaged over a few ring periods first.
AVERAGE = 10e-9
# a supply that ends below this is a broken record, not a slow corner
MIN_SUPPLY = 1.0
# Outputs that end below these never started. A bias core left in its zero-current
# state still passes a few nA, which would otherwise read as a current settling.
FLOORS = {"ring": 1e-6, "vddp": 0.5, "pump": 1e-6, "vctrl": 0.3}


class AnalysisError(ValueError):
    pass


def supply_up(time, vdd, tolerance=TOLERANCE):
    """Time from which the supply stays within tolerance of its final value, and that value."""
    final = float(vdd[-1])
    if not final > MIN_SUPPLY:
        raise AnalysisError(f"the supply ends at {final:.3f} V")
    outside = np.nonzero(np.abs(vdd / final - 1) > tolerance)[0]
    if len(outside) == 0:
        raise AnalysisError("the supply is already up at the record's start, so it was not ramped")
    if outside[-1] + 1 >= len(time):
        raise AnalysisError("the supply is still moving at the record's end")
    return float(time[outside[-1] + 1]), final


def release_time(time, vdd, pd):
    """Start of the bias wait: pd's last fall, or the supply's arrival if that comes later.

    With pd low from the start, the logic can count no earlier than the supply's
    arrival, so that is where the wait begins.
    """
    up, supply = supply_up(time, vdd)
    if pd[-1] > supply / 2:
        raise AnalysisError("pd is never released")
    falls = crossings(time, pd, supply / 2, "fall")
    return max(up, float(falls[-1])) if len(falls) else up


def window_mean(time, value, width=AVERAGE):
    """Mean of value over a window of width centred on each time point, cut at the record's ends."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if np.any(np.diff(time) <= 0):
        raise AnalysisError("the record's time does not increase")
    area = np.concatenate(([0.0], np.cumsum(np.diff(time) * (value[1:] + value[:-1]) / 2)))

    def area_to(edge):
        # exact for the piecewise-linear record
        k = np.clip(np.searchsorted(time, edge, side="right") - 1, 0, len(time) - 1)
        return area[k] + (edge - time[k]) * (value[k] + np.interp(edge, time, value)) / 2

    low = np.maximum(time - width / 2, time[0])
    high = np.minimum(time + width / 2, time[-1])
    return (area_to(high) - area_to(low)) / (high - low)


def settling_time(time, value, start, floor=0.0, tolerance=TOLERANCE):
    """Time from start until value stays within tolerance of its final value, and that value.

    The final value is the mean of the record's last tenth, which must lie above
    floor, and the value must hold within a quarter of the tolerance over the last fifth.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if len(time) < 10 or time[-1] <= start:
        raise AnalysisError("the record ends before the release")
    span = time[-1] - start
    final = float(np.mean(value[time >= time[-1] - 0.1 * span]))
    if not final > floor:
        raise AnalysisError(f"the final value, {final:.3e}, is not above {floor:.3g}: it never started")
    last_fifth = time >= time[-1] - 0.2 * span
    if np.max(np.abs(value[last_fifth] / final - 1)) > tolerance / 4:
        raise AnalysisError("the value is still moving at the end of the record")
    error = np.abs(value / final - 1)
    outside = np.nonzero((error > tolerance) & (time >= start))[0]
    if len(outside) == 0:
        raise AnalysisError("the value is already settled at the release, so the record shows no start-up")
    last = outside[-1]

    # crossing into the band, between the last sample outside it and the next
    t0, t1 = time[last], time[last + 1]
    e0, e1 = error[last], error[last + 1]
    crossing = t0 + (t1 - t0) * (e0 - tolerance) / (e0 - e1)
    return float(crossing - start), final


def stuck_outputs(columns):
    """Outputs whose final value lies at or below their floor: they never started."""
    columns = {name.lower(): values for name, values in columns.items()}
    stuck = []
    for name, column in (("ring", "ring_a"), ("vddp", "v(vddp)"), ("pump", "pump_a"), ("vctrl", "v(vctrl)")):
        if column not in columns:
            raise AnalysisError(f"no column {column}")
        values = np.asarray(columns[column], dtype=float)
        final = float(np.mean(values[-max(1, len(values) // 10):]))
        if not final > FLOORS[name]:
            stuck.append(name)
    return stuck


def analyse(columns):
    columns = {name.lower(): values for name, values in columns.items()}
    missing = [name for name in ("time",) + COLUMNS if name not in columns]
    if missing:
        raise AnalysisError(f"no column {', '.join(missing)}")
    time = columns["time"]
    start = release_time(time, columns["v(vdd)"], columns["v(pd)"])

    figures = {}
    for name, column in (("ring", "ring_a"), ("vddp", "v(vddp)"), ("pump", "pump_a"), ("vctrl", "v(vctrl)")):
        try:
            mean = window_mean(time, columns[column])
            figures[name], figures[f"{name}_final"] = settling_time(time, mean, start, FLOORS[name])
        except AnalysisError as error:
            raise AnalysisError(f"{name}: {error}") from None
    figures["ring_vddp"] = max(figures["ring"], figures["vddp"])
    figures["latest"] = max(figures["ring_vddp"], figures["pump"], figures["vctrl"])
    figures["release"] = start
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("measure.startup: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    # A start-up that never happens prints its count of stuck outputs and no
    # settling time, so the settling rows fail for want of a value.
    try:
        columns = read_wrdata(Path(folder) / WAVEFORM)
        stuck = stuck_outputs(columns)
        print(f"stuck_outputs = {len(stuck)}")
        if stuck:
            print(f"measure.startup: never started: {', '.join(stuck)}", file=sys.stderr)
            return 0
        figures = analyse(columns)
    except (WaveformError, AnalysisError) as error:
        print(f"measure.startup: {error}", file=sys.stderr)
        return 1
    print(f"release_ns = {figures['release'] * 1e9:.1f}")
    print(f"ring_ua = {figures['ring_final'] * 1e6:.3f}")
    print(f"vddp_v = {figures['vddp_final']:.4f}")
    print(f"pump_ua = {figures['pump_final'] * 1e6:.3f}")
    print(f"ring_settle_ns = {figures['ring'] * 1e9:.1f}")
    print(f"vddp_settle_ns = {figures['vddp'] * 1e9:.1f}")
    print(f"ring_vddp_settle_ns = {figures['ring_vddp'] * 1e9:.1f}")
    print(f"pump_settle_ns = {figures['pump'] * 1e9:.1f}")
    print(f"vctrl_v = {figures['vctrl_final']:.4f}")
    print(f"vctrl_settle_ns = {figures['vctrl'] * 1e9:.1f}")
    print(f"settle_ns = {figures['latest'] * 1e9:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
