import numpy as np
import pytest

from measure import prescaler
from measure.prescaler import AnalysisError, analyse

VDD = 1.8
STEP = 2e-12


def sweep(plan, cycles=40, latency=100e-12, supply=None, vddp=None, stretch=None):
    """Waveforms of a prescaler sweep.

    plan is a list of (frequency in MHz, modulus with mc low, modulus with mc high);
    each frequency runs `cycles` input cycles with mc low, then as many with mc high.
    supply and vddp map a frequency in MHz to a constant value during its cycles;
    stretch maps (MHz, mc level) to a factor on the first cycle of that run,
    taken back from the second, as when one edge moves late.
    """
    rises, periods, mc_levels, moduli, labels = [], [], [], [], []
    now = 0.0
    for mhz, low, high in plan:
        period = 1 / (mhz * 1e6)
        for level, modulus in ((0, low), (1, high)):
            for cycle in range(cycles):
                if cycle < 2 and (mhz, level) in (stretch or {}):
                    factor = stretch[(mhz, level)]
                    period = (factor if cycle == 0 else 2 - factor) / (mhz * 1e6)
                else:
                    period = 1 / (mhz * 1e6)
                rises.append(now)
                periods.append(period)
                mc_levels.append(level)
                moduli.append(modulus)
                labels.append(mhz)
                now += period
    rises = np.array(rises)
    periods = np.array(periods)
    time = np.arange(0, now, STEP)

    index = np.searchsorted(rises, time, side="right") - 1
    phase = (time - rises[index]) / periods[index]
    clk = np.where(phase < 0.5, VDD, 0.0)
    mc = np.array(mc_levels, dtype=float)[index] * VDD

    # a counter reloaded with the modulus in force when it runs out
    out_rises = []
    remaining = 1
    for edge, modulus in enumerate(moduli):
        remaining -= 1
        if remaining == 0:
            if modulus:
                out_rises.append(edge)
                remaining = modulus
            else:
                remaining = 1
    out = np.zeros_like(time)
    for edge in out_rises:
        start = rises[edge] + latency
        stop = rises[min(edge + 2, len(rises) - 1)] + latency
        out[(time >= start) & (time < stop)] = VDD

    label = np.array(labels)[index]
    current = np.full_like(time, -1e-3)
    rail = np.full_like(time, 1.0)
    for mhz, value in (supply or {}).items():
        current[label == mhz] = -value
    for mhz, value in (vddp or {}).items():
        rail[label == mhz] = value
    return {"time": time, "v(clk)": clk, "v(out)": out, "v(mc)": mc, "v(vddp)": rail, "i(vdd)": current}


GOOD = [(600, 4, 5), (800, 4, 5), (950, 4, 5), (1100, 4, 5), (1300, 4, 5)]


def replace(plan, mhz, low=None, high=None):
    return [(f, low if f == mhz and low is not None else a, high if f == mhz and high is not None else b) for f, a, b in plan]


def test_fmax_is_the_last_correct_point_before_the_first_failure():
    plan = replace(GOOD, 1100, low=5)
    assert analyse(sweep(plan))["fmax_mhz"] == 950


def test_a_correct_point_after_a_failure_does_not_count():
    plan = replace(replace(GOOD, 800, high=6), 1100, high=6)
    assert analyse(sweep(plan))["fmax_mhz"] == 600


@pytest.mark.parametrize("first, second", [("low", "high"), ("high", "low")])
def test_a_failure_in_either_modulus_is_caught(first, second):
    plan = replace(GOOD, 950, **{first: 6})
    plan = replace(plan, 1300, **{second: 3})
    assert analyse(sweep(plan))["fmax_mhz"] == 800


def test_only_rising_edges_of_out_count():
    columns = sweep(GOOD)
    time, out = columns["time"], columns["v(out)"].copy()
    # stretch one high phase at 1100 MHz by one input period
    fall = np.nonzero((out[:-1] > 0) & (out[1:] == 0))[0]
    target = fall[np.searchsorted(time[fall], time[-1] * 0.75)]
    out[target : target + int(1 / 1.1e9 / STEP)] = VDD
    columns["v(out)"] = out
    assert analyse(columns)["fmax_mhz"] == 1300


def test_a_clean_sweep_reports_its_top(capsys):
    assert analyse(sweep(GOOD))["fmax_mhz"] == 1300
    assert "lower bound" in capsys.readouterr().err


def test_swapped_moduli_fail():
    plan = [(f, 5, 4) for f, _, _ in GOOD]
    with pytest.raises(AnalysisError, match="lowest frequency"):
        analyse(sweep(plan))


def test_a_silent_output_fails_its_point():
    plan = replace(GOOD, 1300, low=0, high=0)
    assert analyse(sweep(plan))["fmax_mhz"] == 1100


def test_supply_and_rail_are_read_at_950_mhz_only():
    figures = analyse(sweep(GOOD, supply={950: 62e-6, 800: 124e-6}, vddp={950: 1.3, 1100: 2.6}))
    assert figures["supply_ua"] == pytest.approx(62.0, rel=1e-3)
    assert figures["vddp_v"] == pytest.approx(1.3, rel=1e-4)


def test_a_sweep_without_950_mhz_fails():
    plan = [step for step in GOOD if step[0] != 950]
    with pytest.raises(AnalysisError, match="950"):
        analyse(sweep(plan))


def test_a_missing_column_fails():
    columns = sweep(GOOD)
    del columns["v(mc)"]
    with pytest.raises(AnalysisError, match="v\\(mc\\)"):
        analyse(columns)


def test_missing_and_garbled_files_fail(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert prescaler.main() == 1
    assert "no such waveform file" in capsys.readouterr().err

    (tmp_path / "prescaler.txt").write_text(" time v(clk) v(out)\n 0 0 0\n 1e-9 x 0\n")
    assert prescaler.main() == 1
    assert "not a number" in capsys.readouterr().err


def test_the_file_is_read_and_printed(tmp_path, monkeypatch, capsys):
    columns = sweep(GOOD, supply={950: 62e-6}, vddp={950: 1.3})
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    text = " " + " ".join(names) + "\n" + "\n".join(" ".join(f"{x:.9e}" for x in row) for row in rows[::3])
    (tmp_path / "prescaler.txt").write_text(text + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert prescaler.main() == 0
    printed = capsys.readouterr().out
    assert "fmax_mhz = 1300" in printed
    assert "supply_ua = 62.0" in printed
    assert "vddp_v = 1.3000" in printed


def test_a_one_cycle_run_at_a_step_of_mc_is_not_a_frequency():
    # the clock edge that moves late as mc steps splits off one cycle 1.5% long
    plan = GOOD + [(1500, 4, 5)]
    figures = analyse(sweep(plan, stretch={(1100, 1): 1.015}))
    assert figures["fmax_mhz"] == 1500


def test_a_sweep_that_really_goes_down_still_fails():
    plan = [(600, 4, 5), (950, 4, 5), (800, 4, 5), (1100, 4, 5)]
    with pytest.raises(AnalysisError, match="goes down from 950 MHz to 800 MHz"):
        analyse(sweep(plan))

