import importlib.util
from pathlib import Path

import numpy as np
import pytest

from measure.wave import WaveformError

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


def pulses(time, edges, vdd=1.8, width=5e-9, ramp=40e-12):
    value = np.zeros_like(time)
    for edge in edges:
        rise = np.clip((time - edge) / ramp + 0.5, 0, 1)
        fall = np.clip((edge + width - time) / ramp + 0.5, 0, 1)
        value = np.maximum(value, vdd * np.minimum(rise, fall))
    return value


def write_loop_record(path, ring_hz, step, vctrl=0.9, c1=0.902):
    # fb every 19 ring cycles; the first reference edge after 100 ns leads fb by the step
    fb = 30e-9 + np.arange(8) * 19 / ring_hz
    ref = fb[3:] - step
    time = np.arange(0, fb[-1] + 10e-9, 10e-12)
    lines = ["time v(ref) v(xpll.fb) v(xpll.vctrl) v(xpll.xfilter.zero)"]
    for t, r, f in zip(time, pulses(time, np.concatenate([fb[:3], ref])), pulses(time, fb)):
        lines.append(f"{t:.12e} {r:.6e} {f:.6e} {vctrl:.6e} {c1:.6e}")
    path.write_text("\n".join(lines) + "\n")
    return fb[3] - step


def model_start(monkeypatch, tmp_path, ring_hz, step, **levels):
    after = write_loop_record(tmp_path / "loop.txt", ring_hz, step, **levels) - 1e-9
    table = {"vctrl_v": [0.45, 0.9, 1.35], "bands": {4: [800e6, 950e6, 1100e6]}}
    calls = []
    monkeypatch.setattr(loop_bench, "run_model", lambda *args: calls.append(args) or "record")
    assert loop_bench.model_of_transistor_run(tmp_path, "params", table, 4, tmp_path / "loop.txt",
                                              after, 1.8, 10) == "record"
    folder, params, band, vctrl, stop, first, name, fb_first, c1 = calls[0]
    return band, vctrl, c1, first


def test_model_starts_at_the_transistor_ring_frequency(monkeypatch, tmp_path):
    # 953 MHz lies 3 MHz above the table's 950 MHz at 0.9 V, 333 MHz/V: the
    # transistor ring runs 9 mV higher on the table than its own vctrl
    band, vctrl, c1, first = model_start(monkeypatch, tmp_path, 953e6, 300e-12)
    assert band == 4
    assert vctrl == pytest.approx(0.909, abs=1e-4)
    assert c1 - vctrl == pytest.approx(2e-3, abs=1e-6)
    assert first == pytest.approx(300e-12, abs=1e-12)


def test_table_offset_follows_the_transistor_vctrl(monkeypatch, tmp_path):
    # the same ring frequency at a vctrl 10 mV lower, and C1 below C2
    _, vctrl, c1, _ = model_start(monkeypatch, tmp_path, 953e6, 300e-12, vctrl=0.89, c1=0.887)
    assert vctrl == pytest.approx(0.909, abs=1e-4)
    assert c1 - vctrl == pytest.approx(-3e-3, abs=1e-6)


def test_model_takes_a_leading_step_with_its_sign(monkeypatch, tmp_path):
    _, vctrl, _, first = model_start(monkeypatch, tmp_path, 947e6, -300e-12)
    assert vctrl == pytest.approx(0.891, abs=1e-4)
    assert first == pytest.approx(-300e-12, abs=1e-12)


def test_a_ring_off_the_table_fails(monkeypatch, tmp_path):
    with pytest.raises(loop_bench.BenchError, match="does not reach"):
        model_start(monkeypatch, tmp_path, 1200e6, 300e-12)


def test_a_missing_record_or_column_fails(monkeypatch, tmp_path):
    with pytest.raises(WaveformError, match="no such"):
        loop_bench.model_of_transistor_run(tmp_path, "params", {}, 4, tmp_path / "none.txt", 0.0, 1.8, 10)
    record = tmp_path / "loop.txt"
    write_loop_record(record, 950e6, 300e-12)
    lines = record.read_text().splitlines()
    record.write_text("\n".join(" ".join(line.split()[:4]) for line in lines) + "\n")
    with pytest.raises(WaveformError):
        loop_bench.model_of_transistor_run(tmp_path, "params", {}, 4, record, 0.0, 1.8, 10)
