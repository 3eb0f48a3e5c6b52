"""Noise tables written by ngspice's .noise, split by device into white and flicker parts."""

import re
from pathlib import Path

import numpy as np

from model import fit
from noise import NoiseError

# onoise.m.xvco.xm9.msky130_fd_pr__nfet_01v8, onoise_r.xvco.xr1.rend1, onoise_rbody_xvco_xr1
_MOSFET = re.compile(r"^onoise\.m\.(?P<path>.+)\.m[^.]+$")
_RESISTOR = re.compile(r"^onoise_r\.(?P<path>.+)\.rend\d+$")
_BODY = re.compile(r"^onoise_rbody_(?P<path>.+)$")
_FLICKER_SUFFIXES = (".1overf", "_1overf")
_PART_SUFFIXES = (*_FLICKER_SUFFIXES, "_thermal")


def read_table(path, names=None):
    """Columns of a noise table (frequency first); every value must be a finite number."""
    path = Path(path)
    try:
        table = fit.read_columns(path, "frequency", names)
    except fit.FitError as error:
        raise NoiseError(str(error)) from None
    frequency = table["frequency"]
    if len(frequency) < 2 or np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise NoiseError(f"{path}: the frequencies do not rise from above zero")
    return table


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
