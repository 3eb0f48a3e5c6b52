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
