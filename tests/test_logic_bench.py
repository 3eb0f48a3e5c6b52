import importlib.util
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


def test_special_cases_run_at_tt():
    names = [name for name, _ in logic_bench.cases("tt")]
    for wanted in ["band3_count31", "band3_count33", "too_slow", "held_0.5pct_from_start",
                   "held_-3pct_from_start", "held_-0.5pct_after_lock", "held_3pct_after_lock",
                   "relock", "registers"]:
        assert wanted in names
