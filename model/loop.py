"""Loop equations: open loop, crossover, phase margin and bandwidth at every lock point."""

import math
from pathlib import Path

import numpy as np

MODULI = tuple(range(12, 20))
GRID_LOW_HZ = 1e2
GRID_HIGH_HZ = 1e10
GRID_POINTS = 3201
HALF_POWER = 1 / math.sqrt(2)


class LoopError(ValueError):
    pass


# ---------------------------------------------------------------- equations

def filter_impedance(s, r, c1, c2):
    """Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s R C1 C2 / (C1 + C2)))."""
    return (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))


def open_loop(s, icp, kvco, n, r, c1, c2, fref):
    """L(s) = Icp / (2 pi) * Z(s) * 2 pi Kvco / (N s) * exp(-s T / 2), with T = 1 / fref.

    Kvco is in Hz/V. The exponential is the PFD's sampling delay; fref = inf
    leaves it out.
    """
    period = 0.0 if math.isinf(fref) else 1 / fref
    return (icp / (2 * math.pi) * filter_impedance(s, r, c1, c2)
            * 2 * math.pi * kvco / (n * s) * np.exp(-s * period / 2))


def response(loop, frequency):
    return loop(2j * math.pi * np.asarray(frequency, dtype=float))


def _grid():
    return np.logspace(math.log10(GRID_LOW_HZ), math.log10(GRID_HIGH_HZ), GRID_POINTS)


def _refine(function, low, high, iterations=80):
    """Frequency between low and high where function changes sign, by bisection on log f."""
    sign = function(low) > 0
    for _ in range(iterations):
        middle = math.sqrt(low * high)
        if (function(middle) > 0) == sign:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def crossover(loop):
    """Frequency (Hz) where |L| falls through 1; there must be exactly one."""
    grid = _grid()
    above = np.abs(response(loop, grid)) >= 1
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    rises = np.nonzero(~above[:-1] & above[1:])[0]
    if len(falls) != 1 or len(rises) != 0 or not above[0]:
        raise LoopError(f"|L| crosses 1 {len(falls) + len(rises)} times between "
                        f"{GRID_LOW_HZ:g} and {GRID_HIGH_HZ:g} Hz, not once downward")
    index = falls[0]
    return _refine(lambda f: abs(response(loop, f)) - 1, grid[index], grid[index + 1])


def phase_deg(loop, frequency):
    """Phase of L in degrees, unwrapped upward from the grid's lowest frequency.

    At the lowest frequency the integrators lag, so the phase is taken in (-360, 0].
    """
    grid = _grid()
    grid = np.append(grid[grid < frequency], frequency)
    angles = np.angle(response(loop, grid))
    if angles[0] > 0:
        angles[0] -= 2 * math.pi
    return float(np.degrees(np.unwrap(angles)[-1]))


def phase_margin(loop):
    """Phase margin (degrees) at the crossover, with the crossover (Hz)."""
    frequency = crossover(loop)
    return 180 + phase_deg(loop, frequency), frequency


def bandwidth(loop):
    """Highest frequency (Hz) where the closed loop |L / (1 + L)| falls through 1/sqrt(2)."""
    grid = _grid()
    values = response(loop, grid)
    closed = np.abs(values / (1 + values))
    if closed[0] < HALF_POWER:
        raise LoopError(f"the closed loop is already below -3 dB at {GRID_LOW_HZ:g} Hz")
    if closed[-1] >= HALF_POWER:
        raise LoopError(f"the closed loop is still above -3 dB at {GRID_HIGH_HZ:g} Hz")
    above = closed >= HALF_POWER
    index = np.nonzero(above[:-1] & ~above[1:])[0][-1]

    def excess(f):
        value = response(loop, f)
        return abs(value / (1 + value)) - HALF_POWER

    return _refine(excess, grid[index], grid[index + 1])


# ---------------------------------------------------------------- lock points

def interpolate(points, values, x):
    """Linear inside the table, the end segment's slope outside."""
    points = np.asarray(points, dtype=float)
    values = np.asarray(values, dtype=float)
    index = int(np.clip(np.searchsorted(points, x) - 1, 0, len(points) - 2))
    slope = (values[index + 1] - values[index]) / (points[index + 1] - points[index])
    return float(values[index] + slope * (x - points[index]))


def pump_current(params, vctrl):
    """Mean of the up and down currents at vctrl."""
    up = interpolate(params["cp_vctrl_v"], params["cp_up_a"], vctrl)
    down = interpolate(params["cp_vctrl_v"], params["cp_dn_a"], vctrl)
    return 0.5 * (max(up, 0.0) + max(down, 0.0))


def band_crossing(points, freqs, target):
    """vctrl and local slope (Hz/V) where a band's table reaches target, or None outside the table."""
    if any(later <= earlier for earlier, later in zip(freqs, freqs[1:])):
        raise LoopError("a band's frequency does not rise with vctrl")
    for v0, v1, f0, f1 in zip(points, points[1:], freqs, freqs[1:]):
        if f0 <= target <= f1:
            slope = (f1 - f0) / (v1 - v0)
            return v0 + (target - f0) / slope, slope
    return None


