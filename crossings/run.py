"""Runs block benches at the crossings of the ranges and writes crossings/results.md."""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CONFIG = "crossings/crossings.toml"
CORNERS = ("ss_cold", "ff_hot_low", "ss_low_rc", "ff_high_rc", "ss_cold_low_rc")
ROW = re.compile(r"^row (\S+), (met|missed|measured)\b[^:]*: (.+?) \((.+)\) at (\S+)( temp=\S+)?(;.*)?$")
UNMEASURED = re.compile(r"^row (\S+), not measured: (.+)$")

DESCRIPTION = {
    "ss_cold": "ss, 1.71 V, -40 C, high R and C",
    "ff_hot_low": "ff, 1.71 V, 125 C, low R and C",
    "ss_low_rc": "ss, 1.71 V, 125 C, low R and C",
    "ff_high_rc": "ff, 1.89 V, -40 C, high R and C",
    "ss_cold_low_rc": "ss, 1.71 V, -40 C, low R and C",
}


class CrossingError(RuntimeError):
    pass


def parse_rows(text, corner):
    """Row lines of one signoff sim output as (row, status, figure, limit).

    A row that gave no value comes back with status "not measured" and the
    reason in place of its limit. A row held at another temperature (at =) keeps
    it beside its name.
    """
    rows = []
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("row "):
            continue
        unmeasured = UNMEASURED.match(line)
        if unmeasured:
            rows.append((unmeasured.group(1), "not measured", "", unmeasured.group(2)))
            continue
        match = ROW.match(line)
        if not match:
            raise CrossingError(f"unparsed row line: {line!r}")
        name, status, figure, limit, where, temperature, _ = match.groups()
        if where != corner:
            raise CrossingError(f"row {name} judged at {where}, expected {corner}")
        if temperature:
            name += f" (at {temperature.split('=')[1]} C)"
        rows.append((name, status, figure, limit))
    return rows


def judge(bench, corner, text):
    """Rows of one run, and what kept any of them from a value."""
    try:
        rows = parse_rows(text, corner)
    except CrossingError as error:
        return bench, corner, [], f"output not read: {error}"
    if not rows:
        last = [line for line in text.splitlines() if line.strip()][-3:]
        return bench, corner, [], "no row printed: " + " / ".join(last)
    unmeasured = [f"{name}: {reason}" for name, status, _, reason in rows if status == "not measured"]
    measured = [row for row in rows if row[1] != "not measured"]
    return bench, corner, measured, " / ".join(unmeasured)


def run_one(bench, corner, out_root, reuse=False):
    # signoff sim exits non-zero on a missed row, so the rows decide, not its status
    log = out_root / f"{bench}-{corner}.log"
    if not (reuse and log.is_file()):
        out = out_root / f"{bench}-{corner}"
        command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "--out", str(out)]
        result = subprocess.run(command, capture_output=True, text=True)
        log.write_text(result.stdout + result.stderr)
    return judge(bench, corner, log.read_text())


def kept_rows(text, rerun):
    """Rows and failures of an earlier results file for the benches not in rerun.

    Each kept row comes back with its bench, so the table can say which run made it.
    """
    rows, failures = [], []
    for line in text.splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if not line.startswith("| ") or cells[0] in ("Bench", "Crossing", "---") or cells[0] in CORNERS:
            continue
        if cells[0] in rerun:
            continue
        if len(cells) == 6:
            rows.append(tuple(cells))
        elif len(cells) == 3:
            failures.append(tuple(cells))
        else:
            raise CrossingError(f"unparsed line of the earlier results: {line!r}")
    return rows, failures


def table(results, kept=((), ()), kept_from=""):
    lines = [
        "# Crossings",
        "",
        "Written by crossings/run.py (`make crossings`), which runs each block's shortest bench once",
        "at the crossings of the ranges, on the schematic and without mismatch samples. Rows held to",
        "tt alone are judged here too and may read missed. Do not edit by hand.",
        "",
        "| Crossing | Process, supply, temperature, passives |",
        "|---|---|",
    ]
    lines += [f"| {corner} | {DESCRIPTION[corner]} |" for corner in CORNERS]
    lines += ["", "| Bench | Crossing | Row | Figure | Limit | Status |", "|---|---|---|---|---|---|"]
    failures = []
    for bench, corner, rows, error in results:
        for name, status, figure, limit in rows:
            lines.append(f"| {bench} | {corner} | {name} | {figure} | {limit} | {status} |")
        if error:
            failures.append(f"| {bench} | {corner} | {error} |")
    kept_rows_, kept_failures = kept
    lines += [f"| {' | '.join(row)} |" for row in kept_rows_]
    failures += [f"| {' | '.join(row)} |" for row in kept_failures]
    if kept_rows_ or kept_failures:
        benches = sorted({row[0] for row in list(kept_rows_) + list(kept_failures)})
        lines[6:6] = [f"The rows of {', '.join(benches)} were not run this time and are kept from {kept_from}.", ""]
    lines += ["", "## Benches that did not finish", ""]
    if failures:
        lines += ["| Bench | Crossing | Error |", "|---|---|---|"] + failures
    else:
        lines.append("None.")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 crossings/run.py")
    parser.add_argument("benches", nargs="+")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--results", default="crossings/results.md")
    parser.add_argument("--reuse", action="store_true", help="read the logs of an earlier run where they exist")
    parser.add_argument("--keep", metavar="RUN",
                        help="keep the other benches' rows of the results file, naming the run that made them")
    args = parser.parse_args(argv)

    kept = ((), ())
    if args.keep:
        earlier = Path(args.results)
        if not earlier.is_file():
            raise CrossingError(f"--keep: there is no earlier {earlier}")
        kept = kept_rows(earlier.read_text(), set(args.benches))

    out_root = Path(args.out)
    out_root.mkdir(parents=True, exist_ok=True)
    jobs = [(bench, corner) for bench in args.benches for corner in CORNERS]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda job: run_one(*job, out_root, args.reuse), jobs))

    Path(args.results).write_text(table(results, kept, args.keep or ""))
    missed = sum(status == "missed" for _, _, rows, _ in results for _, status, _, _ in rows)
    failed = sum(bool(error) for *_, error in results)
    print(f"crossings: {len(jobs)} runs, {missed} rows missed, {failed} benches failed; see {args.results}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
