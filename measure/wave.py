"""Waveforms written by ngspice's wrdata, and their threshold crossings."""

import math
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    pass


def read_wrdata(path, names=None):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of name to array, with 'time' among them. Names are as
    ngspice writes them, such as v(ring) or v(xpll.vctrl).
    """
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform file")

    with path.open() as handle:
        header = handle.readline().split()
        if not header or header[0] != "time":
            raise WaveformError(f"{path}: first line is not a wrdata header starting with 'time'")
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise WaveformError(f"{path}:{number}: {len(fields)} columns, header has {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise WaveformError(f"{path}:{number}: not a number in '{line.strip()}'") from None

    if len(rows) < 2:
        raise WaveformError(f"{path}: fewer than two samples")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: a sample is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise WaveformError(f"{path}: time goes backwards")

    columns = {name: data[:, index] for index, name in enumerate(header)}
    if names is not None:
        missing = [name for name in names if name not in columns]
        if missing:
            raise WaveformError(f"{path}: no column {', '.join(missing)}")
    return columns


def crossings(time, value, level, edge):
    """Times at which value crosses level, rising or falling, by linear interpolation."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level

    # a sample exactly on the level counts with the one after it
    below = value < 0
    if edge == "rise":
        index = np.nonzero(below[:-1] & ~below[1:])[0]
    else:
        index = np.nonzero(~below[:-1] & below[1:])[0]

    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    step = v1 - v0
    share = np.where(step != 0, -v0 / np.where(step != 0, step, 1), 0.0)
    return t0 + share * (t1 - t0)


def swing_level(value):
    """Half way between the waveform's low and high rails, from its 1st and 99th percentiles."""
    low, high = np.percentile(value, [1, 99])
    if not math.isfinite(low) or high - low <= 0:
        raise WaveformError("the waveform does not switch")
    return 0.5 * (low + high)
