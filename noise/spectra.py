"""Noise tables written by ngspice's .noise, split by device into white and flicker parts."""

import re
from pathlib import Path

import numpy as np

from model import fit
from noise import NoiseError

# onoise.m.xvco.xm9.msky130_fd_pr__nfet_01v8, onoise_r.xvco.xr5.rend1 (xhigh_po),
# onoise_r.xvco.xr1.rbody (res_high_po), onoise_rbody_xvco_xr5
_MOSFET = re.compile(r"^onoise\.m\.(?P<path>.+)\.m[^.]+$")
_RESISTOR = re.compile(r"^onoise_r\.(?P<path>.+)\.(?:rend\d+|rhead|rbody)$")
_BODY = re.compile(r"^onoise_rbody_(?P<path>.+)$")
_FLICKER_SUFFIXES = (".1overf", "_1overf")
_PART_SUFFIXES = (*_FLICKER_SUFFIXES, "_thermal")
_CHANNEL = re.compile(r"^onoise\.m\..+\.m[^.]+\.id$")


def read_table(path, names=None):
    """Columns of a noise table (frequency first); every value must be a finite number.

    The one exception is a MOSFET's channel part, which the kit's BSIM4 can give
    a negative density when the device is a fully-on switch (ngspice prints its
    root as nan). That part is taken as zero: the device's total is rebuilt from
    its other parts and onoise_spectrum gets the negative density back. Such
    devices are listed under the key "negative_parts".
    """
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: no such table")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0][0] != "frequency" or any(name not in lines[0] for name in names or []):
        raise NoiseError(f"{path}: header is not 'frequency {' '.join(names or [])}'")
    header = lines[0]
    try:
        data = np.array([[float(field) for field in fields] for fields in lines[1:]])
    except ValueError:
        raise NoiseError(f"{path}: a value is not a number") from None
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(header):
        raise NoiseError(f"{path}: garbled table")
    table = {}
    for index, name in enumerate(header):
        table.setdefault(name, data[:, index])
    negative = _negative_channel_parts(table)
    bad = [name for name, values in table.items() if not np.all(np.isfinite(values))]
    if bad:
        raise NoiseError(f"{path}: garbled table, non-finite values in {', '.join(bad[:4])}")
    if names is not None:
        table = {name: table[name] for name in ["frequency", *names]}
    frequency = table["frequency"]
    if len(frequency) < 2 or np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise NoiseError(f"{path}: the frequencies do not rise from above zero")
    table["negative_parts"] = negative
    return table


def _negative_channel_parts(table):
    """Drop each MOSFET's non-finite channel part, rebuilding its total; returns the devices."""
    found = []
    for column in [name for name in table if _CHANNEL.match(name)]:
        if np.all(np.isfinite(table[column])):
            continue
        total_name = column[: -len(".id")]
        parts = [name for name in table if name.startswith(total_name + ".") and name != column]
        if total_name not in table or not all(np.all(np.isfinite(table[name])) for name in parts):
            continue
        rebuilt = sum(table[name] ** 2 for name in parts)
        negative = table[total_name] ** 2 - rebuilt
        table[total_name] = np.sqrt(rebuilt)
        if "onoise_spectrum" in table:
            table["onoise_spectrum"] = np.sqrt(table["onoise_spectrum"] ** 2 - np.minimum(negative, 0.0))
        del table[column]
        found.append(device_label(total_name))
    return found


def device_label(column):
    """The instance a device's column belongs to, as xvco.xm9; None for a column that is no device's total."""
    if column.endswith(_PART_SUFFIXES):
        return None
    for pattern in (_MOSFET, _RESISTOR, _BODY):
        match = pattern.match(column)
        if match:
            path = match.group("path")
            return path.replace("_", ".") if pattern is _BODY else path
    return None


def device_spectra(table):
    """Each device's white and flicker densities (unit^2/Hz) from a table of output densities (unit/sqrt(Hz)).

    A device's white part is its total less its 1/f part, both squared. The two
    ends of a resistor, and the thermal copy across its body, add up under the
    resistor's name.
    """
    devices = {}
    for column, density in table.items():
        label = device_label(column)
        if label is None:
            continue
        flicker = next((table[column + suffix] for suffix in _FLICKER_SUFFIXES if column + suffix in table), None)
        total = density ** 2
        flicker = np.zeros_like(total) if flicker is None else flicker ** 2
        entry = devices.setdefault(label, {"white": np.zeros_like(total), "flicker": np.zeros_like(total)})
        entry["white"] += np.clip(total - flicker, 0.0, None)
        entry["flicker"] += flicker
    if not devices:
        raise NoiseError("the noise table holds no device's contribution")
    return devices


def total_density(table):
    if "onoise_spectrum" not in table:
        raise NoiseError("the noise table has no onoise_spectrum")
    return table["onoise_spectrum"] ** 2
