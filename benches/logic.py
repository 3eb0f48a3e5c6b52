#!/usr/bin/env python3
"""Logic bench: pll_ctrl around the real-number model at each parameter set, and the reset test."""

import argparse
import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "logic"
DATASHEET = ROOT / "doc" / "datasheet.md"
SETS = ["tt", "ss", "ff"]
# sets fitted at the crossings of the ranges (make model-params-crossings)
CROSSINGS = ["ss_cold", "ff_hot_low", "ss_low_rc", "ff_high_rc", "ss_cold_low_rc"]
# fb's start phase against the reference, in sixteenths of its period; at the corners
# the plain lock cases stand for phase 0
PHASES = (0, 4, 8, 12)
# a hung simulation is a crash; every case ends in under 60 us of simulated time
RUN_LIMIT_S = 900

CHECK = re.compile(r"^check (\S+) (PASS|FAIL) ?(.*)$")
SUMMARY = re.compile(r"^summary checks=(\d+) failed=(\d+) time_us=([0-9.]+)$")
UNKNOWN = re.compile(r"^unknown_outputs = (\d+)$")
REGISTER_HEADER = ["Address", "Name", "Bits", "Reset", "Description"]
FIELD_BITS = re.compile(r"^(\d+)(?::(\d+))?(?:\s+\S.*)?$")


class BenchError(RuntimeError):
    pass


def register_resets(text):
    """Reset value of every register in the datasheet's register table, by address.

    Each field's reset is shifted to its bits. A missing table, a row that cannot be read,
    a reset wider than its field or two fields on one bit is an error.
    """
    lines = text.splitlines()
    try:
        start = lines.index("## Registers") + 1
    except ValueError:
        raise BenchError("the datasheet has no Registers section") from None
    rows = []
    for line in lines[start:]:
        if line.startswith("#"):
            break
        if line.startswith("|"):
            rows.append([cell.strip() for cell in line.strip().strip("|").split("|")])
        elif rows:
            break
    if len(rows) < 3 or rows[0] != REGISTER_HEADER:
        raise BenchError(f"the register table does not start with {' | '.join(REGISTER_HEADER)}")

    resets = {}
    used = {}
    address = None
    for row in rows[2:]:
        if len(row) != len(REGISTER_HEADER):
            raise BenchError(f"register row with {len(row)} cells: {row}")
        if row[0]:
            try:
                address = int(row[0], 16)
            except ValueError:
                raise BenchError(f"register address {row[0]!r} is not hexadecimal") from None
            if address in resets:
                raise BenchError(f"register address {row[0]} appears twice")
            resets[address] = 0
            used[address] = 0
        elif address is None:
            raise BenchError(f"field row before any register: {row}")
        bits = FIELD_BITS.match(row[2])
        if not bits:
            raise BenchError(f"field bits {row[2]!r} of register 0x{address:02X} cannot be read")
        high = int(bits.group(1))
        low = int(bits.group(2)) if bits.group(2) is not None else high
        if not 31 >= high >= low:
            raise BenchError(f"field bits {row[2]!r} of register 0x{address:02X} are not 31 >= high >= low")
        try:
            value = int(row[3], 0)
        except ValueError:
            raise BenchError(f"reset {row[3]!r} of register 0x{address:02X} bits {row[2]!r} is not a number") from None
        if not 0 <= value < 1 << (high - low + 1):
            raise BenchError(f"reset {value} does not fit bits {row[2]!r} of register 0x{address:02X}")
        mask = ((1 << (high - low + 1)) - 1) << low
        if used[address] & mask:
            raise BenchError(f"bits {row[2]!r} of register 0x{address:02X} overlap another field")
        used[address] |= mask
        resets[address] |= value << low
    return resets


