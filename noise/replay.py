"""The noise budget alone, on the header and cells of a finished model bench run and a parameter file."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from model import fit
from noise import NoiseError, budget, report
from measure.wave import WaveformError
from noise.ring import RING_VCO, Gate, RingCell

ROOT = Path(__file__).resolve().parents[1]

# ring_vco before its band path was filtered and kept apart from the fine path:
# one mirror chain into vbp and vbn, no pd or hold port
BEFORE_COMMIT = "543bb5c"
BEFORE = RingCell("vctrl band0 band1 band2 ibias_ring ring vdd 0",
                  (Gate("vbp", 1e-6, -1, "band"), Gate("vbn", 1e-6, 1, "band")))


def say(text):
    print(f"noise replay: {text}", flush=True)


def newest_run(corner):
    """The newest model bench run at corner in build/ that kept its header and cells."""
    folders = [folder for folder in (ROOT / "build" / "signoff").glob(f"*/spec/model/{corner}")
               if (folder / "header.spice").is_file() and (folder / "cells.spice").is_file()]
    if not folders:
        raise NoiseError(f"no model bench run at {corner} in build/signoff left header.spice and cells.spice")
    return max(folders, key=lambda folder: (folder / "cells.spice").stat().st_mtime)


def swap_subckt(text, cell, replacement):
    """text with its one subcircuit cell replaced by the one in replacement."""
    pattern = re.compile(rf"^\s*\.subckt\s+{cell}\b.*?^\s*\.ends\b[^\n]*\n?", re.IGNORECASE | re.MULTILINE | re.DOTALL)
    found, new = pattern.findall(text), pattern.findall(replacement)
    if len(found) != 1 or len(new) != 1:
        raise NoiseError(f"{cell}: {len(found)} definitions in the run's cells and {len(new)} in the replacement, "
                         "one of each expected")
    return pattern.sub(lambda _: new[0], text)


def committed_cell(commit, cell):
    result = subprocess.run(["git", "show", f"{commit}:spice/{cell}.spice"], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise NoiseError(f"git show {commit}:spice/{cell}.spice failed: {result.stderr.strip()}")
    return result.stdout


def userinit_dir(run):
    """The folder of the .spiceinit that signoff gave the run, found above the bench's folder.

    Its settings (ngbehavior=hsa among them) move the ring by a few percent, so
    the budget does not run without them.
    """
    for folder in list(run.parents)[:4]:
        if (folder / "spice" / ".spiceinit").is_file():
            return folder / "spice"
    raise NoiseError(f"no spice/.spiceinit above {run}; ngspice must run with the settings signoff gave the run")


def environment(run, out, params, cells):
    """The bench's environment for the budget, with the run's header and the given cells.

    The header fixes temperature and supply, so the parameter file must name the
    same ones.
    """
    header = (run / "header.spice").read_text()
    temp = re.search(r"^\s*\.temp\s+(\S+)", header, re.MULTILINE)
    vdd = re.search(r"^\s*\.param\s+vdd\s*=\s*(\S+)", header, re.MULTILINE)
    if not temp or not vdd:
        raise NoiseError(f"{run / 'header.spice'}: no .temp or vdd parameter")
    if abs(float(temp.group(1)) - params["temp_c"]) > 1e-6 or abs(float(vdd.group(1)) - params["vdd_v"]) > 1e-6:
        raise NoiseError(f"the run's header is at {temp.group(1)} C and {vdd.group(1)} V, the parameters at "
                         f"{params['temp_c']:g} C and {params['vdd_v']:g} V")
    out.mkdir(parents=True, exist_ok=True)
    netlist = out / "cells.spice"
    netlist.write_text(cells)
    return fit.environment({"SIGNOFF_HEADER": str(run / "header.spice"), "SIGNOFF_NETLIST": str(netlist),
                            "SIGNOFF_DIR": str(out), "SIGNOFF_CORNER": params["corner"],
                            "SIGNOFF_VDD": repr(params["vdd_v"]), "SIGNOFF_TEMP": repr(params["temp_c"])})


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out", type=Path, help="folder for the decks and the tables")
    parser.add_argument("--run", type=Path, help="model bench run folder (default: the newest at the parameters' "
                                                 "corner in build/signoff)")
    parser.add_argument("--params", type=Path, help="parameter file (default: the run's params.txt)")
    parser.add_argument("--before", action="store_true",
                        help=f"ring_vco of {BEFORE_COMMIT} in place of the run's, with its own gates and ports")
    args = parser.parse_args(argv)
    # ngspice runs in the deck's folder, so every path it reads must be absolute
    args.out = args.out.resolve()

    if args.params is None and args.run is None:
        parser.error("give --run, --params or both")
    params = fit.read_params(args.params or args.run / "params.txt")
    run = (args.run or newest_run(params["corner"])).resolve()
    for name in ("header.spice", "cells.spice"):
        if not (run / name).is_file():
            raise NoiseError(f"{run} holds no {name}; give a model bench run folder")
    cells = (run / "cells.spice").read_text()
    os.environ["SPICE_USERINIT_DIR"] = str(userinit_dir(run))
    cell, netlist = RING_VCO, "ring_vco of the run, schematic"
    if args.before:
        cells = swap_subckt(cells, "ring_vco", committed_cell(BEFORE_COMMIT, "ring_vco"))
        cell, netlist = BEFORE, f"ring_vco of {BEFORE_COMMIT}, before the band filter, schematic"
    env = environment(run, args.out, params, cells)
    say(f"run {run}, parameters {args.params or run / 'params.txt'}, {netlist}, ngspice settings from "
        f"{os.environ['SPICE_USERINIT_DIR']}")
    summary = budget.estimate(env, params, args.out / "noise", log=say, cell=cell)
    report.report_noise(summary, params, args.out, say, netlist)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (NoiseError, fit.FitError, fit.ParamsError, WaveformError) as error:
        print(f"noise replay: {error}", file=sys.stderr)
        sys.exit(1)
