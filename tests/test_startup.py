import math
from pathlib import Path

import numpy as np
import pytest

from measure import startup
from measure.startup import AnalysisError, analyse, release_time, settling_time, window_mean
from measure.wave import WaveformError, read_wrdata

CASES = Path(__file__).parent / "cases"
VDD = 1.8
RAMP = 1e-6
RELEASE = 1.1e-6
STOP = 2.3e-6
STEP = 0.5e-9


def record(ring_tau=50e-9, vddp_tau=30e-9, pump_tau=80e-9, vctrl_tau=40e-9, pd_released=True, ring_final=20e-6):
    """A start-up record: supply ramp, pd released, each output an exponential from the release."""
    time = np.arange(0, STOP, STEP)
    vdd = np.clip(time / RAMP, 0, 1) * VDD
    pd = np.where(time < RELEASE, vdd, 0.0) if pd_released else np.zeros_like(time)
    start = RELEASE if pd_released else RAMP
    after = np.clip(time - start, 0, None)
    return {
        "time": time,
        "v(vdd)": vdd,
        "v(pd)": pd,
        "v(vddp)": 1.35 - 0.25 * np.exp(-after / vddp_tau),
        "ring_a": ring_final * (1 - np.exp(-after / ring_tau)),
        "pump_a": 10e-6 * (1 - np.exp(-after / pump_tau)),
        "v(vctrl)": 0.9 - 0.6 * np.exp(-after / vctrl_tau),
    }


def window_lag(tau):
    """Later settling of an exponential read through the centred window: its mean is sinh(x)/x high."""
    x = startup.AVERAGE / (2 * tau)
    return tau * math.log(math.sinh(x) / x)


def test_known_settling_times():
    figures = analyse(record())
    # pd crosses half the supply half a step before the outputs start
    assert figures["release"] == pytest.approx(RELEASE - STEP / 2, abs=1e-12)
    assert figures["ring"] == pytest.approx(50e-9 * math.log(50) + window_lag(50e-9) + STEP / 2, rel=0.002)
    assert figures["vddp"] == pytest.approx(
        30e-9 * math.log(0.25 / 1.35 / 0.02) + window_lag(30e-9) + STEP / 2, rel=0.002
    )
    assert figures["pump"] == pytest.approx(80e-9 * math.log(50) + window_lag(80e-9) + STEP / 2, rel=0.002)
    assert figures["ring_final"] == pytest.approx(20e-6, rel=1e-6)
    assert figures["vddp_final"] == pytest.approx(1.35, rel=1e-6)
    assert figures["vctrl"] == pytest.approx(
        40e-9 * math.log(0.6 / 0.9 / 0.02) + window_lag(40e-9) + STEP / 2, rel=0.002
    )


def test_later_and_latest_in_both_orders():
    ring_late = analyse(record(ring_tau=100e-9, vddp_tau=30e-9, pump_tau=60e-9))
    assert ring_late["ring_vddp"] == ring_late["ring"]
    assert ring_late["latest"] == ring_late["ring"]
    vddp_late = analyse(record(ring_tau=30e-9, vddp_tau=100e-9, pump_tau=20e-9))
    assert vddp_late["ring_vddp"] == vddp_late["vddp"]
    assert vddp_late["latest"] == vddp_late["vddp"]
    pump_late = analyse(record(ring_tau=30e-9, vddp_tau=20e-9, pump_tau=100e-9))
    assert pump_late["ring_vddp"] == pump_late["ring"]
    assert pump_late["latest"] == pump_late["pump"]
    vctrl_late = analyse(record(ring_tau=30e-9, vddp_tau=20e-9, pump_tau=40e-9, vctrl_tau=100e-9))
    assert vctrl_late["latest"] == vctrl_late["vctrl"]


def test_pd_low_from_the_start_counts_from_the_supply():
    time = np.arange(0, STOP, STEP)
    vdd = np.clip(time / RAMP, 0, 1) * VDD
    # the supply enters the 2% band at 0.98 of the ramp, on the step after
    assert release_time(time, vdd, np.zeros_like(time)) == pytest.approx(0.98 * RAMP, abs=STEP)
    figures = analyse(record(pd_released=False))
    assert figures["release"] == pytest.approx(0.98 * RAMP, abs=STEP)


def test_a_current_that_never_starts_fails():
    with pytest.raises(AnalysisError, match="ring: .*never started"):
        analyse(record(ring_final=0.0))


def test_a_core_left_at_zero_current_fails():
    # a few nA of leakage through a core that never started
    with pytest.raises(AnalysisError, match="ring: .*never started"):
        analyse(record(ring_final=2e-9))


def test_a_reversed_meter_fails():
    with pytest.raises(AnalysisError, match="ring: .*not above"):
        analyse(record(ring_final=-20e-6))


def test_a_value_still_moving_fails():
    with pytest.raises(AnalysisError, match="pump: .*still moving"):
        analyse(record(pump_tau=400e-9))


