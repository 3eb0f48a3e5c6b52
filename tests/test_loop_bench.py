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


def fake_runs(monkeypatch, logs):
    """run_ngspice stand-in that answers each run with the next log text."""
    calls = []

    def run(deck, name, folder):
        calls.append((name, "klu" in deck.split(".control")[0]))
        return logs[len(calls) - 1]

    monkeypatch.setattr(loop_bench, "run_ngspice", run)
    monkeypatch.setattr(loop_bench, "loop_deck", lambda *args: ".options method=trap"
                        + (" klu" if args[-1] else "") + "\n.control\n.endc\n")
    return calls


def test_first_solver_that_finds_the_operating_point(monkeypatch):
    calls = fake_runs(monkeypatch, ["Note: True gmin stepping completed\n"])
    assert loop_bench.loop_solver({}, Path("."), 3, 0.9) is True
    assert calls == [("operating_point_klu", True)]


def test_transient_fallback_moves_to_the_next_solver(monkeypatch):
    calls = fake_runs(monkeypatch, ["Note: Transient op started\n", "Note: True gmin stepping completed\n"])
    assert loop_bench.loop_solver({}, Path("."), 3, 0.9) is False
    assert calls == [("operating_point_klu", True), ("operating_point_sparse", False)]


def test_no_solver_finds_it(monkeypatch):
    fake_runs(monkeypatch, ["Note: Transient op started\n"] * 2)
    with pytest.raises(loop_bench.BenchError, match="no operating point"):
        loop_bench.loop_solver({}, Path("."), 3, 0.9)


def test_a_run_on_the_fallback_is_refused(monkeypatch):
    fake_runs(monkeypatch, ["Note: Transient op started\nNote: Transient op finished successfully\n"])
    with pytest.raises(loop_bench.BenchError, match="prerun found its operating point only by"):
        loop_bench.checked_loop_run({}, Path("."), 3, 0.9, None, 1e-9, "prerun.txt", True, "prerun")
