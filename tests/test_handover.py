import math
from pathlib import Path

import numpy as np
import pytest

from measure import handover
from measure.handover import HandoverError, analyse, drift, window_frequency
from measure.wave import WaveformError

CASES = Path(__file__).parent / "cases"
VDD = 1.71
STEP = 10e-12
EDGE = 100e-12
BAND_CHANGE = 50e-9
HOLD_FALL = 370e-9
SEQUENCE_STOP = 430e-9
SETTLED_STOP = 360e-9
RC = 20e-6
# share of the step from early to settled that the row's 20 us sees
SEEN = 1 - math.exp(-(20e-6 - 20e-9) / RC)


def ring_edges(before, after, stop, pattern=(1.0, 1.0, 1.0, 1.0), change=HOLD_FALL):
    """Rising edges at before Hz until change, then after Hz.

    Within each group of four periods the periods follow pattern, scaled to keep the group's mean.
    """
    pattern = np.asarray(pattern) / np.mean(pattern)
    edges, now, index = [], 0.3e-9, 0
    while now < stop:
        edges.append(now)
        now += pattern[index % 4] / (before if now < change else after)
        index += 1
    return np.array(edges)


def logic(time, moment, start):
    """A logic level that starts at start and changes once at moment."""
    level = np.interp(time, [moment, moment + EDGE], [start, 1 - start])
    return VDD * level


def wave(edges, stop, hold, band0):
    time = np.arange(0.0, stop, STEP)
    phase = np.interp(time, edges, np.arange(len(edges)))
    return {"time": time, "v(ring)": VDD / 2 * (1 + np.sin(2 * np.pi * phase)), "v(hold)": hold(time),
            "v(band0)": band0(time)}


def sequence(before=830e6, early=820e6, pattern=(1.0, 1.0, 1.0, 1.0), hold_fall=HOLD_FALL,
             band_change=BAND_CHANGE, stop=SEQUENCE_STOP):
    edges = ring_edges(before, early, stop + 2e-9, pattern, hold_fall)
    return wave(edges, stop, lambda time: logic(time, hold_fall, 1), lambda time: logic(time, band_change, 1))


def settled(frequency=818e6, stop=SETTLED_STOP):
    edges = ring_edges(frequency, frequency, stop + 2e-9)
    return wave(edges, stop, lambda time: np.full_like(time, VDD), lambda time: np.zeros_like(time))


def filter_ac(rc_n=RC, rc_p=RC):
    frequency = np.geomspace(100, 1e6, 21)
    rows = [frequency]
    for rc in (rc_n, rc_p):
        response = 1 / (1 + 2j * np.pi * frequency * rc)
        rows += [response.real, response.imag]
    return ["frequency vbn_re vbn_im vbp_re vbp_im"] + [" ".join(f"{value:.12e}" for value in row)
                                                         for row in np.column_stack(rows)]


def write_wave(path, record):
    names = ["time", *handover.COLUMNS]
    table = np.column_stack([record[name] for name in names])
    lines = [" " + " ".join(names)] + [" " + " ".join(f"{value:.12e}" for value in row) for row in table]
    path.write_text("\n".join(lines) + "\n")


def write(folder, record=None, steady=None, ac=None):
    folder = Path(folder)
    write_wave(folder / handover.WAVEFORM, sequence() if record is None else record)
    write_wave(folder / handover.SETTLED, settled() if steady is None else steady)
    (folder / handover.FILTER_AC).write_text("\n".join(filter_ac() if ac is None else ac) + "\n")


def test_known_drift(tmp_path):
    write(tmp_path)
    figures = analyse(tmp_path)
    assert figures["early_mhz"] == pytest.approx(820.0, abs=0.01)
    assert figures["settled_mhz"] == pytest.approx(818.0, abs=0.01)
    assert figures["filter_rc_us"] == pytest.approx(20.0, rel=1e-3)
    # 2 MHz to fall, 63% of it within the row's 20 us
    assert figures["drift_mhz"] == pytest.approx(-2 * SEEN, abs=0.01)
    assert figures["late_mhz"] == pytest.approx(820 - 2 * SEEN, abs=0.01)
    # band change to hold's fall, both read at their mid-level
    assert figures["settle_ns"] == pytest.approx(320.0, abs=0.01)


def test_rising_drift_keeps_its_sign(tmp_path):
    write(tmp_path, record=sequence(early=817e6))
    assert analyse(tmp_path)["drift_mhz"] == pytest.approx(1 * SEEN, abs=0.01)


def test_filter_rc_scales_the_drift(tmp_path):
    # half the RC: exp(-1) left instead of exp(-0.5)
    write(tmp_path, ac=filter_ac(RC / 2, RC / 2))
    assert analyse(tmp_path)["drift_mhz"] == pytest.approx(-2 * (1 - math.exp(-(20e-6 - 20e-9) / (RC / 2))),
                                                            abs=0.01)


def test_drift_formula():
    assert drift(820e6, 818e6, RC) == pytest.approx(-2e6 * SEEN)
    assert drift(818e6, 820e6, RC) == pytest.approx(2e6 * SEEN)
    assert drift(820e6, 820e6, RC) == 0


