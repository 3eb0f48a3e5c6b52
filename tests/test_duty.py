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
        analyse(columns(cycles=2))


def test_ring_frequency_is_measured():
    assert analyse(columns(period=2 / 950e6))["ring_mhz"] == pytest.approx(950, abs=0.01)


@pytest.mark.parametrize("duties, expected", [((49.0, 50.5), 49.0), ((50.5, 49.0), 49.0), ((51.2, 49.5), 51.2), ((49.5, 51.2), 51.2)])
def test_worst_is_farthest_from_half(duties, expected):
    assert duty.worst(list(duties)) == expected


SEARCH_HEADER = "target_mhz band vctrl_v freq_mhz runs\n"
SEARCH_ROWS = {950: "950 5 0.70233 947.682 2\n", 600: "600 1 0.953364 603.321 2\n"}


def bench_folder(folder, highs=None, rings=None, search=None):
    """What the bench leaves: one waveform a target and the search table."""
    highs = highs or {950: 0.5, 600: 0.5}
    rings = rings or {950: 950e6, 600: 600e6}
    for target in duty.TARGETS_MHZ:
        period = 2 / rings[target]
        table = columns(period=period, high=highs[target] * period, cycles=8)
        write(folder / duty.WAVEFORM.format(target=target), table)
    text = SEARCH_HEADER + "".join(SEARCH_ROWS.values()) if search is None else search
    (folder / duty.SEARCH).write_text(text)
    return folder


def printed_figures(folder, monkeypatch, capsys, argv=()):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    duty.main(list(argv))
    return {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


@pytest.mark.parametrize("highs, expected", [({950: 0.49, 600: 0.505}, 49.0), ({950: 0.505, 600: 0.49}, 49.0)])
def test_main_prints_the_worst_target(tmp_path, monkeypatch, capsys, highs, expected):
    printed = printed_figures(bench_folder(tmp_path, highs=highs), monkeypatch, capsys)
    assert printed["duty_pct"] == pytest.approx(expected, abs=0.01)
    assert printed["duty_950_pct"] == pytest.approx(100 * highs[950], abs=0.01)
    assert printed["duty_600_pct"] == pytest.approx(100 * highs[600], abs=0.01)
    assert printed["ring_950_mhz"] == pytest.approx(950, abs=0.01)
    assert printed["ring_600_mhz"] == pytest.approx(600, abs=0.01)
    assert printed["band_950"] == 5 and printed["band_600"] == 1
    assert printed["vctrl_600_v"] == pytest.approx(0.953364)


@pytest.mark.parametrize("highs, expected", [({950: 0.515, 600: 0.496}, 51.5), ({950: 0.496, 600: 0.515}, 51.5)])
def test_source_clock_needs_no_search(tmp_path, monkeypatch, capsys, highs, expected):
    folder = bench_folder(tmp_path, highs=highs)
    (folder / duty.SEARCH).unlink()
    printed = printed_figures(folder, monkeypatch, capsys, ["--source-clock"])
    assert printed["duty_pct"] == pytest.approx(expected, abs=0.01)
    assert printed["ring_600_mhz"] == pytest.approx(600, abs=0.01)
    assert not any(name.startswith(("band_", "vctrl_")) for name in printed)


def test_source_clock_still_needs_both_waveforms(tmp_path, monkeypatch):
    bench_folder(tmp_path)
    (tmp_path / duty.WAVEFORM.format(target=600)).unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit, match="at 600 MHz: .*no such waveform file"):
        duty.main(["--source-clock"])


def test_unknown_argument_fails(tmp_path, monkeypatch):
    bench_folder(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit, match="unknown arguments --fast"):
        duty.main(["--fast"])


def test_ring_off_its_target_fails(tmp_path, monkeypatch):
    bench_folder(tmp_path, rings={950: 950e6, 600: 620e6})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit, match="ran at 620.0 MHz, more than 2% from 600 MHz"):
        duty.main([])


def test_missing_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit, match="SIGNOFF_DIR is not set"):
        duty.main([])


@pytest.mark.parametrize("target", duty.TARGETS_MHZ)
def test_missing_waveform_fails(tmp_path, monkeypatch, target):
    bench_folder(tmp_path)
    (tmp_path / duty.WAVEFORM.format(target=target)).unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit, match=f"at {target} MHz: .*no such waveform file"):
        duty.main([])


@pytest.mark.parametrize(
    "search, message",
    [
        (None, "no such search table"),
        (SEARCH_HEADER + SEARCH_ROWS[950], "no row for 600 MHz"),
        (SEARCH_HEADER + SEARCH_ROWS[600], "no row for 950 MHz"),
        (SEARCH_HEADER + SEARCH_ROWS[950] + SEARCH_ROWS[950] + SEARCH_ROWS[600], "target 950 MHz appears twice"),
        (SEARCH_HEADER + "700 3 0.9 700.0 2\n" + "".join(SEARCH_ROWS.values()), "no target 700 MHz"),
        (SEARCH_HEADER + "950 5 0.70233 nan 2\n" + SEARCH_ROWS[600], "not finite"),
        (SEARCH_HEADER + "950 5 0.70233 947.682\n" + SEARCH_ROWS[600], "4 columns, header has 5"),
        (SEARCH_HEADER + "950 five 0.70233 947.682 2\n" + SEARCH_ROWS[600], "not a number"),
        ("".join(SEARCH_ROWS.values()), "first line is not the header"),
        ("", "first line is not the header"),
    ],
)
def test_missing_or_garbled_search_fails(tmp_path, monkeypatch, search, message):
    bench_folder(tmp_path, search=search or "")
    if search is None:
        (tmp_path / duty.SEARCH).unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit, match=f"measure.duty: .*{message}"):
        duty.main([])


@pytest.mark.parametrize(
    "text",
    [
        "",
        " time v(out)\n 0 0\n 1e-9 1.8\n",
        " time v(out) v(ring) v(vdd) i(vdivide) i(vbuffer)\n 0 0 0 1.8 0 0\n 1e-9 x 0 1.8 0 0\n",
    ],
)
def test_garbled_waveform_fails(tmp_path, monkeypatch, text):
    bench_folder(tmp_path)
    (tmp_path / duty.WAVEFORM.format(target=600)).write_text(text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit, match="measure.duty: at 600 MHz: "):
        duty.main([])
