from pathlib import Path

import numpy as np
import pytest

from measure import power_down
from measure.power_down import PowerDownError, analyse
from measure.wave import WaveformError

VDD = 1.8
STEP = 0.1e-9
STOP = 300e-9
PERIOD = 20e-9
CASES = Path(__file__).parent / "cases"


def record(band4=2e-6, band7=3e-6, spike=50e-6, tau=None, vctrl=VDD - 0.45, ring_swing=0.0):
    """Steady currents with a 1 ns spike at each reference rise, and an optional decay of time constant tau."""
    time = np.arange(0.0, STOP + STEP / 2, STEP)
    phase = np.mod(time - 2e-9, PERIOD)
    spikes = np.where((phase >= 0) & (phase < 1e-9) & (time >= 2e-9), spike, 0.0)
    decay = np.exp(-time / tau) * 20e-6 if tau else 0.0
    return {
        "time": time,
        "v(vdd4)": np.full_like(time, VDD),
        "v(ref)": np.where(phase < PERIOD / 2, VDD, 0.0),
        "band4_a": band4 + spikes + decay,
        "band7_a": band7 + spikes + decay,
        "v(xpll4.vctrl)": np.full_like(time, vctrl),
        "v(xpll7.vctrl)": np.full_like(time, vctrl),
        "v(xpll4.ring)": VDD - ring_swing * (np.sin(2 * np.pi * time / 1e-9) > 0),
        "v(xpll7.ring)": np.full_like(time, VDD),
    }


def write(folder, wave, columns=power_down.COLUMNS):
    names = ["time", *columns]
    lines = [" " + " ".join(names)]
    table = np.column_stack([wave[name] for name in names])
    lines += [" " + " ".join(f"{value:.9e}" for value in row) for row in table]
    (Path(folder) / power_down.RECORD).write_text("\n".join(lines) + "\n")


def figures(capsys):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)}


def test_known_mean_with_reference_spikes(tmp_path):
    # a 50 uA spike of 1 ns each 20 ns adds 2.5 uA to the mean
    write(tmp_path, record(band4=2e-6, band7=3e-6))
    result = analyse(tmp_path)
    assert result["bands"][4]["current_a"] == pytest.approx(4.5e-6, rel=0.01)
    assert result["bands"][7]["current_a"] == pytest.approx(5.5e-6, rel=0.01)


@pytest.mark.parametrize("band4, band7, worst", [(2e-6, 7e-6, 7), (7e-6, 2e-6, 4)])
def test_worst_band_in_either_order(tmp_path, capsys, band4, band7, worst):
    write(tmp_path, record(band4=band4, band7=band7, spike=0.0))
    assert analyse(tmp_path)["worst_band"] == worst
    assert power_down.main([str(tmp_path)]) == 0
    assert figures(capsys)["supply_ua"] == pytest.approx(7.0, abs=0.01)


def test_ring_swing_is_reported(tmp_path, capsys):
    write(tmp_path, record(ring_swing=1.2))
    assert power_down.main([str(tmp_path)]) == 0
    assert figures(capsys)["ring_swing_mv"] == pytest.approx(1200, abs=1)


def trap_ringing(wave, amplitude=13e-6):
    """The supply current as trap gives it, each sample off the mean by turns, so
    that the trapezoid between time points still holds the charge."""
    sign = np.where(np.arange(len(wave["time"])) % 2, -1.0, 1.0)
    for name in ("band4_a", "band7_a"):
        wave[name] = wave[name] + amplitude * sign
    return wave


def uneven_record(**kwargs):
    """A record on 1 ns steps, one of them short, so that the windows' nominal
    bounds fall inside steps at different phases, and a last short step."""
    wave = record(**kwargs)
    time = np.concatenate((np.arange(0.0, 150.3e-9, 1e-9), np.arange(150.3e-9, STOP - 0.5e-9, 1e-9), [STOP]))
    return {name: (time if name == "time" else np.interp(time, wave["time"], values))
            for name, values in wave.items()}


def test_trap_ringing_does_not_move_the_mean(tmp_path):
    # 13 uA of step-to-step ringing on 20 nA, the case met with the IP off
    write(tmp_path, trap_ringing(uneven_record(band4=20e-9, band7=20e-9, spike=0.0)))
    result = analyse(tmp_path)
    assert result["bands"][4]["current_a"] == pytest.approx(20e-9, abs=0.2e-9)


def test_early_decay_is_settled(tmp_path):
    # 20 uA decaying with 20 ns is gone long before the last two windows
    write(tmp_path, record(tau=20e-9, spike=0.0))
    assert analyse(tmp_path)["bands"][4]["current_a"] == pytest.approx(2e-6, rel=0.01)


def test_current_still_falling_fails(tmp_path):
    write(tmp_path, record(tau=300e-9, spike=0.0))
    with pytest.raises(PowerDownError, match="band 4: the current moves"):
        analyse(tmp_path)


def test_vctrl_off_the_top_fails(tmp_path):
    # vctrl left near the bottom, as when the initial condition is lost
    write(tmp_path, record(vctrl=0.35))
    with pytest.raises(PowerDownError, match="strays 1000 mV"):
        analyse(tmp_path)


def test_short_record_fails(tmp_path):
    wave = record()
    short = wave["time"] <= 250e-9
    write(tmp_path, {name: values[short] for name, values in wave.items()})
    with pytest.raises(PowerDownError, match="shorter than three windows"):
        analyse(tmp_path)


def test_missing_column_fails(tmp_path):
    write(tmp_path, record(), columns=power_down.COLUMNS[:-1])
    with pytest.raises(WaveformError, match="no column v\\(xpll7.ring\\)"):
        analyse(tmp_path)


def test_garbled_file_fails(tmp_path, capsys):
    (tmp_path / power_down.RECORD).write_text((CASES / "power_down_garbled.txt").read_text())
    with pytest.raises(WaveformError):
        analyse(tmp_path)
    assert power_down.main([str(tmp_path)]) == 1
    assert "power_down:" in capsys.readouterr().err


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveformError, match="no such waveform file"):
        analyse(tmp_path)
    assert power_down.main([str(tmp_path)]) == 1


def test_no_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert power_down.main([]) == 2
