"""Loop filter's R, C1 and C2 from the filter bench's admittance table."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

TABLE = "filter.txt"
# largest misfit of the three-element model to the simulated admittance
FIT_TOLERANCE = 0.01


class FilterError(ValueError):
    pass


def read_table(path):
    """frequency, yr and yi of a wrdata table; a missing, short or garbled table fails."""
    path = Path(path)
    if not path.is_file():
        raise FilterError(f"{path}: no such table")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != ["frequency", "yr", "yi"]:
        raise FilterError(f"{path}: header is not 'frequency yr yi'")
    try:
        data = np.array([[float(field) for field in fields] for fields in lines[1:]])
    except ValueError:
        raise FilterError(f"{path}: a value is not a number") from None
    if data.ndim != 2 or data.shape[0] < 3 or data.shape[1] != 3 or not np.all(np.isfinite(data)):
        raise FilterError(f"{path}: garbled table")
    if np.any(np.diff(data[:, 0]) <= 0) or data[0, 0] <= 0:
        raise FilterError(f"{path}: frequencies do not rise from above zero")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def fit(frequency, admittance, tolerance=FIT_TOLERANCE):
    """R, C1, C2 and the misfit from Y = s C2 + s C1 / (1 + s R C1).

    Multiplying out gives Y = -a s Y + b s + c s^2 with a = R C1, b = C1 + C2 and
    c = R C1 C2, which is linear in a, b and c.
    """
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    y = np.asarray(admittance, dtype=complex)
    weight = 1 / np.abs(y)
    columns = np.stack([-s * y, s, s * s], axis=1) * weight[:, None]
    target = y * weight
    scale = np.abs(columns).max(axis=0)
    system = np.concatenate([columns.real, columns.imag]) / scale
    solution, *_ = np.linalg.lstsq(system, np.concatenate([target.real, target.imag]), rcond=None)
    a, b, c = solution / scale
    if not (a > 0 and b > 0 and c > 0):
        raise FilterError("the admittance does not fit R in series with C1, C2 in shunt")
    c2 = c / a
    c1 = b - c2
    if c1 <= 0:
        raise FilterError("the fit gives no series capacitor")
    r = a / c1
    model = s * c2 + s * c1 / (1 + s * r * c1)
    error = float(np.max(np.abs(model / y - 1)))
    if error > tolerance:
        raise FilterError(f"the fit misses the simulated admittance by {error * 100:.1f}%")
    return r, c1, c2, error


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.filter")
    parser.add_argument("folder", nargs="?", help="run folder; $SIGNOFF_DIR by default")
    args = parser.parse_args(argv)
    folder = args.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("filter: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        r, c1, c2, error = fit(*read_table(Path(folder) / TABLE))
    except FilterError as error:
        print(f"filter: {error}", file=sys.stderr)
        return 1
    print(f"filter: schematic, fit within {error * 100:.2f}%")
    print(f"r_kohm = {r / 1e3:.4f}")
    print(f"c1_pf = {c1 * 1e12:.4f}")
    print(f"c2_pf = {c2 * 1e12:.4f}")
    print(f"zero_khz = {1 / (2 * math.pi * r * c1) / 1e3:.2f}")
    print(f"pole_mhz = {(c1 + c2) / (2 * math.pi * r * c1 * c2) / 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
