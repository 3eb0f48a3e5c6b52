#!/usr/bin/env python3
"""Flow bench: pll_ctrl through the stock OpenROAD flow on sky130hd, read from the flow's own reports."""

import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
DESIGN = Path("sky130hd") / "pll_ctrl" / "base"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
DERATES = ("set_timing_derate -early 0.9500", "set_timing_derate -late 1.0500")
MAX_CORES = 4

VIOLATION = re.compile(r"^violation type: \S")
BOUNDS = re.compile(r"^\s+bbox = \(.*\) - \(.*\) on Layer \S+$")
ANTENNA_NET = re.compile(r"^Net: \S+$")
ANTENNA_DETAIL = re.compile(r"^\s+(Pin: +\S.*|Layer: +\S+|(Partial|Cumulative) area ratio: +[0-9.]+"
                            r"|Required ratio: +[0-9.]+ \([A-Za-z ]+\)( \(VIOLATED\))?)\s*$")
SLACK = re.compile(r"^(\S+) (setup|hold) (-?[0-9]+\.[0-9]+)$")
ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA_COUNT = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
# OpenSTA's worst slack where no path is constrained
NO_PATH = 1e29


class FlowError(RuntimeError):
    pass


def read(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text()


def drc_violations(text):
    """Violations in detailed routing's DRC report; each has a type line and its bounds."""
    count, bounded = 0, 0
    for line in text.splitlines():
        if not line.strip():
            continue
        if VIOLATION.match(line):
            count += 1
        elif count and line[0].isspace():
            bounded += bool(BOUNDS.match(line))
        else:
            raise FlowError(f"unreadable line in the DRC report: {line!r}")
    if bounded != count:
        raise FlowError(f"DRC report has {count} violations but {bounded} bounds")
    return count


def antenna_violations(text):
    """Nets in the antenna report, each of which must show a violated ratio."""
    violated = []
    for line in text.splitlines():
        if not line.strip():
            continue
        if ANTENNA_NET.match(line):
            violated.append(False)
        elif violated and ANTENNA_DETAIL.match(line):
            violated[-1] |= line.rstrip().endswith("(VIOLATED)")
        else:
            raise FlowError(f"unreadable line in the antenna report: {line!r}")
    if not all(violated):
        raise FlowError(f"antenna report lists {len(violated)} nets but {sum(violated)} with a violation")
    return len(violated)


def last_count(text, pattern, what):
    counts = pattern.findall(text)
    if not counts:
        raise FlowError(f"the route log gives no {what}")
    return int(counts[-1])


def corner_slacks(text):
    """{(corner, check): ns} for setup and hold at each corner, each given once."""
    slacks = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = SLACK.match(line.strip())
        if not match:
            raise FlowError(f"unreadable line in the slack report: {line!r}")
        corner, check, value = match.group(1), match.group(2), float(match.group(3))
        if corner not in CORNERS:
            raise FlowError(f"slack report names corner {corner}, expected {' and '.join(CORNERS)}")
        if (corner, check) in slacks:
            raise FlowError(f"slack report gives {check} at {corner} twice")
        if not math.isfinite(value) or abs(value) >= NO_PATH:
            raise FlowError(f"no constrained {check} path at {corner}")
        slacks[(corner, check)] = value
    missing = [f"{check} at {corner}" for corner in CORNERS for check in CHECKS if (corner, check) not in slacks]
    if missing:
        raise FlowError(f"slack report lacks {', '.join(missing)}")
    return slacks


def worst(slacks, check):
    return min(slacks[(corner, check)] for corner in CORNERS)


def require_derate(sdc):
    missing = [line for line in DERATES if line not in sdc.splitlines()]
    if missing:
        raise FlowError(f"the final SDC lacks {' and '.join(missing)}")


def cell_figures(text):
    """Standard-cell count and area of the finished design from the final metrics."""
    try:
        metrics = json.loads(text)
        cells = metrics["finish__design__instance__count__stdcell"]
        area = metrics["finish__design__instance__area__stdcell"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise FlowError(f"unreadable final metrics: {error}") from None
    if not isinstance(cells, int) or not isinstance(area, (int, float)) or cells <= 0 or area <= 0:
        raise FlowError(f"final metrics give {cells} cells and {area} um2")
    return cells, area


def figures(work):
    """All figures of a finished run under WORK_HOME work."""
    reports = work / "reports" / DESIGN
    logs = work / "logs" / DESIGN
    route_log = read(logs / "5_2_route.log")

    drc = drc_violations(read(reports / "5_route_drc.rpt"))
    logged = last_count(route_log, ROUTE_COUNT, "DRC count")
    if drc != logged:
        raise FlowError(f"DRC report holds {drc} violations, the route log {logged}")
    antenna = antenna_violations(read(reports / "drt_antennas.log"))
    logged = last_count(route_log, ANTENNA_COUNT, "antenna count")
    if antenna != logged:
        raise FlowError(f"antenna report holds {antenna} nets, the route log {logged}")

    require_derate(read(work / "results" / DESIGN / "6_final.sdc"))
    slacks = corner_slacks(read(reports / "6_corner_slack.rpt"))
    cells, area = cell_figures(read(logs / "6_report.json"))

    values = {"drc_violations": drc, "antenna_violations": antenna, "violations": drc + antenna}
    for check in CHECKS:
        for corner in CORNERS:
            values[f"{check}_slack_{corner}_ns"] = slacks[(corner, check)]
        values[f"{check}_slack_ns"] = worst(slacks, check)
    values["cells"] = cells
    values["area_um2"] = area
    return values


def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    cores = min(MAX_CORES, int(os.environ.get("NUM_CORES") or len(os.sched_getaffinity(0))))
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    # Yosys's abc hangs under a long TMPDIR
    env = dict(os.environ, TMPDIR="/tmp")
    command = ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", f"NUM_CORES={cores}"]
    with open(work / "flow.log", "w") as log:
        result = subprocess.run(command, cwd=work, env=env, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode:
        raise FlowError(f"the flow stopped with exit code {result.returncode}, see {work / 'flow.log'}")
    return cores


def main():
    base = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "flow"
    work = base / "orfs"
    start = time.monotonic()
    try:
        cores = run_flow(work)
        values = figures(work)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow: {(time.monotonic() - start) / 60:.1f} wall minutes and "
          f"{(used.ru_utime + used.ru_stime) / 60:.1f} CPU minutes on {cores} cores, run in {work}",
          file=sys.stderr)
    for name, value in values.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