def lock_points(params, moduli=MODULI):
    """Every N with every band whose table reaches N x fref inside the window.

    Each point holds N, band, vctrl, Kvco (Hz/V) and Icp (A). Fails when some N
    has no band at all.
    """
    points = list(params["ring_vctrl_v"])
    bottom, top = params["window_bottom_v"], params["window_top_v"]
    found = []
    for n in moduli:
        target = n * params["fref_hz"]
        here = []
        for band in sorted(params["ring_band_hz"]):
            crossing = band_crossing(points, list(params["ring_band_hz"][band]), target)
            if crossing is None or not bottom - 1e-9 <= crossing[0] <= top + 1e-9:
                continue
            vctrl, kvco = crossing
            here.append({"n": n, "band": band, "vctrl": vctrl, "kvco": kvco, "icp": pump_current(params, vctrl)})
        if not here:
            raise LoopError(f"no band reaches {target / 1e6:.0f} MHz (N = {n}) inside the window")
        found += here
    return found


def point_figures(point, params):
    """Phase margin, crossover and bandwidth at one lock point."""
    def loop(s):
        return open_loop(s, point["icp"], point["kvco"], point["n"], params["filter_r_ohm"],
                         params["filter_c1_f"], params["filter_c2_f"], params["fref_hz"])

    margin, cross = phase_margin(loop)
    return {**point, "phase_margin_deg": margin, "crossover_hz": cross, "bandwidth_hz": bandwidth(loop)}


def worst(results):
    """Smallest phase margin, largest and smallest bandwidth, each with its lock point."""
    if not results:
        raise LoopError("no lock point to judge")
    return {
        "margin": min(results, key=lambda result: result["phase_margin_deg"]),
        "widest": max(results, key=lambda result: result["bandwidth_hz"]),
        "narrowest": min(results, key=lambda result: result["bandwidth_hz"]),
    }


def loop_figures(params, moduli=MODULI):
    results = [point_figures(point, params) for point in lock_points(params, moduli)]
    return worst(results), results


# ---------------------------------------------------------------- cold-start record

RECORD_COLUMNS = ("time_s", "phase_error_s", "vctrl_v", "ring_hz", "band", "state", "locked", "hold")


def read_record(path):
    """The loop testbench's record: one row a reference edge, header first.

    phase_error_s reads nan where no feedback edge came within a reference
    period; every other value must be a finite number.
    """
    path = Path(path)
    if not path.is_file():
        raise LoopError(f"{path}: no such record")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or tuple(lines[0]) != RECORD_COLUMNS:
        raise LoopError(f"{path}: first line is not the header '{' '.join(RECORD_COLUMNS)}'")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(RECORD_COLUMNS):
            raise LoopError(f"{path}:{number}: {len(fields)} columns, {len(RECORD_COLUMNS)} expected")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise LoopError(f"{path}:{number}: not a number in '{' '.join(fields)}'") from None
        if not all(math.isfinite(value) for index, value in enumerate(row) if index != 1) or math.isinf(row[1]):
            raise LoopError(f"{path}:{number}: a value is not finite")
        rows.append(row)
    if len(rows) < 2:
        raise LoopError(f"{path}: fewer than two reference edges")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise LoopError(f"{path}: time does not rise from row to row")
    return {name: data[:, index] for index, name in enumerate(RECORD_COLUMNS)}


def lock_time(times, errors, t0, stop, tolerance=50e-12, hold=1e-6, fref=50e6):
    """Time from t0 to the reference edge from which |phase error| stays under tolerance.

    An edge with no feedback edge near it (nan) counts as outside. Fails when
    the last edge is still outside, when the record stops more than
    two reference periods short of stop (the feedback died), or when less than
    `hold` of the run follows the settling edge.
    """
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if len(times) < 2 or len(times) != len(errors):
        raise LoopError("the phase record is empty or its columns differ in length")
    if times[0] < t0:
        raise LoopError("the phase record starts before t0")
    if times[-1] < stop - 2 / fref:
        raise LoopError(f"the phase record ends at {times[-1] * 1e6:.3f} us, short of the run's "
                        f"{stop * 1e6:.3f} us")
    outside = np.nonzero(~(np.abs(errors) < tolerance))[0]
    if len(outside) and outside[-1] == len(times) - 1:
        raise LoopError(f"|phase error| is {abs(errors[-1]) * 1e12:.0f} ps at the last edge: never settles")
    settled = times[outside[-1] + 1] if len(outside) else times[0]
    if stop - settled < hold:
        raise LoopError(f"the run ends {(stop - settled) * 1e6:.2f} us after the loop settles, "
                        f"less than {hold * 1e6:.2f} us")
    return float(settled - t0)
