from pathlib import Path

import numpy as np
import pytest

from measure import vhold
from measure.vhold import HoldError, analyse
from measure.wave import WaveformError

VDD = 1.8
STEP = 0.2e-9
EDGE = 60e-12
HOLD_RISE = 22.5e-9
SEGMENT = 240e-9
CASES = Path(__file__).parent / "cases"

# bits (level0, level1) of each segment: middle, bottom, middle, top, middle
SEQUENCE = ((1, 0), (0, 0), (1, 0), (0, 1), (1, 0))
TARGET = {(0, 0): 0.45, (1, 0): 0.9, (0, 1): 1.35, (1, 1): 1.35}


def logic(time, moments, bits, initial):
    """A logic signal that starts at initial, takes bits[k] at moments[k] and holds it."""
    points, now = [(0.0, initial * VDD)], initial
    for moment, bit in zip(moments, bits):
        points += [(moment, now * VDD), (moment + EDGE, bit * VDD)]
        now = bit
    marks, values = zip(*points)
    return np.interp(time, marks, values)


def record(tau=20e-9, offsets=None, sequence=SEQUENCE, start=0.7, lock_a=40e-6, hold_a=90e-6):
    """vctrl approaching each segment's level exponentially, offset by offsets[k] volts."""
    offsets = offsets or [0.0] * len(sequence)
    changes = HOLD_RISE + SEGMENT * np.arange(len(sequence))
    stop = changes[-1] + SEGMENT
    time = np.arange(0.0, stop + STEP / 2, STEP)
    vctrl = np.full_like(time, start)
    now = start
    for index, (change, bits) in enumerate(zip(changes, sequence)):
        final = TARGET[bits] + offsets[index]
        after = time >= change
        vctrl[after] = final + (now - final) * np.exp(-(time[after] - change) / tau)
        now = final
    return {
        "time": time,
        "v(vdd)": np.full_like(time, VDD),
        "v(vctrl)": vctrl,
        "v(hold)": logic(time, [HOLD_RISE], [1], 0),
        "v(level0)": logic(time, changes, [bits[0] for bits in sequence], sequence[0][0]),
        "v(level1)": logic(time, changes, [bits[1] for bits in sequence], sequence[0][1]),
        "i(Vgen_meter)": np.where(time < HOLD_RISE, lock_a, hold_a),
    }


def write(folder, wave, columns=vhold.COLUMNS):
    names = ["time", *columns]
    lines = [" " + " ".join(names)]
    table = np.column_stack([wave[name] for name in names])
    lines += [" " + " ".join(f"{value:.9e}" for value in row) for row in table]
    (Path(folder) / vhold.RECORD).write_text("\n".join(lines) + "\n")


def test_known_settling(tmp_path):
    # steps of 0.45 V: 0.45 exp(-t/tau) = 5 mV at tau ln(90)
    write(tmp_path, record(tau=20e-9))
    result = analyse(tmp_path)
    assert result["settle_s"] == pytest.approx(20e-9 * np.log(90), abs=0.5e-9)
    assert result["changes"] == 5


def test_slower_settling(tmp_path):
    # the segment's last cycle still moves by 0.2 mV, which shifts the reading by about 1 ns
    write(tmp_path, record(tau=30e-9))
    assert analyse(tmp_path)["settle_s"] == pytest.approx(30e-9 * np.log(90), abs=1.5e-9)


def test_largest_step_is_the_slowest(tmp_path):
    # bottom straight to top, 0.9 V, settles at tau ln(180)
    write(tmp_path, record(tau=20e-9, sequence=((1, 0), (0, 0), (0, 1), (1, 0))))
    result = analyse(tmp_path)
    assert result["settle_s"] == pytest.approx(20e-9 * np.log(180), abs=0.5e-9)
    assert result["slowest_change"] == (pytest.approx(HOLD_RISE + 2 * SEGMENT, abs=0.2e-9), "top")