def cases(corner):
    """Runs at one parameter set, each a name and its plusargs."""
    if corner in CROSSINGS:
        return [(f"lock_n{n}_phase{phase}", ["+case=lock", f"+n={n}", f"+phase={phase}"])
                for n in range(12, 20) for phase in PHASES]
    runs = [(f"lock_n{n}", ["+case=lock", f"+n={n}"]) for n in range(12, 20)]
    runs.append(("handover_n17", ["+case=handover", "+n=17"]))
    runs += [(f"lock_n{n}_phase{phase}", ["+case=lock", f"+n={n}", f"+phase={phase}"])
             for n in range(12, 20) for phase in PHASES[1:]]
    if corner == "ss":
        runs += [(f"tie_phase{phase}", ["+case=tie_phase", f"+phase={phase}"]) for phase in range(16)]
        runs.append(("tie_exact32", ["+case=tie_exact"]))
    if corner == "tt":
        for band, count in [(3, 31), (3, 33), (1, 33), (0, 33), (7, 31)]:
            runs.append((f"band{band}_count{count}", ["+case=boundary", f"+band={band}", f"+count={count}"]))
        runs.append(("too_slow", ["+case=slow"]))
        for offset, after in [("0.5", 0), ("-3", 0), ("-0.5", 1), ("3", 1)]:
            when = "after_lock" if after else "from_start"
            runs.append((f"held_{offset}pct_{when}", ["+case=held", f"+offset={offset}", f"+after_lock={after}"]))
        runs.append(("relock", ["+case=relock"]))
        runs.append(("registers", ["+case=registers"]))
        for end_band in (0, 7):
            runs.append((f"band{end_band}_edge_exact32", ["+case=edge", f"+band={end_band}", "+count=32"]))
        # a band within a count of the target at the edge, from both halves of fb's phase
        for end_band, count in [(0, "31.5"), (0, "32.5"), (7, "32.5"), (7, "31.5")]:
            for phase in (0, 8):
                runs.append((f"band{end_band}_edge_count{count}_phase{phase}",
                             ["+case=edge", f"+band={end_band}", f"+count={count}", f"+phase={phase}"]))
        runs.append(("windows", ["+case=windows"]))
        if not DATASHEET.is_file():
            raise BenchError(f"no datasheet at {DATASHEET}")
        table = ",".join(f"{address}:{value}" for address, value in register_resets(DATASHEET.read_text()).items())
        runs.append(("reset_values", ["+case=reset_values", f"+reset_table={table}"]))
    return runs


def parse_case(text):
    """Checks of one run, as (name, passed, detail), from the testbench's output.

    The summary line must be there once and agree with the check lines, so that a run cut
    short or garbled never reads as passed.
    """
    checks = []
    summaries = []
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("%Error") or line.startswith("%Fatal"):
            raise BenchError(f"simulation error: {line}")
        if line.startswith("check"):
            match = CHECK.match(line)
            if not match:
                raise BenchError(f"unreadable check line: {line!r}")
            checks.append((match.group(1), match.group(2) == "PASS", match.group(3)))
        elif line.startswith("summary"):
            match = SUMMARY.match(line)
            if not match:
                raise BenchError(f"unreadable summary line: {line!r}")
            summaries.append((int(match.group(1)), int(match.group(2))))
    if len(summaries) != 1:
        raise BenchError(f"{len(summaries)} summary lines, expected one")
    total, failed = summaries[0]
    if total == 0:
        raise BenchError("no checks ran")
    if total != len(checks) or failed != sum(not passed for _, passed, _ in checks):
        raise BenchError(f"summary says {total} checks and {failed} failed, the lines say "
                         f"{len(checks)} and {sum(not passed for _, passed, _ in checks)}")
    return checks


def parse_reset(text):
    """Count of unknown outputs from the reset test."""
    counts = [int(match.group(1)) for match in map(UNKNOWN.match, text.splitlines()) if match]
    if len(counts) != 1:
        raise BenchError(f"{len(counts)} unknown_outputs lines in the reset test, expected one")
    return counts[0]


