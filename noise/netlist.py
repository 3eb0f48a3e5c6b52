"""Subcircuits read from the netlist that signoff hands a bench, and the files it includes."""

import re
from pathlib import Path

from model import fit
from noise import NoiseError


def subckt_table(paths):
    """Every subcircuit in the files and in the project's files they include, as {name: (ports, lines)}.

    Names, ports and lines are in lower case. Included files outside the
    project, the kit's model files among them, are not read.
    """
    table, seen, queue = {}, set(), [Path(path) for path in paths]
    while queue:
        path = queue.pop()
        if path in seen or not path.is_file():
            continue
        seen.add(path)
        text = path.read_text(errors="replace")
        for match in re.finditer(r"^\s*\.include\s+\"?([^\s\"]+)\"?", text, re.IGNORECASE | re.MULTILINE):
            included = Path(match.group(1))
            included = included if included.is_absolute() else path.parent / included
            if included.resolve().is_relative_to(fit.ROOT):
                queue.append(included)
        for match in re.finditer(r"^\s*\.subckt\s+(\S+)([^\n]*)\n(.*?)^\s*\.ends", text,
                                 re.IGNORECASE | re.MULTILINE | re.DOTALL):
            ports = [field.lower() for field in match.group(2).split() if "=" not in field]
            table.setdefault(match.group(1).lower(), (ports, match.group(3).lower().splitlines()))
    return table


def devices(table, cell):
    """A subcircuit's transistors and poly resistors as (name, model, drain, source).

    A resistor's two ends stand as drain and source.
    """
    if cell not in table:
        raise NoiseError(f"no subcircuit {cell} in the netlist or the files it includes")
    found = []
    for line in table[cell][1]:
        nets = [field for field in line.split() if "=" not in field]
        if not nets or nets[0][0] != "x":
            continue
        if ("res_xhigh_po" in line or "res_high_po" in line) and len(nets) >= 5:
            found.append((nets[0], nets[4], nets[1], nets[2]))
        elif "fet" in line and len(nets) >= 6:
            found.append((nets[0], nets[5], nets[1], nets[3]))
    return found
