import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("crossings_run", Path(__file__).parent.parent / "crossings" / "run.py")
crossings = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(crossings)


def test_rows_read():
    text = (
        "prescaler ss_cold: fmax_mhz=1700\n"
        "row prescaler_speed, met on the schematic: 1700 MHz (at least 1050) at ss_cold\n"
        "row ring_low, missed on the schematic: 702 MHz (at most 600) at ss_cold\n"
        "row prescaler_current_corners, measured on the schematic: 56.37 uA (no limit) at ss_cold\n"
    )
    rows = crossings.parse_rows(text, "ss_cold")
    assert rows == [
        ("prescaler_speed", "met", "1700 MHz", "at least 1050"),
        ("ring_low", "missed", "702 MHz", "at most 600"),
        ("prescaler_current_corners", "measured", "56.37 uA", "no limit"),
    ]


def test_row_at_its_own_temperature():
    text = "row startup_settle_ss_cold, met on the schematic: 629.8 ns (at most 1000) at ss_cold temp=-40\n"
    assert crossings.parse_rows(text, "ss_cold") == [
        ("startup_settle_ss_cold (at -40 C)", "met", "629.8 ns", "at most 1000")]


def test_unmeasured_row_is_a_failure():
    text = (
        "row duty_cycle, not measured: 1 of 1 runs gave no value: at ss_low_rc, ngspice: Error: no band\n"
        "row duty_cycle_tight, met on the schematic: 50.1 % (at least 49.25, at most 50.75) at ss_low_rc\n"
    )
    bench, corner, rows, error = crossings.judge("duty", "ss_low_rc", text)
    assert rows == [("duty_cycle_tight", "met", "50.1 %", "at least 49.25, at most 50.75")]
    assert error.startswith("duty_cycle: 1 of 1 runs gave no value")


def test_missed_row_is_no_failure():
    text = "row swallow, missed on the schematic: 5 (at most 0) at ss_cold_low_rc\n"
    assert crossings.judge("divider", "ss_cold_low_rc", text) == (
        "divider", "ss_cold_low_rc", [("swallow", "missed", "5", "at most 0")], "")


def test_no_rows_is_a_failure():
    assert crossings.judge("ring", "ss_cold", "Traceback\nError\n")[3].startswith("no row printed")


def test_garbled_row_fails():
    with pytest.raises(crossings.CrossingError):
        crossings.parse_rows("row ring_low missed 702 MHz\n", "ss_cold")


def test_other_corner_fails():
    with pytest.raises(crossings.CrossingError):
        crossings.parse_rows("row ring_low, met on the schematic: 500 MHz (at most 600) at tt\n", "ss_cold")


def test_failed_bench_listed():
    text = crossings.table([("ring", "ss_cold", [], "bench failed: no oscillation")])
    assert "| ring | ss_cold | bench failed: no oscillation |" in text
    assert "None." not in text


EARLIER = """# Crossings

| Crossing | Process, supply, temperature, passives |
|---|---|
| ss_cold | ss, 1.71 V, -40 C, high R and C |

| Bench | Crossing | Row | Figure | Limit | Status |
|---|---|---|---|---|---|
| ring | ss_cold | ring_low | 545.13 MHz | at most 600 | met |
| divider | ss_cold_low_rc | swallow | 5 | at most 0 | missed |

## Benches that did not finish

| Bench | Crossing | Error |
|---|---|---|
| duty | ss_low_rc | duty_cycle: no band |
"""


def test_kept_rows_leave_out_the_rerun_benches():
    rows, failures = crossings.kept_rows(EARLIER, {"ring"})
    assert rows == [("divider", "ss_cold_low_rc", "swallow", "5", "at most 0", "missed")]
    assert failures == [("duty", "ss_low_rc", "duty_cycle: no band")]
    rows, failures = crossings.kept_rows(EARLIER, {"divider", "duty"})
    assert rows == [("ring", "ss_cold", "ring_low", "545.13 MHz", "at most 600", "met")]
    assert failures == []


def test_kept_rows_named_in_the_table():
    kept = crossings.kept_rows(EARLIER, {"ring"})
    text = crossings.table([("ring", "ss_cold", [("ring_low", "met", "415 MHz", "at most 600")], "")], kept, "run X")
    assert "The rows of divider, duty were not run this time and are kept from run X." in text
    assert "| divider | ss_cold_low_rc | swallow | 5 | at most 0 | missed |" in text
    assert "| ring | ss_cold | ring_low | 415 MHz | at most 600 | met |" in text
    assert "545.13" not in text


def test_garbled_earlier_results_fail():
    with pytest.raises(crossings.CrossingError):
        crossings.kept_rows("| ring | ss_cold | ring_low | 415 MHz |\n", set())