def test_whole_groups_of_the_prescaler_pattern(tmp_path):
    # one period in four is 30% longer; a window of whole groups still reads the mean
    write(tmp_path, record=sequence(pattern=(1.3, 0.9, 0.9, 0.9)))
    assert analyse(tmp_path)["early_mhz"] == pytest.approx(820.0, abs=0.01)


def test_window_counts_whole_groups():
    edges = np.arange(0, 200) * 1.25e-9
    # 20 ns at 800 MHz holds 16 periods, centred on 100 ns
    assert window_frequency(edges, 100e-9) == pytest.approx(800e6, rel=1e-9)
    # From 100 ns the edges come 1 ns later, so the window holds 15 periods and
    # counts 12 of them over 16 ns. All 15 would read 759.5 MHz.
    late = edges + np.where(edges >= 100e-9, 1e-9, 0.0)
    assert window_frequency(late, 100e-9) == pytest.approx(750e6, rel=1e-9)


def test_old_timing_reads_its_settling(tmp_path):
    write(tmp_path, record=sequence(band_change=HOLD_FALL - 20e-9))
    assert analyse(tmp_path)["settle_ns"] == pytest.approx(20.0, abs=0.01)


def test_missing_waveform(tmp_path):
    with pytest.raises(WaveformError, match="no such waveform file"):
        analyse(tmp_path)


def test_missing_settled_run(tmp_path):
    write(tmp_path)
    (tmp_path / handover.SETTLED).unlink()
    with pytest.raises(WaveformError, match="no such waveform file"):
        analyse(tmp_path)


def test_missing_filter_table(tmp_path):
    write(tmp_path)
    (tmp_path / handover.FILTER_AC).unlink()
    with pytest.raises(HandoverError, match="no such table"):
        analyse(tmp_path)


def test_garbled_waveform(tmp_path):
    write(tmp_path)
    (tmp_path / handover.WAVEFORM).write_text((CASES / "handover_garbled.txt").read_text())
    with pytest.raises(WaveformError, match="not a number"):
        analyse(tmp_path)


def test_garbled_filter_table(tmp_path):
    ac = filter_ac()
    ac[5] = ac[5].replace("e", "x", 1)
    write(tmp_path, ac=ac)
    with pytest.raises(HandoverError, match="not a number"):
        analyse(tmp_path)


def test_filter_that_is_not_first_order(tmp_path):
    frequency = np.geomspace(100, 1e6, 21)
    response = 1 / (1 + 2j * np.pi * frequency * RC) ** 2
    rows = np.column_stack([frequency, response.real, response.imag, response.real, response.imag])
    write(tmp_path, ac=["frequency vbn_re vbn_im vbp_re vbp_im"] + [" ".join(f"{value:.12e}" for value in row)
                                                                 for row in rows])
    with pytest.raises(HandoverError, match="first-order"):
        analyse(tmp_path)


def test_missing_column(tmp_path):
    record = sequence()
    record["v(band1)"] = record.pop("v(band0)")
    names = ["time", "v(ring)", "v(hold)", "v(band1)"]
    table = np.column_stack([record[name] for name in names])
    lines = [" " + " ".join(names)] + [" " + " ".join(f"{value:.12e}" for value in row) for row in table]
    write(tmp_path)
    (tmp_path / handover.WAVEFORM).write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveformError, match=r"no column v\(band0\)"):
        analyse(tmp_path)


def test_ring_stopped_after_hold_falls(tmp_path):
    record = sequence()
    record["v(ring)"] = np.where(record["time"] > HOLD_FALL, 0.0, record["v(ring)"])
    write(tmp_path, record=record)
    with pytest.raises(HandoverError, match="ring periods"):
        analyse(tmp_path)


def test_record_too_short(tmp_path):
    write(tmp_path, record=sequence(stop=HOLD_FALL + 25e-9))
    with pytest.raises(HandoverError, match="record ends"):
        analyse(tmp_path)


def test_hold_that_never_falls(tmp_path):
    record = sequence()
    record["v(hold)"] = np.full_like(record["time"], VDD)
    write(tmp_path, record=record)
    with pytest.raises(HandoverError, match="hold falls 0 times"):
        analyse(tmp_path)


def test_hold_that_falls_in_the_settled_run(tmp_path):
    steady = settled()
    steady["v(hold)"] = logic(steady["time"], 200e-9, 1)
    write(tmp_path, steady=steady)
    with pytest.raises(HandoverError, match="hold moves in the settled run"):
        analyse(tmp_path)


def test_band_change_after_hold_falls(tmp_path):
    write(tmp_path, record=sequence(band_change=HOLD_FALL + 20e-9))
    with pytest.raises(HandoverError, match="after hold falls"):
        analyse(tmp_path)


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    write(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert handover.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["drift_mhz"]) == pytest.approx(-2 * SEEN, abs=0.01)


def test_main_fails_without_waveform(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert handover.main() == 1
    assert "no such waveform file" in capsys.readouterr().err
