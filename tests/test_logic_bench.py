import importlib.util
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_bench)
BenchError = logic_bench.BenchError


def passing():
    return (CASES / "logic_case_pass.log").read_text()


def test_passing_run_gives_its_checks():
    checks = logic_bench.parse_case(passing())
    assert len(checks) == 9
    assert all(passed for _, passed, _ in checks)
    assert checks[0] == ("search", True, "counts 4:37 2:28 3:33 -> band 3")


def test_failed_check_is_counted_with_its_detail():
    checks = logic_bench.parse_case((CASES / "logic_case_fail.log").read_text())
    failed = [check for check in checks if not check[1]]
    assert len(checks) == 9
    assert failed == [("search", False, "kept band 2, expected 3 (counts 4:37 2:28 3:33 )")]


def test_run_cut_short_fails():
    text = "\n".join(line for line in passing().splitlines() if not line.startswith("summary"))
    with pytest.raises(BenchError, match="summary"):
        logic_bench.parse_case(text)


def test_empty_output_fails():
    with pytest.raises(BenchError):
        logic_bench.parse_case("")


def test_garbled_check_line_fails():
    text = passing().replace("check n16_window PASS", "check n16_window PAS")
    with pytest.raises(BenchError, match="unreadable check"):
        logic_bench.parse_case(text)


def test_garbled_summary_fails():
    text = passing().replace("summary checks=9 failed=0", "summary checks=9 failed=")
    with pytest.raises(BenchError, match="unreadable summary"):
        logic_bench.parse_case(text)


@pytest.mark.parametrize("summary", ["summary checks=8 failed=0", "summary checks=9 failed=1"])
def test_summary_that_disagrees_with_the_lines_fails(summary):
    text = passing().replace("summary checks=9 failed=0", summary)
    with pytest.raises(BenchError, match="summary says"):
        logic_bench.parse_case(text)


def test_lost_fail_line_is_caught_by_the_summary():
    text = "\n".join(line for line in (CASES / "logic_case_fail.log").read_text().splitlines()
                     if not line.startswith("check search"))
    with pytest.raises(BenchError, match="summary says"):
        logic_bench.parse_case(text)


def test_simulator_error_fails():
    text = passing() + "%Error: tb_logic.sv:130: Verilog $stop\n"
    with pytest.raises(BenchError, match="simulation error"):
        logic_bench.parse_case(text)


def test_reset_count_is_read():
    assert logic_bench.parse_reset((CASES / "logic_reset.log").read_text()) == 0
    assert logic_bench.parse_reset("unknown output: pd\nunknown output: band\nunknown_outputs = 2\n") == 2


@pytest.mark.parametrize("text", ["", "unknown_outputs = x\n", "unknown_outputs =\n",
                                  "unknown_outputs = 0\nunknown_outputs = 0\n"])
def test_missing_or_garbled_reset_count_fails(text):
    with pytest.raises(BenchError):
        logic_bench.parse_reset(text)


def test_every_n_at_every_set():
    for corner in logic_bench.SETS:
        names = [name for name, _ in logic_bench.cases(corner)]
        assert [f"lock_n{n}" for n in range(12, 20)] == names[:8]
        for n in range(12, 20):
            for phase in (4, 8, 12):
                assert f"lock_n{n}_phase{phase}" in names


def test_every_n_from_four_phases_at_every_crossing():
    crossings = tomllib.loads((ROOT / "crossings" / "crossings.toml").read_text())["corner"]
    assert logic_bench.CROSSINGS == [corner["name"] for corner in crossings]
    for corner in logic_bench.CROSSINGS:
        names = [name for name, _ in logic_bench.cases(corner)]
        assert names == [f"lock_n{n}_phase{phase}" for n in range(12, 20) for phase in (0, 4, 8, 12)]


def test_edge_cases_within_a_count_of_the_target():
    runs = dict(logic_bench.cases("tt"))
    for band, count in [(0, "31.5"), (0, "32.5"), (7, "32.5"), (7, "31.5")]:
        for phase in (0, 8):
            assert runs[f"band{band}_edge_count{count}_phase{phase}"] == [
                "+case=edge", f"+band={band}", f"+count={count}", f"+phase={phase}"]
    assert runs["band0_edge_exact32"] == ["+case=edge", "+band=0", "+count=32"]


