"""Tables that the benches write with echo: a header line, then rows of numbers."""

import math
from pathlib import Path


class TableError(ValueError):
    pass


def read_numbers(path, columns, what="table"):
    """Rows as (line number, {column: value}), every value a finite number."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such {what}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or tuple(lines[0]) != tuple(columns):
        raise TableError(f"{path}: first line is not the header '{' '.join(columns)}'")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(columns):
            raise TableError(f"{path}:{number}: {len(fields)} columns, header has {len(columns)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise TableError(f"{path}:{number}: not a number in '{' '.join(fields)}'") from None
        if not all(math.isfinite(value) for value in values):
            raise TableError(f"{path}:{number}: a value is not finite")
        rows.append((number, dict(zip(columns, values))))
    return rows
