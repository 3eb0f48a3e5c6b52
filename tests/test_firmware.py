import runpy
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
bench = SimpleNamespace(**runpy.run_path(str(ROOT / "benches" / "firmware.py")))
TT = bench.CASES["tt"]
SS = bench.CASES["ss"]

PASSING = (CASES / "firmware_tt_pass.log").read_text()
FAILING = (CASES / "firmware_ss_fail.log").read_text()


def without(text, prefix):
    return "\n".join(line for line in text.splitlines() if not line.startswith(prefix)) + "\n"


def test_passing_run_gives_every_case():
    results = bench.parse_run(PASSING, TT)
    assert [name for name, _, _ in results] == TT
    assert all(passed for _, passed, _ in results)
    assert results[1] == ("n12", True, "locked after 433 reference cycles in 25 polls, band 0, COUNT 32, "
                                       "ring 600.000 MHz (-0.0000%), vctrl 0.981 V")


def test_failed_calibration_cases_count_as_failures():
    results = bench.parse_run(FAILING, SS)
    assert [name for name, passed, _ in results if not passed] == ["too_slow", "no_lock"]
    assert results[-1][2].startswith("no band reaches the target (4), state 5")


BAD_RUNS = {
    "case word cut": (PASSING.replace("case n16 PASS", "case n16 PAS"), TT, "unreadable case"),
    "verdict grown": (PASSING.replace("case n16 PASS", "case n16 PASSED"), TT, "unreadable case"),
    "name lost": (PASSING.replace("case n16 PASS", "case  PASS"), TT, "unreadable case"),
    "prefix cut": (PASSING.replace("case n16 PASS", "cas n16 PASS"), TT, "neither a case"),
    "stray line": (PASSING.replace("case n13", "%Warning: model\ncase n13"), TT, "neither a case"),
    "no summary": (without(PASSING, "summary"), TT, "no summary"),
    "empty": ("", TT, "no summary"),
    "cut short": ("\n".join(PASSING.splitlines()[:9]), TT, "no summary"),
    "summary garbled": (PASSING.replace("failed=0", "failed="), TT, "unreadable summary"),
    "summary short": (PASSING.replace("cases=20", "cases=19"), TT, "summary says"),
    "summary long": (PASSING.replace("cases=20", "cases=21"), TT, "summary says"),
    "summary fails a pass": (PASSING.replace("failed=0", "failed=1"), TT, "summary says"),
    "summary hides failures": (FAILING.replace("failed=2", "failed=0"), SS, "summary says"),
    "fail line lost": (without(FAILING, "case no_lock"), SS, "expected"),
    "case repeated": (PASSING.replace("case n14 PASS", "case n13 PASS"), TT, "expected"),
    "other set": (FAILING, TT, "expected"),
    "line after summary": (PASSING + "case n12 PASS again\n", TT, "follows the summary"),
}


@pytest.mark.parametrize("name", BAD_RUNS)
def test_bad_run_fails(name):
    text, expected, message = BAD_RUNS[name]
    with pytest.raises(bench.BenchError, match=message):
        bench.parse_run(text, expected)


def test_symbols_of_a_bare_driver_pass():
    text = "".join(f"                 U {name}\n" for name in sorted(bench.PLATFORM))
    assert bench.symbols_case(bench.undefined_symbols(text))[1]


@pytest.mark.parametrize("names", [
    ["pll_platform_read", "pll_platform_wait", "pll_platform_write", "memset"],
    ["pll_platform_read", "pll_platform_write"],
])
def test_driver_that_calls_more_or_less_fails(names):
    name, passed, _ = bench.symbols_case(names)
    assert name == "driver_symbols" and not passed


@pytest.mark.parametrize("text", ["pll_platform_read\n", "T pll_bring_up\n", "U\n"])
def test_garbled_nm_output_fails(text):
    with pytest.raises(bench.BenchError, match="unreadable nm"):
        bench.undefined_symbols(text)


def test_run_that_exits_nonzero_fails(tmp_path):
    command = [sys.executable, "-c", "print('case n12 PASS x'); raise SystemExit(2)"]
    with pytest.raises(bench.BenchError, match="exited with 2"):
        bench.run(command, tmp_path / "run.log")


def test_missing_parameter_set_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="no parameter set"):
        bench.run_set(tmp_path / "harness", tmp_path / "tt.txt", "tt", tmp_path)


def test_every_n_at_every_set_and_the_special_cases_at_tt():
    for names in bench.CASES.values():
        assert [f"n{n}" for n in range(12, 20)] == [name for name in names if name.startswith("n1")]
        assert {"too_slow", "no_lock"} <= set(names)
    assert {"refuse_n11", "refuse_n20", "divide_pslverr", "poll_limit"} <= set(TT)