def test_level_errors_and_signs(tmp_path):
    write(tmp_path, record(offsets=[0.0, 0.003, 0.0, -0.007, 0.0]))
    errors = analyse(tmp_path)["errors"]
    assert errors["bottom"] == pytest.approx(0.003, abs=1e-5)
    assert errors["top"] == pytest.approx(-0.007, abs=1e-5)
    assert errors["middle"] == pytest.approx(0.0, abs=1e-5)


@pytest.mark.parametrize("first, second", [(0.002, -0.004), (-0.004, 0.002)])
def test_worst_middle_in_either_order(tmp_path, first, second):
    write(tmp_path, record(offsets=[first, 0.0, second, 0.0, 0.0]))
    assert analyse(tmp_path)["errors"]["middle"] == pytest.approx(-0.004, abs=1e-5)


def test_errors_follow_the_supply(tmp_path):
    # at 1.71 V the targets are 0.45, 0.855 and 1.26 V, so levels fixed for 1.8 V read 0, +45 and +90 mV
    wave = record()
    wave["v(vdd)"] = np.full_like(wave["time"], 1.71)
    write(tmp_path, wave)
    errors = analyse(tmp_path)["errors"]
    assert errors["middle"] == pytest.approx(0.045, abs=1e-5)
    assert errors["bottom"] == pytest.approx(0.0, abs=1e-5)
    assert errors["top"] == pytest.approx(0.09, abs=1e-5)


def test_power_in_lock_and_hold(tmp_path):
    write(tmp_path, record(lock_a=40e-6, hold_a=90e-6))
    result = analyse(tmp_path)
    assert result["lock_power_w"] == pytest.approx(72e-6, rel=1e-3)
    assert result["hold_power_w"] == pytest.approx(162e-6, rel=1e-2)


def test_unsettled_level_fails(tmp_path):
    write(tmp_path, record(tau=120e-9))
    with pytest.raises(HoldError, match="still more than 5 mV"):
        analyse(tmp_path)


def test_missing_level_fails(tmp_path):
    write(tmp_path, record(sequence=((1, 0), (0, 0), (1, 0))))
    with pytest.raises(HoldError, match="never selects top"):
        analyse(tmp_path)


def test_hold_never_rising_fails(tmp_path):
    wave = record()
    wave["v(hold)"] = np.zeros_like(wave["time"])
    write(tmp_path, wave)
    with pytest.raises(HoldError, match="hold rises 0 times"):
        analyse(tmp_path)


def test_hold_falling_fails(tmp_path):
    wave = record()
    wave["v(hold)"] = logic(wave["time"], [HOLD_RISE, 600e-9], [1, 0], 0)
    write(tmp_path, wave)
    with pytest.raises(HoldError, match="hold falls"):
        analyse(tmp_path)


def test_missing_column_fails(tmp_path):
    write(tmp_path, record(), columns=vhold.COLUMNS[:-1])
    with pytest.raises(WaveformError, match="no column i\\(Vgen_meter\\)"):
        analyse(tmp_path)


def test_garbled_file_fails(tmp_path, capsys):
    (tmp_path / vhold.RECORD).write_text((CASES / "vhold_garbled.txt").read_text())
    with pytest.raises(WaveformError):
        analyse(tmp_path)
    assert vhold.main([str(tmp_path)]) == 1
    assert "vhold:" in capsys.readouterr().err


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveformError, match="no such waveform file"):
        analyse(tmp_path)


def test_run_folder_prints_the_figures(tmp_path, capsys):
    write(tmp_path, record(offsets=[0.0, -0.002, 0.0, 0.001, 0.0]))
    assert vhold.main([str(tmp_path)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(figures["bottom_error_mv"]) == pytest.approx(-2.0, abs=0.02)
    assert float(figures["top_error_mv"]) == pytest.approx(1.0, abs=0.02)
    assert float(figures["settle_cycles"]) == pytest.approx(20e-9 * np.log(90) * 50e6, abs=0.03)


def test_no_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert vhold.main([]) == 2
