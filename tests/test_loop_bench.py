import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("loop_bench", Path(__file__).parents[1] / "benches" / "loop.py")
loop_bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(loop_bench)


def bands(bottom, ratio):
    """Mid-window frequency of each band, and a probe that counts its calls."""
    calls = []

    def probe(band):
        calls.append(band)
        return bottom * ratio ** band

    return probe, calls


def test_walks_up_to_the_nearest_band():
    # 600 MHz x 1.12^b: 843, 944, 1058 MHz for bands 3, 4, 5
    probe, calls = bands(600e6, 1.12)
    band, probes = loop_bench.choose_band(probe)
    assert band == 4
    assert calls == [3, 4, 5]
    assert probes[4] == pytest.approx(600e6 * 1.12 ** 4)


def test_walks_down_to_the_nearest_band():
    # 700 MHz x 1.15^b: band 2 at 926 MHz is nearest 950 MHz
    probe, calls = bands(700e6, 1.15)
    band, _ = loop_bench.choose_band(probe)
    assert band == 2
    assert calls == [3, 2]


def test_stops_at_the_last_band():
    probe, calls = bands(400e6, 1.1)
    band, _ = loop_bench.choose_band(probe)
    assert band == 7
    assert calls == [3, 4, 5, 6, 7]


def test_a_ring_that_does_not_run_fails():
    with pytest.raises(loop_bench.BenchError, match="band 3 reads 0 Hz"):
        loop_bench.choose_band(lambda band: 0.0)
