#!/usr/bin/env python3
"""Firmware bench: the C bring-up driver against pll_ctrl and the model under Verilator."""

import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "firmware"
HARNESS = BUILD / "harness"
DRIVER_OBJECT = BUILD / "pll.o"
PLATFORM = {"pll_platform_read", "pll_platform_write", "pll_platform_wait"}

LOCK_CASES = [f"n{n}" for n in range(12, 20)]
FAILED_CALIBRATION = ["too_slow", "no_lock"]
CASES = {
    "tt": ["reset_values", *LOCK_CASES, "refuse_n11", "refuse_n20", "refuse_n44", "divide_pslverr",
           "divide_write_lost", "ctrl_write_lost", "count_off", *FAILED_CALIBRATION,
           "no_lock_longest_wait", "poll_limit"],
    "ss": [*LOCK_CASES, *FAILED_CALIBRATION],
    "ff": [*LOCK_CASES, *FAILED_CALIBRATION],
}

CASE = re.compile(r"^case (\S+) (PASS|FAIL)(?: (.*))?$")
SUMMARY = re.compile(r"^summary cases=(\d+) failed=(\d+)$")
SYMBOL = re.compile(r"^[Uw] (\S+)$")


class BenchError(RuntimeError):
    pass


def parse_run(text, expected):
    """Cases of one harness run, as (name, passed, detail).

    Every line must be a case line or the closing summary. The cases must be exactly those
    asked for, in order, and the summary must agree with them, so that a run cut short or
    garbled never reads as passed.
    """
    results = []
    summary = None
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        if summary is not None:
            raise BenchError(f"line {number} follows the summary: {line!r}")
        if line.startswith("case"):
            match = CASE.match(line)
            if not match:
                raise BenchError(f"unreadable case line {number}: {line!r}")
            results.append((match.group(1), match.group(2) == "PASS", match.group(3) or ""))
        elif line.startswith("summary"):
            match = SUMMARY.match(line)
            if not match:
                raise BenchError(f"unreadable summary line {number}: {line!r}")
            summary = int(match.group(1)), int(match.group(2))
        else:
            raise BenchError(f"line {number} is neither a case nor the summary: {line!r}")

    if summary is None:
        raise BenchError(f"no summary line after {len(results)} cases; the run was cut short")
    names = [name for name, _, _ in results]
    if names != list(expected):
        raise BenchError(f"the run gave cases {names}, expected {list(expected)}")
    failed = sum(not passed for _, passed, _ in results)
    if summary != (len(results), failed):
        raise BenchError(f"summary says {summary[0]} cases and {summary[1]} failed, the lines say "
                         f"{len(results)} and {failed}")
    return results


def undefined_symbols(text):
    """Names that nm -u lists for the driver's object."""
    names = []
    for line in text.splitlines():
        if not line.strip():
            continue
        match = SYMBOL.match(line.strip())
        if not match:
            raise BenchError(f"unreadable nm line: {line!r}")
        names.append(match.group(1))
    return names


def symbols_case(names):
    """The driver must call the platform's three functions and nothing else, as on a bare part."""
    extra = sorted(set(names) - PLATFORM)
    missing = sorted(PLATFORM - set(names))
    passed = not extra and not missing
    detail = "calls only " + ", ".join(sorted(PLATFORM)) if passed else \
        f"calls {', '.join(extra) or 'nothing more'}; lacks {', '.join(missing) or 'nothing'}"
    return "driver_symbols", passed, detail


def run(command, log):
    with log.open("w") as handle:
        result = subprocess.run(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=handle, text=True)
        handle.write(result.stdout)
    if result.returncode != 0:
        raise BenchError(f"{' '.join(map(str, command[:2]))} ... exited with {result.returncode}; "
                         f"see {log}")
    return result.stdout


def build(work):
    run(["make", "-s", "firmware"], work / "build.log")
    for path in (HARNESS, DRIVER_OBJECT):
        if not path.is_file():
            raise BenchError(f"make firmware left no {path}")
    return undefined_symbols(run(["nm", "-u", str(DRIVER_OBJECT)], work / "nm.log"))


def run_set(harness, params, corner, work):
    if not params.is_file():
        raise BenchError(f"no parameter set for {corner}: {params}")
    text = run([str(harness), f"+params={params}", *CASES[corner]], work / f"{corner}.log")
    return parse_run(text, CASES[corner])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", type=Path, default=ROOT / "model" / "params",
                        help="folder of tt.txt, ss.txt and ff.txt")
    args = parser.parse_args(argv)

    work = Path(os.environ.get("SIGNOFF_DIR") or BUILD / "run").resolve()
    work.mkdir(parents=True, exist_ok=True)

    try:
        results = [("build", *symbols_case(build(work)))]
        for corner in CASES:
            params = (args.params / f"{corner}.txt").resolve()
            results += [(corner, *case) for case in run_set(HARNESS, params, corner, work)]
    except BenchError as error:
        print(f"firmware bench: {error}", file=sys.stderr)
        return 1

    for corner, name, passed, detail in results:
        print(f"{'PASS' if passed else 'FAIL'} {corner} {name}: {detail}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures = {
        "failures": sum(not passed for _, _, passed, _ in results),
        "cases": len(results),
        "cpu_s": f"{cpu.ru_utime + cpu.ru_stime:.1f}",
    }
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
