import numpy as np
import pytest

from measure import duty
from measure.duty import AnalysisError, analyse

VDD = 1.8
STEP = 2e-12
PERIOD = 1 / 475e6
HEADER = ("time",) + duty.COLUMNS


def clock(time, period, high, rise=100e-12, fall=100e-12, delay=0.3e-9, low=0.0, top=VDD):
    """A trapezoid clock whose linear edges cross the middle level at delay + k*period and delay + high + k*period."""
    phase = np.mod(time - delay, period)
    swing = top - low
    return np.select(
        [phase < rise / 2, phase < high - fall / 2, phase < high + fall / 2, phase < period - rise / 2],
        [low + swing * (0.5 + phase / rise), top, low + swing * (0.5 - (phase - high) / fall), low],
        low + swing * (0.5 + (phase - period) / rise),
    )


def columns(out=None, period=PERIOD, high=0.48 * PERIOD, cycles=20, ring_period=None, **edges):
    time = np.arange(0, cycles * period, STEP)
    ring_period = ring_period or period / 2
    return {
        "time": time,
        "v(out)": clock(time, period, high, **edges) if out is None else out(time),
        "v(ring)": clock(time, ring_period, ring_period / 2, 60e-12, 60e-12, delay=0.05e-9),
        "v(vdd)": np.full_like(time, VDD),
        "i(vdivide)": np.full_like(time, 100e-6),
        "i(vbuffer)": np.full_like(time, 400e-6),
    }


def write(path, table):
    lines = [" ".join(HEADER)]
    lines += [" ".join(f"{value:.12e}" for value in row) for row in zip(*(table[name] for name in HEADER))]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_known_duty_is_recovered():
    assert analyse(columns(high=0.48 * PERIOD))["duty_pct"] == pytest.approx(48.0, abs=0.01)


def test_swapped_edges_are_told_apart():
    assert analyse(columns(high=0.52 * PERIOD))["duty_pct"] == pytest.approx(52.0, abs=0.01)
    assert analyse(columns(high=0.48 * PERIOD))["duty_pct"] == pytest.approx(48.0, abs=0.01)


def test_period_counts_in_the_answer():
    single = analyse(columns(period=2e-9, high=1e-9))
    double = analyse(columns(period=4e-9, high=1e-9))
    assert single["duty_pct"] == pytest.approx(50.0, abs=0.01)
    assert double["duty_pct"] == pytest.approx(25.0, abs=0.01)
    assert double["period_ps"] == pytest.approx(4000, abs=0.1)


def test_edge_times_are_not_swapped():
    slow_fall = analyse(columns(rise=100e-12, fall=150e-12))
    slow_rise = analyse(columns(rise=150e-12, fall=100e-12))
    assert slow_fall["rise_ps"] == pytest.approx(80, abs=0.1)
    assert slow_fall["fall_ps"] == pytest.approx(120, abs=0.1)
    assert slow_rise["rise_ps"] == pytest.approx(120, abs=0.1)
    assert slow_rise["fall_ps"] == pytest.approx(80, abs=0.1)


def test_supply_power():
    figures = analyse(columns())
    assert figures["divide2_uw"] == pytest.approx(180, rel=1e-6)
    assert figures["clock_buffer_uw"] == pytest.approx(720, rel=1e-6)


def test_divide_by_four_fails():
    with pytest.raises(AnalysisError, match="lasts 4.000 ring periods, not 2"):
        analyse(columns(ring_period=PERIOD / 4))


def test_flat_output_fails():
    with pytest.raises(AnalysisError, match="does not switch"):
        analyse(columns(out=lambda time: np.zeros_like(time)))


def test_weak_swing_fails():
    with pytest.raises(AnalysisError, match="not within 10% of both rails"):
        analyse(columns(out=lambda time: clock(time, PERIOD, PERIOD / 2, low=0.0, top=1.5)))


def test_glitch_fails():
    def glitched(time):
        value = clock(time, PERIOD, PERIOD / 2)
        # a short extra pulse in the low half of the fifth cycle
        pulse = (time > 0.3e-9 + 4.7 * PERIOD) & (time < 0.3e-9 + 4.8 * PERIOD)
        return np.where(pulse, VDD, value)

    with pytest.raises(AnalysisError, match="ring periods, not 2"):
        analyse(columns(out=glitched))


def test_too_few_cycles_fail():
    with pytest.raises(AnalysisError, match="fewer than"):
        analyse(columns(cycles=3))


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    write(tmp_path / duty.WAVEFORM, columns(high=0.49 * PERIOD, cycles=8))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    duty.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["duty_pct"]) == pytest.approx(49.0, abs=0.01)
    assert set(printed) == {"duty_pct", "rise_ps", "fall_ps", "period_ps", "divide2_uw", "clock_buffer_uw"}


def test_missing_folder_or_file_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit, match="SIGNOFF_DIR is not set"):
        duty.main()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit, match="no such waveform file"):
        duty.main()


@pytest.mark.parametrize(
    "text",
    [
        "",
        " time v(out)\n 0 0\n 1e-9 1.8\n",
        " time v(out) v(ring) v(vdd) i(vdivide) i(vbuffer)\n 0 0 0 1.8 0 0\n 1e-9 x 0 1.8 0 0\n",
    ],
)
def test_garbled_file_fails(tmp_path, monkeypatch, text):
    (tmp_path / duty.WAVEFORM).write_text(text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit, match="measure.duty: "):
        duty.main()
