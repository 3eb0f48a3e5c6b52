import math

import numpy as np
import pytest

from measure import spur
from measure.spur import SpurError, ripple_amplitude, spur_dbc
from measure.wave import WaveformError

FREF = 50e6
KVCO = 500e6


def record(amplitude, cycles=10, frequency=FREF, level=0.9, step=10e-12, drift=0.0):
    time = np.arange(0, cycles / FREF + step / 2, step)
    value = level + amplitude * np.sin(2 * math.pi * frequency * time + 0.3) + drift * time / time[-1]
    return time, value


def write_run(folder, time, value, gain_text=f"kvco_hz_per_v {KVCO:.6e}\n"):
    lines = [" time v(vctrl)"] + [f" {t:.10e} {v:.10e}" for t, v in zip(time, value)]
    (folder / spur.RIPPLE_FILE).write_text("\n".join(lines) + "\n")
    if gain_text is not None:
        (folder / spur.GAIN_FILE).write_text(gain_text)


def test_known_sine_gives_known_spur():
    time, value = record(1e-3)
    amplitude = ripple_amplitude(time, value)
    assert amplitude == pytest.approx(1e-3, rel=1e-3)
    # 500 MHz/V x 1 mV over 2 x 50 MHz is -46.02 dBc at the ring, 6.02 dB less after divide2
    assert spur_dbc(KVCO, amplitude) == pytest.approx(-52.04, abs=0.1)


def test_twice_the_ripple_is_6_db_more():
    single = spur_dbc(KVCO, ripple_amplitude(*record(1e-3)))
    double = spur_dbc(KVCO, ripple_amplitude(*record(2e-3)))
    assert double - single == pytest.approx(6.02, abs=0.05)


def test_twice_the_gain_is_6_db_more():
    amplitude = ripple_amplitude(*record(1e-3))
    assert spur_dbc(2 * KVCO, amplitude) - spur_dbc(KVCO, amplitude) == pytest.approx(6.02, abs=0.05)


def test_100_mhz_ripple_is_not_counted():
    time, value = record(5e-3, frequency=2 * FREF)
    assert ripple_amplitude(time, value) < 1e-6


def test_drift_is_not_counted():
    plain = ripple_amplitude(*record(1e-3))
    drifting = ripple_amplitude(*record(1e-3, drift=-5e-3))
    assert drifting == pytest.approx(plain, rel=1e-3)


def test_fractional_record_fails():
    time, value = record(1e-3, cycles=9.5)
    with pytest.raises(SpurError, match="whole number"):
        ripple_amplitude(time, value)


def test_zero_gain_or_ripple_fails():
    with pytest.raises(SpurError):
        spur_dbc(0.0, 1e-3)
    with pytest.raises(SpurError):
        spur_dbc(KVCO, 0.0)


def test_run_folder_gives_the_figure(tmp_path, capsys):
    write_run(tmp_path, *record(1e-3))
    assert spur.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    figure = [line for line in out.splitlines() if line.startswith("spur_dbc = ")]
    assert len(figure) == 1
    assert float(figure[0].split("=")[1]) == pytest.approx(-52.04, abs=0.1)


def test_signoff_dir_is_used(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, *record(2e-3))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert spur.main([]) == 0
    assert "spur_dbc = -46.0" in capsys.readouterr().out


def test_missing_gain_file_fails(tmp_path, capsys):
    write_run(tmp_path, *record(1e-3), gain_text=None)
    assert spur.main([str(tmp_path)]) != 0
    assert "no such file" in capsys.readouterr().err


def test_missing_ripple_file_fails(tmp_path, capsys):
    (tmp_path / spur.GAIN_FILE).write_text(f"kvco_hz_per_v {KVCO}\n")
    assert spur.main([str(tmp_path)]) != 0
    assert "no such" in capsys.readouterr().err


@pytest.mark.parametrize("text", ["", "kvco_hz_per_v\n", "kvco_hz_per_v abc\n", "kvco_hz_per_v -3e8\n",
                                  "kvco_hz_per_v 1e8\nkvco_hz_per_v 2e8\n", "gain 5e8\n"])
def test_garbled_gain_fails(tmp_path, text, capsys):
    write_run(tmp_path, *record(1e-3), gain_text=text)
    assert spur.main([str(tmp_path)]) != 0
    assert capsys.readouterr().err.startswith("spur:")


def test_garbled_ripple_fails(tmp_path, capsys):
    write_run(tmp_path, *record(1e-3))
    (tmp_path / spur.RIPPLE_FILE).write_text(" time v(vctrl)\n 0 0.9\n 1e-9 oops\n")
    assert spur.main([str(tmp_path)]) != 0
    assert "not a number" in capsys.readouterr().err


def test_wrong_column_fails(tmp_path):
    write_run(tmp_path, *record(1e-3))
    text = (tmp_path / spur.RIPPLE_FILE).read_text().replace("v(vctrl)", "v(ring)")
    (tmp_path / spur.RIPPLE_FILE).write_text(text)
    with pytest.raises(WaveformError, match="no column"):
        spur.analyse(tmp_path)


def test_no_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert spur.main([]) != 0
    assert "SIGNOFF_DIR" in capsys.readouterr().err