def test_special_cases_run_at_tt():
    names = [name for name, _ in logic_bench.cases("tt")]
    for wanted in ["band3_count31", "band3_count33", "too_slow", "held_0.5pct_from_start",
                   "held_-3pct_from_start", "held_-0.5pct_after_lock", "held_3pct_after_lock",
                   "relock", "registers"]:
        assert wanted in names


def register_table():
    return (CASES / "logic_register_table.md").read_text()


def test_register_resets_are_shifted_to_their_bits():
    resets = logic_bench.register_resets(register_table())
    assert resets == {0x00: 0x3201, 0x04: 19, 0x08: 0x406, 0x0C: 0, 0x10: 42}


def test_field_order_does_not_change_a_reset():
    lines = register_table().splitlines()
    start = lines.index("| 0x08 | BAND | 10:8 calibrated band | 4 | read only |")
    lines[start:start + 2] = ["| 0x08 | BAND | 2:0 manual band | 6 | |",
                              "| | | 10:8 calibrated band | 4 | read only |"]
    assert logic_bench.register_resets("\n".join(lines))[0x08] == 0x406


def test_bench_asks_for_the_datasheet_resets():
    plusargs = dict(logic_bench.cases("tt"))["reset_values"]
    resets = logic_bench.register_resets(logic_bench.DATASHEET.read_text())
    assert plusargs[1] == "+reset_table=" + ",".join(f"{address}:{value}" for address, value in resets.items())
    assert set(resets) == {0x00, 0x04, 0x08, 0x0C, 0x10}


@pytest.mark.parametrize("old, new, message", [
    ("## Registers", "## Register map", "no Registers section"),
    ("| Address | Name | Bits | Reset | Description |", "| Address | Name | Bits | Description |", "does not start"),
    ("| 0x04 | DIVIDE | 4:0 N | 19 | |", "| 0x04 | DIVIDE | 4:0 N | nineteen | |", "not a number"),
    ("| 0x04 | DIVIDE | 4:0 N | 19 | |", "| 0x04 | DIVIDE | 4:0 N | 32 | |", "does not fit"),
    ("| 0x04 | DIVIDE | 4:0 N | 19 | |", "| 0x04 | DIVIDE | four:0 N | 19 | |", "cannot be read"),
    ("| 0x04 | DIVIDE | 4:0 N | 19 | |", "| 0x04 | DIVIDE | 0:4 N | 19 | |", "high >= low"),
    ("| 0x04 | DIVIDE | 4:0 N | 19 | |", "| 0x04 | DIVIDE | 4:0 N | 19 |", "cells"),
    ("| 0x04 | DIVIDE | 4:0 N | 19 | |", "| 0x00 | DIVIDE | 4:0 N | 19 | |", "twice"),
    ("| 0x04 | DIVIDE | 4:0 N | 19 | |", "| 0x4G | DIVIDE | 4:0 N | 19 | |", "not hexadecimal"),
    ("| | | 15:8 bias_wait | 50 | |", "| | | 15:1 bias_wait | 50 | |", "overlap"),
    ("| 0x00 | CTRL | 0 enable | 1 | |", "| | | 0 enable | 1 | |", "before any register"),
])
def test_garbled_register_table_fails(old, new, message):
    text = register_table()
    assert old in text
    with pytest.raises(BenchError, match=message):
        logic_bench.register_resets(text.replace(old, new, 1))


def test_empty_register_table_fails():
    with pytest.raises(BenchError):
        logic_bench.register_resets("## Registers\n\nNone yet.\n")


def test_margin_and_window_cases_are_asked_for():
    ss = [name for name, _ in logic_bench.cases("ss")]
    tt = [name for name, _ in logic_bench.cases("tt")]
    phases = [f"lock_n{n}_phase{phase}" for n in range(12, 20) for phase in (4, 8, 12)]
    assert phases + [f"tie_phase{phase}" for phase in range(16)] + ["tie_exact32"] == ss[9:]
    assert ss[8] == "handover_n17"
    for wanted in ["handover_n17", "band0_edge_exact32", "band7_edge_exact32", "windows", "relock", "reset_values"]:
        assert wanted in tt
