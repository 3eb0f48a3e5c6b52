from pathlib import Path

import numpy as np
import pytest

from measure import lock_window
from measure.lock_window import LockWindowError, analyse
from measure.wave import WaveformError

VDD = 1.8
PERIOD = 20e-9
START = 2e-9
EDGE = 50e-12
STEP = 20e-12
FLAG_DELAY = 2e-9
CASES = Path(__file__).parent / "cases"

OFFSETS_NS = [0, 0, 0.2, -0.2, 0.3, -0.3, 0.5, -0.5, 0.7, -0.7, 0.9, -0.9, 1.1, -1.1,
              1.5, -1.5, 2, -2, 3, -3]


def square(time, rises, falls):
    """High after each rise until the next fall, with linear edges EDGE long."""
    points = [(0.0, 0.0)]
    for rise in rises:
        points += [(rise, 0.0), (rise + EDGE, VDD)]
    for fall in falls:
        points += [(fall, VDD), (fall + EDGE, 0.0)]
    points.sort()
    marks, values = zip(*points)
    return np.interp(time, marks, values)


def levels(time, moments, bits):
    """A flag that takes bits[k] at moments[k] and holds it."""
    points, now = [(0.0, 0.0)], 0.0
    for moment, bit in zip(moments, bits):
        points += [(moment, now * VDD), (moment + EDGE, bit * VDD)]
        now = bit
    marks, values = zip(*points)
    return np.interp(time, marks, values)


def record(late_above_ns, early_above_ns, offsets_ns=OFFSETS_NS, dropped_lag_ns=None):
    """Ref and fb at 50 MHz, fb offset by offsets_ns; late set above a lag, early above a lead."""
    offsets = np.asarray(offsets_ns, float) * 1e-9
    count = len(offsets)
    time = np.arange(0, START + count * PERIOD - 1e-9, STEP)
    ref_rises = START + PERIOD * np.arange(count)
    fb_rises = ref_rises + offsets
    ref = square(time, ref_rises, ref_rises + PERIOD / 2)
    fb = square(time, fb_rises, fb_rises + PERIOD / 2)
    late_bits = [1.0 if offset > late_above_ns * 1e-9 else 0.0 for offset in offsets]
    early_bits = [1.0 if -offset > early_above_ns * 1e-9 else 0.0 for offset in offsets]
    if dropped_lag_ns is not None:
        late_bits = [0.0 if abs(offset - dropped_lag_ns * 1e-9) < 1e-12 else bit
                     for offset, bit in zip(offsets, late_bits)]
    late = levels(time, ref_rises + FLAG_DELAY, late_bits)
    early = levels(time, fb_rises + FLAG_DELAY, early_bits)
    return {"time": time, "v(ref)": ref, "v(fb)": fb, "v(late)": late, "v(early)": early}


def write(folder, wave, columns=("v(ref)", "v(fb)", "v(late)", "v(early)")):
    names = ["time", *columns]
    lines = [" " + " ".join(names)]
    table = np.column_stack([wave[name] for name in names])
    lines += [" " + " ".join(f"{value:.9e}" for value in row) for row in table]
    (Path(folder) / lock_window.RECORD).write_text("\n".join(lines) + "\n")


def test_known_thresholds(tmp_path):
    # late set from a lag of 0.9 ns, clear at 0.7; early set from a lead of 0.7, clear at 0.5
    write(tmp_path, record(0.8, 0.6))
    result = analyse(tmp_path)
    assert result["threshold_late_ps"] == pytest.approx(800, abs=2)
    assert result["threshold_early_ps"] == pytest.approx(600, abs=2)
    assert result["late_bracket_ps"] == pytest.approx((700, 900), abs=2)
    assert result["false_flags"] == 0
    assert result["cycles"] == len(OFFSETS_NS)


def test_thresholds_in_the_other_order(tmp_path):
    write(tmp_path, record(1.3, 1.8))
    result = analyse(tmp_path)
    assert result["threshold_late_ps"] == pytest.approx(1300, abs=2)
    assert result["threshold_early_ps"] == pytest.approx(1750, abs=2)


def test_flags_near_zero_are_counted(tmp_path):
    # late set from 0.2 ns: the cycles at 0.2 and 0.3 are false, the one at 0.5 is not
    write(tmp_path, record(0.1, 0.6))
    result = analyse(tmp_path)
    assert result["false_flags"] == 2
    assert result["threshold_late_ps"] == pytest.approx(100, abs=2)


def test_swapped_flags_fail(tmp_path):
    wave = record(0.8, 0.6)
    wave["v(late)"], wave["v(early)"] = wave["v(early)"], wave["v(late)"]
    write(tmp_path, wave)
    with pytest.raises(LockWindowError, match="swapped"):
        analyse(tmp_path)


def test_flag_never_set_fails(tmp_path):
    write(tmp_path, record(5, 0.6))
    with pytest.raises(LockWindowError, match="late never set"):
        analyse(tmp_path)


def test_flag_set_at_every_lag_fails(tmp_path):
    write(tmp_path, record(0.8, -0.001))
    with pytest.raises(LockWindowError, match="early set at every lead"):
        analyse(tmp_path)


def test_flag_clear_above_the_threshold_fails(tmp_path):
    write(tmp_path, record(0.8, 0.6, dropped_lag_ns=2))
    with pytest.raises(LockWindowError, match="late clear at a lag of 2000 ps"):
        analyse(tmp_path)


def test_flag_between_levels_fails(tmp_path):
    wave = record(0.8, 0.6)
    wave["v(late)"] = np.full_like(wave["time"], VDD / 2)
    write(tmp_path, wave)
    with pytest.raises(LockWindowError, match="between the logic levels"):
        analyse(tmp_path)


def test_missing_fb_edge_fails(tmp_path):
    wave = record(0.8, 0.6)
    wave["v(fb)"] = np.where(wave["time"] > 100e-9, 0.0, wave["v(fb)"])
    write(tmp_path, wave)
    with pytest.raises(LockWindowError, match="no fb edge"):
        analyse(tmp_path)


def test_missing_column_fails(tmp_path):
    write(tmp_path, record(0.8, 0.6), columns=("v(ref)", "v(fb)", "v(late)"))
    with pytest.raises(WaveformError, match="no column v\\(early\\)"):
        analyse(tmp_path)


def test_garbled_file_fails(tmp_path, capsys):
    (tmp_path / lock_window.RECORD).write_text((CASES / "lock_window_garbled.txt").read_text())
    with pytest.raises(WaveformError):
        analyse(tmp_path)
    assert lock_window.main([str(tmp_path)]) == 1
    assert "lock_window:" in capsys.readouterr().err


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveformError, match="no such waveform file"):
        analyse(tmp_path)


def test_run_folder_prints_the_figures(tmp_path, capsys):
    write(tmp_path, record(0.8, 0.6))
    assert lock_window.main([str(tmp_path)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines()
                   if " = " in line)
    assert float(figures["threshold_late_ps"]) == pytest.approx(800, abs=2)
    assert float(figures["threshold_early_ps"]) == pytest.approx(600, abs=2)
    assert figures["false_flags"] == "0"


def test_signoff_dir_is_used(tmp_path, monkeypatch, capsys):
    write(tmp_path, record(1.2, 0.6))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert lock_window.main([]) == 0
    assert "threshold_late_ps = 1300" in capsys.readouterr().out


def test_no_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert lock_window.main([]) == 2