def run(command, log, cwd):
    with log.open("w") as handle:
        try:
            result = subprocess.run(command, cwd=cwd, stdout=handle, stderr=subprocess.STDOUT,
                                    timeout=RUN_LIMIT_S)
        except subprocess.TimeoutExpired:
            raise BenchError(f"{command[0]} ran over {RUN_LIMIT_S} s; see {log}") from None
    text = log.read_text()
    if result.returncode != 0:
        raise BenchError(f"{' '.join(map(str, command[:3]))} ... exited with {result.returncode}; see {log}")
    return text


def model_sources(model):
    if not (model / "pll_model.sv").is_file():
        raise BenchError(f"no pll_model.sv in {model}")
    # packages first; the model's own testbenches have tops of their own
    sources = [path for path in model.glob("*.sv") if not path.name.startswith("tb_")]
    return sorted(sources, key=lambda path: (not path.stem.endswith("_pkg"), path.name))


def build(work, model):
    sources = [BENCH / "tb_logic.sv", *sorted((ROOT / "rtl").glob("*.sv")), *model_sources(model)]
    command = ["verilator", "--binary", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style",
               "--top-module", "tb_logic", "--Mdir", str(work / "obj"), "-o", "tb_logic",
               "--build-jobs", "2", f"-I{model}", *map(str, sources)]
    run(command, work / "build.log", work)
    return work / "obj" / "tb_logic"


def run_case(binary, params, corner, name, plusargs, work):
    log = work / f"{corner}_{name}.log"
    text = run([str(binary), f"+params={params}", *plusargs], log, work)
    return corner, name, parse_case(text)


def reset_test(work):
    binary = work / "reset_tb.vvp"
    sources = [*sorted((ROOT / "rtl").glob("*.sv")), BENCH / "reset_tb.sv"]
    run(["iverilog", "-g2012", "-o", str(binary), *map(str, sources)], work / "reset_build.log", work)
    return parse_reset(run(["vvp", "-n", str(binary)], work / "reset.log", work))


def report(corner, name, checks):
    failed = [check for check in checks if not check[1]]
    if failed:
        print(f"FAIL {corner} {name}: {len(failed)} of {len(checks)} checks failed")
        for check_name, _, detail in failed:
            print(f"     {check_name}: {detail}")
    else:
        details = [detail for check_name, _, detail in checks
                   if check_name == "search" or check_name.endswith(
                       ("_lock", "_frequency", "_gives_up", "_loss", "_band", "_failed", "_arm", "_back_to_back",
                        "_flags", "reset_values", "handover"))]
        print(f"PASS {corner} {name}: {len(checks)} checks; {'; '.join(details)}")
    return len(failed)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--model", type=Path, default=ROOT / "model", help="folder of the model's sources")
    parser.add_argument("--params", type=Path, default=ROOT / "model" / "params",
                        help="folder of the parameter sets, tt.txt to ss_cold_low_rc.txt")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)

    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    work.mkdir(parents=True, exist_ok=True)

    try:
        params = {corner: (args.params / f"{corner}.txt").resolve() for corner in SETS + CROSSINGS}
        for corner, path in params.items():
            if not path.is_file():
                raise BenchError(f"no parameter set for {corner}: {path}")
        binary = build(work, args.model.resolve())

        jobs = [(corner, name, plusargs) for corner in SETS + CROSSINGS for name, plusargs in cases(corner)]
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            futures = [pool.submit(run_case, binary, params[corner], corner, name, plusargs, work)
                       for corner, name, plusargs in jobs]
            results = [future.result() for future in futures]

        failures = {corner: 0 for corner in SETS + CROSSINGS}
        for corner, name, checks in results:
            failures[corner] += report(corner, name, checks)
        unknown = reset_test(work)
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    for corner in SETS + CROSSINGS:
        print(f"failures_{corner} = {failures[corner]}")
    print(f"failures = {sum(failures[corner] for corner in SETS)}")
    print(f"failures_crossings = {sum(failures[corner] for corner in CROSSINGS)}")
    print(f"unknown_outputs = {unknown}")
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