def test_ring_ripple_and_a_sampled_peak_are_averaged_out():
    clean = analyse(record())
    columns = record()
    time = columns["time"]
    # 2% ripple at 500 MHz, and one sample 0.6% high late in the record
    columns["ring_a"] = columns["ring_a"] * (1 + 0.02 * np.sin(2 * np.pi * 500e6 * time))
    columns["ring_a"][np.searchsorted(time, 2.25e-6)] *= 1.006
    rippled = analyse(columns)
    assert rippled["ring"] == pytest.approx(clean["ring"], abs=2e-9)
    assert rippled["ring_final"] == pytest.approx(20e-6, rel=1e-3)


def test_window_mean_known_answers():
    time = np.concatenate((np.arange(0, 50e-9, 0.1e-9), np.arange(50e-9, 100e-9, 0.37e-9)))
    # a ramp is its own centred mean away from the ends
    ramp = window_mean(time, time * 1e6)
    inside = (time > 10e-9) & (time < 90e-9)
    assert np.allclose(ramp[inside], time[inside] * 1e6, rtol=1e-9)
    # whole periods of a sine average to zero; a step reads half at its edge
    sine = window_mean(time, np.sin(2 * np.pi * 200e6 * time))
    assert np.max(np.abs(sine[inside])) < 0.02
    step = window_mean(time, np.where(time >= 40e-9, 1.0, 0.0))
    assert step[np.argmin(np.abs(time - 40e-9))] == pytest.approx(0.5, abs=0.02)
    assert step[np.argmin(np.abs(time - 46e-9))] == pytest.approx(1.0)
    assert step[np.argmin(np.abs(time - 34e-9))] == pytest.approx(0.0)


def test_window_mean_of_a_record_whose_time_goes_back_fails():
    with pytest.raises(AnalysisError, match="does not increase"):
        window_mean(np.array([0.0, 1e-9, 0.5e-9, 2e-9]), np.ones(4))


def test_a_value_settled_before_the_release_fails():
    time = np.arange(0, STOP, STEP)
    with pytest.raises(AnalysisError, match="already settled"):
        settling_time(time, np.full_like(time, 1.3), RELEASE)


def test_pd_never_released_fails():
    columns = record()
    columns["v(pd)"] = columns["v(vdd)"]
    with pytest.raises(AnalysisError, match="pd is never released"):
        analyse(columns)


def test_a_supply_that_never_rises_fails():
    columns = record()
    columns["v(vdd)"] = np.full_like(columns["time"], VDD)
    with pytest.raises(AnalysisError, match="not ramped"):
        analyse(columns)
    columns["v(vdd)"] = np.zeros_like(columns["time"])
    with pytest.raises(AnalysisError, match="supply ends"):
        analyse(columns)


def test_a_held_vctrl_that_never_rises_fails():
    columns = record()
    columns["v(vctrl)"] = np.full_like(columns["time"], 0.05)
    with pytest.raises(AnalysisError, match="vctrl: .*never started"):
        analyse(columns)


def test_stuck_outputs_counted():
    assert startup.stuck_outputs(record()) == []
    assert startup.stuck_outputs(record(ring_final=2e-9)) == ["ring"]
    columns = record(ring_final=0.0)
    columns["v(vddp)"] = np.zeros_like(columns["time"])
    assert startup.stuck_outputs(columns) == ["ring", "vddp"]


def test_main_counts_a_start_up_that_never_happens(tmp_path, monkeypatch, capsys):
    columns = record(ring_final=2e-9)
    names = ["time", "v(vdd)", "v(pd)", "v(vddp)", "v(vctrl)", "ring_a", "pump_a"]
    data = np.column_stack([columns[name] for name in names])
    np.savetxt(tmp_path / startup.WAVEFORM, data, header=" ".join(names), comments="")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert startup.main() == 0
    printed = capsys.readouterr().out
    assert "stuck_outputs = 1" in printed
    assert "settle_ns" not in printed


def test_a_missing_column_fails():
    columns = record()
    del columns["v(vddp)"]
    with pytest.raises(AnalysisError, match="no column v\\(vddp\\)"):
        analyse(columns)


def test_a_garbled_record_fails():
    with pytest.raises(WaveformError):
        read_wrdata(CASES / "startup_garbled.txt")


def test_main_prints_the_figures(tmp_path, monkeypatch, capsys):
    columns = record()
    names = ["time", "v(vdd)", "v(pd)", "v(vddp)", "v(vctrl)", "ring_a", "pump_a"]
    data = np.column_stack([columns[name] for name in names])
    np.savetxt(tmp_path / startup.WAVEFORM, data, header=" ".join(names), comments="")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert startup.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["settle_ns"]) == pytest.approx(80 * math.log(50) + 0.25, abs=0.1)
    assert float(printed["ring_settle_ns"]) == pytest.approx(50 * math.log(50) + 0.25, abs=0.1)


def test_main_without_a_record_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert startup.main() == 1
    monkeypatch.delenv("SIGNOFF_DIR")
    assert startup.main() == 1
