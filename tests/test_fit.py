import math
import re
import shutil
import subprocess

import numpy as np
import pytest

from measure.wave import WaveformError
from model import fit, loop


def sample_params():
    return {
        "corner": "tt",
        "vdd_v": 1.8,
        "temp_c": 27.0,
        "fref_hz": 5e7,
        "pfd_reset_s": 4.5e-10,
        "cp_vctrl_v": [0.2, 0.45, 0.675, 0.9, 1.125, 1.35, 1.6],
        "cp_up_a": [3.46e-5, 3.52e-5, 3.526e-5, 3.527e-5, 3.528e-5, 3.53e-5, 3.29e-5],
        "cp_dn_a": [3.37e-5, 3.52e-5, 3.527e-5, 3.529e-5, 3.529e-5, 3.529e-5, 3.529e-5],
        "hold_levels_v": [0.4509, 0.9, 1.3508],
        "hold_tau_s": 1.95e-8,
        "filter_r_ohm": 13011.5,
        "filter_c1_f": 4.0e-11,
        "filter_c2_f": 2.0e-12,
        "window_bottom_v": 0.45,
        "window_top_v": 1.35,
        "ring_vctrl_v": [0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35],
        "ring_band_hz": {band: [384e6 * 1.15**band * (1 + 0.06 * k) for k in range(7)] for band in range(8)},
        "band_filtered_share": 0.79,
        "band_bypass_tau_s": 4.6e-8,
        "band_filter_tau_s": 2.2e-5,
        "divider_fmax_hz": 2.08e9,
        "lock_window_delay_s": 1.4e-9,
        "bias_settle_s": 2.3e-7,
    }


# ---------------------------------------------------------------- parameter file

def test_parameter_file_round_trip(tmp_path):
    params = sample_params()
    path = tmp_path / "params.txt"
    fit.write_params(path, params, ["generated for a test"])
    text = path.read_text().splitlines()
    assert text[0] == "# generated for a test"
    assert text[1] == "corner tt"
    assert [line.split()[0] for line in text[1:]].count("ring_band_hz") == 8
    back = fit.read_params(path)
    assert back["corner"] == "tt"
    for key, value in params.items():
        if key == "ring_band_hz":
            for band in range(8):
                assert back[key][band] == pytest.approx(value[band], rel=1e-8)
        elif key != "corner":
            assert back[key] == pytest.approx(value, rel=1e-8)


def test_writer_refuses_a_missing_key(tmp_path):
    params = sample_params()
    del params["bias_settle_s"]
    with pytest.raises(fit.ParamsError):
        fit.write_params(tmp_path / "params.txt", params)


def test_writer_refuses_a_short_table(tmp_path):
    params = sample_params()
    params["ring_band_hz"][3] = params["ring_band_hz"][3][:6]
    with pytest.raises(fit.ParamsError):
        fit.write_params(tmp_path / "params.txt", params)


def test_a_band_of_zeros_is_not_measured(tmp_path):
    params = sample_params()
    params["ring_band_hz"][2] = [0.0] * fit.POINTS
    fit.write_params(tmp_path / "params.txt", params)
    assert fit.read_params(tmp_path / "params.txt")["ring_band_hz"][2] == [0.0] * fit.POINTS


def test_a_band_half_zero_or_no_band_at_all_fails(tmp_path):
    params = sample_params()
    params["ring_band_hz"][2] = [0.0] * 3 + params["ring_band_hz"][2][3:]
    with pytest.raises(fit.ParamsError, match="band 2"):
        fit.write_params(tmp_path / "params.txt", params)
    params["ring_band_hz"] = {band: [0.0] * fit.POINTS for band in fit.BANDS}
    with pytest.raises(fit.ParamsError, match="no band is measured"):
        fit.write_params(tmp_path / "params.txt", params)


def test_ring_run_settings_from_the_band_below():
    assert fit.ring_run_settings(None) == (fit.RING_MAX_STEP, fit.RING_MEASURE)
    # a fiftieth of 1.2 x 998 MHz is 16.7 ps, floored to the half ps; 9 periods
    # of 900 MHz are 10 ns
    for band_below in ([900e6, 998e6], [998e6, 900e6]):
        step, window = fit.ring_run_settings(band_below)
        assert step == pytest.approx(16.5e-12)
        assert window == pytest.approx(10.0e-9)
    # a slow band below leaves both at their ceilings
    assert fit.ring_run_settings([300e6, 500e6]) == (fit.RING_MAX_STEP, fit.RING_MEASURE)
    with pytest.raises(fit.FitError):
        fit.ring_run_settings([0.0, 500e6])


def write_and_edit(tmp_path, edit):
    path = tmp_path / "params.txt"
    fit.write_params(path, sample_params())
    lines = path.read_text().splitlines()
    path.write_text("\n".join(edit(lines)) + "\n")
    return path


@pytest.mark.parametrize("edit", [
    lambda lines: [line for line in lines if not line.startswith("hold_tau_s")],
    lambda lines: [line.replace("filter_c1_f 4e-11", "filter_c1_f 4e-11x") for line in lines],
    lambda lines: [line.replace("filter_r_ohm", "filter_resistor") for line in lines],
    lambda lines: [line + " 1.0" if line.startswith("cp_up_a") else line for line in lines],
    lambda lines: [line.replace("ring_band_hz 5 ", "ring_band_hz 6 ") for line in lines],
    lambda lines: lines[:1] + [lines[2], lines[1]] + lines[3:],
    lambda lines: [line.replace("divider_fmax_hz 2.08e+09", "divider_fmax_hz nan") for line in lines],
    lambda lines: [line.replace("pfd_reset_s 4.5e-10", "pfd_reset_s -4.5e-10") for line in lines],
    lambda lines: lines + ["extra_key 1"],
    lambda lines: [line.replace("hold_levels_v 0.4509 0.9 1.3508", "hold_levels_v 0.9 0.4509 1.3508")
                   for line in lines],
    lambda lines: [line.replace("hold_levels_v 0.4509 0.9 1.3508", "hold_levels_v 0.4509 0.9")
                   for line in lines],
    lambda lines: [line.replace("band_filtered_share 0.79", "band_filtered_share 1.5") for line in lines],
    lambda lines: [line.replace("band_filtered_share 0.79", "band_filtered_share -0.1") for line in lines],
    lambda lines: [line.replace("band_bypass_tau_s 4.6e-08", "band_bypass_tau_s 3e-05") for line in lines],
    lambda lines: [line.replace("band_filter_tau_s 2.2e-05", "band_filter_tau_s -2.2e-05") for line in lines],
], ids=["missing", "garbled", "renamed", "long", "band_order", "key_order", "nan", "negative", "extra",
        "hold_order", "hold_short", "share_high", "share_negative", "bypass_slower", "filter_negative"])
def test_reader_refuses_a_bad_file(tmp_path, edit):
    with pytest.raises(fit.ParamsError):
        fit.read_params(write_and_edit(tmp_path, edit))


def test_a_file_without_the_band_filter_names_the_first_missing_key(tmp_path):
    path = write_and_edit(tmp_path, lambda lines: [line for line in lines if not line.startswith("band_")])
    with pytest.raises(fit.ParamsError, match="'divider_fmax_hz' where 'band_filtered_share' belongs"):
        fit.read_params(path)
    short = write_and_edit(tmp_path, lambda lines: lines[:-1])
    with pytest.raises(fit.ParamsError, match="key 'bias_settle_s' missing at the end"):
        fit.read_params(short)


def test_reader_refuses_a_missing_file(tmp_path):
    with pytest.raises(fit.ParamsError):
        fit.read_params(tmp_path / "none.txt")


def test_reader_skips_comments(tmp_path):
    path = write_and_edit(tmp_path, lambda lines: ["# first", *lines, "# last"])
    params = fit.read_params(path)
    assert params["hold_tau_s"] == pytest.approx(1.95e-8)
    assert params["hold_levels_v"] == pytest.approx([0.4509, 0.9, 1.3508])


# ---------------------------------------------------------------- hold levels

def hold_change(level, start, final, tau, band=5e-3):
    """A change that settles as start + (final - start)(1 - exp(-t/tau))."""
    settle = tau * math.log(abs(final - start) / band) if abs(final - start) > band else 0.0
    return {"begin_s": 0.0, "level": level, "start_v": start, "final_v": final, "settle_s": settle}


def test_hold_fit_known_answer():
    changes = [hold_change("middle", 0.7, 0.9, 20e-9), hold_change("bottom", 0.9, 0.452, 20e-9),
               hold_change("middle", 0.452, 0.901, 20e-9), hold_change("top", 0.901, 1.349, 20e-9)]
    levels, tau = fit.hold_fit(changes)
    assert levels == pytest.approx([0.452, 0.9005, 1.349])
    assert tau == pytest.approx(20e-9, rel=1e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_hold_fit_takes_the_slowest_in_either_order(order):
    changes = [hold_change("middle", 0.7, 0.9, 20e-9), hold_change("bottom", 0.9, 0.45, 40e-9),
               hold_change("top", 0.45, 1.35, 20e-9)][::order]
    assert fit.hold_fit(changes)[1] == pytest.approx(40e-9, rel=1e-6)


def test_hold_fit_leaves_out_small_changes():
    changes = [hold_change("middle", 0.89, 0.9, 90e-9), hold_change("bottom", 0.9, 0.45, 20e-9),
               hold_change("top", 0.45, 1.35, 20e-9)]
    assert fit.hold_fit(changes)[1] == pytest.approx(20e-9, rel=1e-6)


def test_hold_fit_refuses_a_missing_level():
    with pytest.raises(fit.FitError, match="never selects top"):
        fit.hold_fit([hold_change("middle", 0.7, 0.9, 20e-9), hold_change("bottom", 0.9, 0.45, 20e-9)])


def test_hold_fit_refuses_levels_out_of_order():
    with pytest.raises(fit.FitError, match="do not rise"):
        fit.hold_fit([hold_change("middle", 0.7, 0.9, 20e-9), hold_change("bottom", 0.9, 1.35, 20e-9),
                      hold_change("top", 1.35, 0.45, 20e-9)])


def test_hold_fit_refuses_changes_too_small_to_time():
    with pytest.raises(fit.FitError, match="large enough"):
        fit.hold_fit([hold_change("middle", 0.9, 0.9, 20e-9), hold_change("bottom", 0.45, 0.45, 20e-9),
                      hold_change("top", 1.35, 1.35, 20e-9)])


def test_hold_deck_is_the_bench_with_this_corner():
    deck = fit.vhold_deck({"SIGNOFF_HEADER": "/run/header.spice", "SIGNOFF_NETLIST": "/run/cells.spice"})
    lines = deck.splitlines()
    assert lines[0].startswith("Hold-level generator")
    assert lines[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert "Xgen pd hold level0 level1 vctrl vhold vdd_gen 0 vhold_gen" in lines


# ---------------------------------------------------------------- ring settling

def ring_edges(frequency_of_time, stop, start=0.0):
    """Rising edges of a ring whose frequency follows a function of time."""
    edges = [start]
    while edges[-1] < stop:
        edges.append(edges[-1] + 1 / frequency_of_time(edges[-1]))
    return np.array(edges)


def test_settled_ring_gives_its_frequency():
    edges = ring_edges(lambda t: 1.1e9, 40e-9)
    assert fit.settled_frequency(edges, 0.0, 40e-9, 15e-9) == pytest.approx(1.1e9, rel=1e-9)


def test_settling_ring_reads_the_later_window():
    # 6 ns time constant, 5% step: settled after 30 ns, still 2% off in the first 16 ns
    def frequency(t):
        return 1.0e9 * (1 + 0.05 * (1 - math.exp(-t / 6e-9)))

    edges = ring_edges(frequency, 60e-9)
    value = fit.settled_frequency(edges, 0.0, 60e-9, 30e-9)
    assert value == pytest.approx(1.05e9, rel=2e-4)
    with pytest.raises(fit.FitError):
        fit.settled_frequency(edges, 0.0, 16e-9, 0.0)


def test_too_few_ring_periods_fail():
    edges = ring_edges(lambda t: 400e6, 20e-9)
    with pytest.raises(fit.ShortWindow):
        fit.settled_frequency(edges, 0.0, 20e-9, 15e-9)


def test_unsettled_ring_is_not_a_short_window():
    def frequency(t):
        return 1.0e9 * (1 + 0.05 * (1 - math.exp(-t / 6e-9)))

    edges = ring_edges(frequency, 60e-9)
    with pytest.raises(fit.FitError) as error:
        fit.settled_frequency(edges, 0.0, 16e-9, 0.0)
    assert not isinstance(error.value, fit.ShortWindow)


def test_slow_band_runs_again_with_the_long_window(monkeypatch):
    windows = []

    def band_run(env, folder, band, points, max_step, measure):
        windows.append((band, measure))
        if band == 0 and measure < fit.RING_SLOW_MEASURE:
            raise fit.ShortWindow("band 0 at 0.450 V: 3 ring periods after settling, at least 4 needed")
        return [1e8 * (band + 2) + 1e6 * index for index in range(len(points))]

    monkeypatch.setattr(fit, "measure_ring_band", band_run)
    _, table = fit.measure_ring({"SIGNOFF_VDD": "1.89"}, "unused")
    assert windows[:3] == [(0, fit.RING_MEASURE), (0, fit.RING_SLOW_MEASURE), (1, windows[2][1])]
    assert windows[2][1] <= fit.RING_MEASURE
    assert sorted(table) == list(fit.BANDS)


def test_windows_hold_whole_patterns_of_four():
    # a ring whose every fourth period is 4% longer, as under the prescaler's
    # pattern, with room for six periods a window: five would read one pattern
    # cycle more in one window than in the other
    def period(index):
        return (1.04 if index % 4 == 3 else 1.0) / 1.0e9

    edges = np.cumsum([0.0] + [period(i) for i in range(60)])
    value = fit.settled_frequency(edges, 0.0, edges[13] + 1e-12, 0.0)
    assert value == pytest.approx(4 / 4.04e-9, rel=1e-9)


def test_ring_schedule_steps_follow_each_other():
    steps = fit.ring_schedule([0.45, 0.6, 0.75])
    assert steps[0][1] == 0.0
    assert steps[1][1] == pytest.approx(steps[0][2])
    assert steps[2][2] - steps[2][1] == pytest.approx(fit.RING_SETTLES[2] + fit.RING_MEASURE)
    assert steps[0][3] == fit.RING_SETTLES[0] and steps[1][3] == fit.RING_SETTLES[1]
    short = fit.ring_schedule([0.45, 0.6], 10e-9)
    assert short[1][2] - short[1][1] == pytest.approx(fit.RING_SETTLES[1] + 10e-9)
    whole = fit.ring_schedule(np.linspace(0.45, 1.35, fit.POINTS))
    assert whole[-1][2] == pytest.approx(sum(fit.RING_SETTLES) + fit.POINTS * fit.RING_MEASURE)


def test_ring_settling_is_given_for_every_point():
    for settles in (fit.RING_SETTLES, fit.RING_FAST_SETTLES):
        assert len(settles) == fit.POINTS
        assert all(5e-9 <= settle <= 40e-9 for settle in settles)
        assert settles[1] == max(settles)
    assert all(fast <= slow for fast, slow in zip(fit.RING_FAST_SETTLES, fit.RING_SETTLES))
    fast = fit.ring_schedule([0.45, 0.6], 10e-9, fit.RING_FAST_SETTLES)
    assert fast[1][2] - fast[1][1] == pytest.approx(fit.RING_FAST_SETTLES[1] + 10e-9)


# ---------------------------------------------------------------- divider limit

def sweep_record(modulus, wrong_from_hz=None, stall_from_hz=None, delay=0.9e-9):
    """Clock and feedback edges of a swept divider that miscounts (or stops) from some frequency on."""
    segments = fit.divider_schedule(modulus)
    clock = np.concatenate([segment["start"] + np.arange(segment["cycles"]) / segment["freq"]
                            for segment in segments])
    frequency = np.concatenate([np.full(segment["cycles"], segment["freq"]) for segment in segments])
    fb = []
    index = 3
    while index < len(clock):
        if stall_from_hz and frequency[index] >= stall_from_hz:
            break
        fb.append(clock[index] + delay)
        index += modulus + (1 if wrong_from_hz and frequency[index] >= wrong_from_hz else 0)
    judged = [(segment["freq"], segment["judged_from"], segment["stop"]) for segment in segments]
    return judged, clock, np.array(fb), [segment["freq"] for segment in segments]


def test_divider_limit_is_the_step_below_the_first_wrong_period():
    for modulus in (15, 16, 19):
        judged, clock, fb, freqs = sweep_record(modulus, wrong_from_hz=2.0e9)
        first_wrong = min(f for f in freqs if f >= 2.0e9)
        limit, wrong = fit.divider_limit(judged, fb, modulus)
        assert wrong == pytest.approx(first_wrong)
        assert limit == pytest.approx(first_wrong / fit.DIVIDER_RATIO)


def test_a_stalled_divider_is_wrong():
    judged, clock, fb, freqs = sweep_record(19, stall_from_hz=1.5e9)
    first_stalled = min(f for f in freqs if f >= 1.5e9)
    assert fit.divider_limit(judged, fb, 19) == pytest.approx((first_stalled / fit.DIVIDER_RATIO, first_stalled))


def test_a_divider_that_never_fails_is_an_error():
    judged, clock, fb, _ = sweep_record(16)
    with pytest.raises(fit.FitError):
        fit.divider_limit(judged, fb, 16)


def test_a_divider_wrong_from_the_start_is_an_error():
    judged, clock, fb, _ = sweep_record(15, wrong_from_hz=0.5e9)
    with pytest.raises(fit.FitError):
        fit.divider_limit(judged, fb, 15)


def test_counting_the_wrong_modulus_fails_at_once():
    judged, clock, fb, _ = sweep_record(19)
    with pytest.raises(fit.FitError):
        fit.divider_limit(judged, fb, 18)


def test_a_feedback_edge_on_a_clock_edge_is_not_a_miscount():
    # fb edges that fall on clock edges, 1 ps early and late in turn: counting
    # clock edges between them would read N + 1 and N - 1
    judged, clock, fb, _ = sweep_record(18, wrong_from_hz=2.0e9, delay=0.0)
    fb = fb + np.where(np.arange(len(fb)) % 2 == 0, 1e-12, -1e-12)
    limit, wrong = fit.divider_limit(judged, fb, 18)
    assert wrong >= 2.0e9


def stopped_segment(tmp_path, modulus, fb, vdd=1.8):
    """Segment at which the sweep's control lines stop on a given feedback record, or None."""
    if shutil.which("ngspice") is None:
        pytest.skip("no ngspice")
    segments = fit.divider_schedule(modulus)
    points = ["0 0"]
    for edge in fb:
        points.append(f"{edge - 5e-12:.6e} 0 {edge + 5e-12:.6e} {vdd} {edge + 100e-12:.6e} {vdd} "
                      f"{edge + 110e-12:.6e} 0")
    deck = ["Feedback record through the divider sweep's control", "Vfb fb 0 pwl(",
            *[f"+ {point}" for point in points], "+ )", "Rfb fb 0 1k", ".control"]
    deck += fit.divider_control(modulus, segments, vdd, "fb.txt")
    (tmp_path / "sweep.sp").write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    found = re.search(r"^divider_stopped\s+(\d+)", result.stdout, re.MULTILINE)
    return int(found.group(1)) if found else None


def first_index(freqs, at_least):
    return next(index for index, frequency in enumerate(freqs) if frequency >= at_least)


def test_sweep_stops_at_the_first_wrong_segment(tmp_path):
    judged, clock, fb, freqs = sweep_record(16, wrong_from_hz=2.0e9)
    assert stopped_segment(tmp_path, 16, fb) == first_index(freqs, 2.0e9)
    judged, clock, fb, freqs = sweep_record(19, stall_from_hz=1.5e9)
    assert stopped_segment(tmp_path, 19, fb) == first_index(freqs, 1.5e9)


def test_sweep_stops_on_a_segment_s_second_wrong_period(tmp_path):
    # only the second judged period of one segment is a clock period short;
    # the first judged period alone would pass it
    judged, clock, fb, freqs = sweep_record(13)
    counts = [np.count_nonzero((fb >= start) & (fb <= stop)) for _, start, stop in judged]
    index = next(index for index, count in enumerate(counts) if index >= 2 and count == 3)
    frequency, start, stop = judged[index]
    inside = np.nonzero((fb >= start) & (fb <= stop))[0]
    fb = fb.copy()
    fb[inside[2]:] -= 1 / frequency
    assert stopped_segment(tmp_path, 13, fb) == index
    limit, wrong = fit.divider_limit(judged, fb, 13)
    assert wrong == pytest.approx(frequency)


def test_sweep_stops_at_once_on_half_the_modulus_or_no_feedback(tmp_path):
    judged, clock, fb, freqs = sweep_record(9)
    assert stopped_segment(tmp_path, 18, fb) == 0
    assert stopped_segment(tmp_path, 18, np.array([0.5e-9])) == 0


def test_sweep_runs_to_the_end_on_a_correct_divider(tmp_path):
    judged, clock, fb, freqs = sweep_record(15)
    assert stopped_segment(tmp_path, 15, fb) is None


def test_divider_settings_and_bad_modulus():
    assert fit.divider_settings(19) == ([0, 0, 1], [1, 1])
    assert fit.divider_settings(12) == ([1, 1, 0], [0, 0])
    with pytest.raises(fit.FitError):
        fit.divider_settings(20)


# ---------------------------------------------------------------- band filters

AC_FREQUENCIES = np.logspace(2, 6, 21)


def low_pass(tau, gain=1.0, order=1):
    return gain / (1 + 2j * np.pi * AC_FREQUENCIES * tau) ** order


def test_ac_time_constant_known_answer():
    assert fit.ac_time_constant(AC_FREQUENCIES, low_pass(22e-6), "vbn") == pytest.approx(22e-6, rel=1e-9)
    assert fit.ac_time_constant(AC_FREQUENCIES, low_pass(44e-6), "vbn") == pytest.approx(44e-6, rel=1e-9)


@pytest.mark.parametrize("response", [
    low_pass(22e-6, gain=0.5),
    low_pass(22e-6, order=2),
    1 / (1 - 2j * np.pi * AC_FREQUENCIES * 22e-6),
    np.where(AC_FREQUENCIES > 1e4, np.nan, low_pass(22e-6)),
    low_pass(1e-9),
], ids=["half_gain", "second_order", "rising_phase", "garbled", "corner_above_the_sweep"])
def test_ac_time_constant_refuses_what_is_not_one_rc(response):
    with pytest.raises(fit.FitError):
        fit.ac_time_constant(AC_FREQUENCIES, response, "vbn")


def test_filter_time_constant_is_the_mean_in_either_order():
    for first, second in ((22e-6, 21e-6), (21e-6, 22e-6)):
        tau, tau_n, tau_p = fit.filter_time_constant(AC_FREQUENCIES, low_pass(first), low_pass(second))
        assert tau == pytest.approx(21.5e-6, rel=1e-9)
        assert (tau_n, tau_p) == pytest.approx((first, second), rel=1e-9)
    with pytest.raises(fit.FitError, match="differ"):
        fit.filter_time_constant(AC_FREQUENCIES, low_pass(22e-6), low_pass(40e-6))


@pytest.mark.parametrize("amplitude, tau", [(-80e6, 46e-9), (80e6, 46e-9), (-80e6, 92e-9)])
def test_exponential_fit_known_answer(amplitude, tau):
    times = np.arange(5e-9, 220e-9, 5e-9)
    final, fitted_amplitude, fitted_tau, misfit = fit.exponential_fit(
        times, 818e6 + amplitude * np.exp(-times / tau), "test")
    assert fitted_tau == pytest.approx(tau, rel=1e-5)
    assert (final, fitted_amplitude) == pytest.approx((818e6, amplitude), rel=1e-5)
    assert misfit < 1e3


def test_exponential_fit_refuses_too_few_samples_or_no_decay():
    times = np.arange(5e-9, 30e-9, 5e-9)
    with pytest.raises(fit.FitError, match="samples"):
        fit.exponential_fit(times, 818e6 - 80e6 * np.exp(-times / 46e-9), "test")
    times = np.arange(5e-9, 220e-9, 5e-9)
    with pytest.raises(fit.FitError, match="search's end"):
        fit.exponential_fit(times, 818e6 + 1e5 * times / 220e-9, "test")


def test_filtered_share_known_answer_both_ways():
    assert fit.filtered_share(700e6, 720e6, 800e6, 0.0, 22e-6) == pytest.approx(0.8, rel=1e-12)
    assert fit.filtered_share(800e6, 780e6, 700e6, 0.0, 22e-6) == pytest.approx(0.8, rel=1e-12)
    # 2.2 us into the RC the filtered part has moved by 1 - exp(-0.1)
    after = 800e6 - 0.8 * 100e6 * math.exp(-0.1)
    assert fit.filtered_share(700e6, after, 800e6, 2.2e-6, 22e-6) == pytest.approx(0.8, rel=1e-12)


@pytest.mark.parametrize("after, settled", [(810e6, 800e6), (690e6, 800e6), (700.5e6, 701e6)],
                         ids=["past_the_settled", "behind_the_start", "no_step"])
def test_filtered_share_refuses_a_wrong_sign_or_no_step(after, settled):
    with pytest.raises(fit.FitError):
        fit.filtered_share(700e6, after, settled, 0.0, 22e-6)


def band_step_edges(share, bypass_tau, filter_tau=22e-6, low=719.6e6, high=818.7e6):
    """Rising edges of a ring stepped from band 3 to 4 as the band filter run steps it."""
    def settling(t):
        return share * (high - low) * math.exp(-(t - fit.FILTER_STEP) / filter_tau)

    def frequency(t):
        if t < fit.FILTER_STEP:
            return low
        if t < fit.FILTER_HOLD:
            return high - settling(t)
        return high - settling(fit.FILTER_HOLD) * math.exp(-(t - fit.FILTER_HOLD) / bypass_tau)

    return ring_edges(frequency, fit.FILTER_STOP)


@pytest.mark.parametrize("share, bypass_tau", [(0.79, 46e-9), (0.6, 23e-9)])
def test_band_filter_figures_known_answer(share, bypass_tau):
    figures = fit.band_filter_figures(band_step_edges(share, bypass_tau), 719.6e6, 818.7e6, 22e-6)
    assert figures["share"] == pytest.approx(share, abs=5e-4)
    assert figures["bypass_tau_s"] == pytest.approx(bypass_tau, rel=0.005)
    assert figures["settled_hz"] == pytest.approx(818.7e6, rel=1e-4)


def test_band_filter_figures_refuse_a_run_off_the_table_or_cut_short():
    edges = band_step_edges(0.79, 46e-9)
    with pytest.raises(fit.FitError, match="ring table"):
        fit.band_filter_figures(edges, 719.6e6 * 1.02, 818.7e6, 22e-6)
    with pytest.raises(fit.FitError):
        fit.band_filter_figures(edges[edges < 80e-9], 719.6e6, 818.7e6, 22e-6)


def write_band_filter_run(folder, share=0.79, vdd=1.8):
    edges = band_step_edges(share, 46e-9)
    time = np.sort(np.concatenate([edges, edges + 0.3e-9, edges - 0.3e-9]))
    level = np.where(np.isin(time, edges), vdd / 2, 0.0)
    level[np.isin(time, edges + 0.3e-9)] = vdd
    (folder / fit.BAND_FILTER_WAVES).write_text(
        "time v(ring)\n" + "".join(f"{t:.15e} {v:.6f}\n" for t, v in zip(time, level)))
    vbn, vbp = low_pass(22.6e-6), low_pass(21.5e-6)
    (folder / fit.BAND_FILTER_AC).write_text("frequency vbn_re vbn_im vbp_re vbp_im\n" + "".join(
        f"{f:.6e} {n.real:.9e} {n.imag:.9e} {p.real:.9e} {p.imag:.9e}\n"
        for f, n, p in zip(AC_FREQUENCIES, vbn, vbp)))


def band_filter_table():
    table = {band: [0.0] * fit.POINTS for band in fit.BANDS}
    table[3][fit.POINTS // 2] = 719.6e6
    table[4][fit.POINTS // 2] = 818.7e6
    return table


def test_band_filter_results_from_the_run_files(tmp_path):
    write_band_filter_run(tmp_path)
    figures = fit.band_filter_results(tmp_path, 1.8, band_filter_table())
    assert figures["filter_tau_s"] == pytest.approx(22.05e-6, rel=1e-6)
    assert figures["share"] == pytest.approx(0.79, abs=5e-4)
    assert figures["bypass_tau_s"] == pytest.approx(46e-9, rel=0.005)


@pytest.mark.parametrize("damage", ["no_ac", "garbled_ac", "no_waves"])
def test_band_filter_results_refuse_a_missing_or_garbled_file(tmp_path, damage):
    write_band_filter_run(tmp_path)
    if damage == "no_ac":
        (tmp_path / fit.BAND_FILTER_AC).unlink()
    elif damage == "garbled_ac":
        path = tmp_path / fit.BAND_FILTER_AC
        path.write_text(path.read_text().replace("e-0", "x-0", 1))
    else:
        (tmp_path / fit.BAND_FILTER_WAVES).unlink()
    with pytest.raises((fit.FitError, WaveformError)):
        fit.band_filter_results(tmp_path, 1.8, band_filter_table())


def test_band_filter_deck_steps_the_band_then_raises_hold():
    env = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice", "SIGNOFF_VDD": "1.8"}
    deck = fit.band_filter_deck(env, 22e-12, "ac.txt", "waves.txt").splitlines()
    assert deck[0].startswith("Band filters")
    assert f"Vhold hold_src 0 pwl(0 0 {fit.FILTER_HOLD:.6e} 0 {fit.FILTER_HOLD + 100e-12:.6e} 1.8)" in deck
    # band 3 is 011 and band 4 is 100
    for index, (before, after) in enumerate([(1.8, 0.0), (1.8, 0.0), (0.0, 1.8)]):
        assert (f"Vband{index} band{index}_src 0 pwl(0 {before} {fit.FILTER_STEP:.6e} {before} "
                f"{fit.FILTER_STEP + 100e-12:.6e} {after})") in deck
    assert "Xvco vctrl band0 band1 band2 ibias_ring pd hold ring vdd 0 ring_vco" in deck
    assert deck.index("ac dec 5 100 1meg") < deck.index("tran 2.200e-11 3.100000e-07 0 2.200e-11")


# ---------------------------------------------------------------- filter, delays and settling

def test_filter_fit_recovers_the_elements():
    frequency = np.logspace(4, 8, 41)
    s = 2j * np.pi * frequency
    admittance = s * 2e-12 + s * 40e-12 / (1 + s * 13e3 * 40e-12)
    r, c1, c2, error = fit.fit_filter(frequency, admittance)
    assert (r, c1, c2) == pytest.approx((13e3, 40e-12, 2e-12), rel=1e-6)
    assert error < 1e-6


def test_filter_fit_follows_half_the_resistor():
    frequency = np.logspace(4, 8, 41)
    s = 2j * np.pi * frequency
    admittance = s * 2e-12 + s * 40e-12 / (1 + s * 6.5e3 * 40e-12)
    assert fit.fit_filter(frequency, admittance)[0] == pytest.approx(6.5e3, rel=1e-6)


def test_filter_fit_refuses_a_plain_capacitor():
    frequency = np.logspace(4, 8, 41)
    with pytest.raises(fit.FitError):
        fit.fit_filter(frequency, 2j * np.pi * frequency * 42e-12 + 1e-3)


def square(time, edges, width, vdd=1.8):
    value = np.zeros_like(time)
    for edge in edges:
        value[(time >= edge) & (time < edge + width)] = vdd
    return value


def test_edge_delay_known_answer():
    time = np.arange(0, 40e-9, 1e-12)
    ref = square(time, [2e-9, 22e-9], 10e-9)
    delayed = square(time, [3.2e-9, 23.2e-9], 10e-9)
    assert fit.edge_delay(time, ref, delayed, 0.9, [2e-9, 22e-9]) == pytest.approx(1.2e-9, abs=2e-12)


def test_edge_delay_refuses_an_inverted_copy():
    time = np.arange(0, 40e-9, 1e-12)
    ref = square(time, [2e-9, 22e-9], 10e-9)
    inverted = 1.8 - square(time, [3.2e-9, 23.2e-9], 10e-9)
    with pytest.raises(fit.FitError):
        fit.edge_delay(time, ref, inverted, 0.9, [2e-9, 22e-9])


def start_up_record(ring_tau, vddp_tau, pump_tau, vctrl_tau=40e-9):
    # supply ramped over 1 us, pd released at 1.1 us, each output an exponential from there
    time = np.arange(0, 2.3e-6, 0.5e-9)
    vdd = np.clip(time / 1e-6, 0, 1) * 1.8
    after = np.clip(time - 1.1e-6, 0, None)
    return {
        "time": time,
        "v(vdd)": vdd,
        "v(pd)": np.where(time < 1.1e-6, vdd, 0.0),
        "v(vddp)": 1.35 - 0.25 * np.exp(-after / vddp_tau),
        "ring_a": 20e-6 * (1 - np.exp(-after / ring_tau)),
        "pump_a": 10e-6 * (1 - np.exp(-after / pump_tau)),
        "v(vctrl)": 0.9 * (1 - np.exp(-after / vctrl_tau)),
    }


def test_bias_settle_takes_the_latest_output():
    for taus, latest in (((50e-9, 30e-9, 80e-9), 80e-9), ((80e-9, 30e-9, 50e-9), 80e-9),
                         ((50e-9, 30e-9, 40e-9, 80e-9), 80e-9)):
        settled, ring = fit.bias_settle(start_up_record(*taus))
        assert settled == pytest.approx(latest * math.log(50), rel=0.01)
        assert ring == pytest.approx(20e-6, rel=1e-6)


def test_bias_settle_refuses_a_dead_output():
    record = start_up_record(50e-9, 30e-9, 80e-9)
    record["pump_a"] = np.zeros_like(record["time"])
    with pytest.raises(fit.FitError, match="pump"):
        fit.bias_settle(record)
    del record["v(vddp)"]
    with pytest.raises(fit.FitError, match="no column"):
        fit.bias_settle(record)


def test_bias_deck_is_the_start_up_bench_on_the_corner(tmp_path):
    env = {"SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice")}
    bench = fit.STARTUP_DECK.read_text().splitlines()
    deck = fit.bias_deck(env).splitlines()
    assert deck[0] == bench[0]
    assert deck[1:3] == [f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}"]
    assert deck[3:] == bench[1:]
    assert any(line.startswith("tran ") and line.endswith(" uic") for line in deck)


def test_pulse_known_answer():
    time = np.arange(0, 30e-9, 1e-12)
    value = square(time, [2e-9, 22e-9], 0.45e-9)
    rise, fall = fit.pulse(time, value, 0.9, 21e-9)
    assert rise == pytest.approx(22e-9, abs=2e-12)
    assert fall - rise == pytest.approx(0.45e-9, abs=2e-12)
    with pytest.raises(fit.FitError):
        fit.pulse(time, value, 0.9, 1e-9)


# ---------------------------------------------------------------- environment and logs

def test_environment_needs_every_variable(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    full = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(header), "SIGNOFF_DIR": str(tmp_path),
            "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27"}
    assert fit.environment(full)["SIGNOFF_CORNER"] == "tt"
    for name in full:
        with pytest.raises(fit.FitError):
            fit.environment({key: value for key, value in full.items() if key != name})
    with pytest.raises(fit.FitError):
        fit.environment({**full, "SIGNOFF_VDD": "high"})
    with pytest.raises(fit.FitError):
        fit.environment({**full, "SIGNOFF_NETLIST": str(tmp_path / "none.spice")})


def test_log_errors_catch_failures_and_pass_failed_measures():
    text = "\n".join([
        "Warning: redefinition of .subckt sky130_fd_sc_hd__inv_1, ignored",
        "Error: measure  second  (WHEN) : out of interval",
        "meas tran first when v(fb)=0.9 rise=1 failed!",
        "doAnalyses: TRAN:  Timestep too small; time = 1e-9",
    ])
    errors = fit.log_errors(text)
    assert len(errors) == 1 and "Timestep too small" in errors[0]
    assert fit.log_errors("Error: unknown subckt: xwindow lock_window")


def test_netlist_defines_follows_includes(tmp_path):
    block = tmp_path / "lock_window.spice"
    block.write_text(".subckt lock_window ref fb up dn late early vdd vss\n.ends\n")
    top = tmp_path / "netlist.spice"
    top.write_text(f".include {block}\n")
    assert fit.netlist_defines(top, "lock_window")
    assert not fit.netlist_defines(top, "vhold_gen")


# ---------------------------------------------------------------- lock time from a phase record

def phase_record(tau=1.2e-6, start=3e-6, first=20e-9, stop=12e-6, initial=5e-9):
    times = np.arange(first, stop, 20e-9)
    errors = np.where(times < start, initial, initial * np.exp(-(times - start) / tau))
    return times, errors


def test_lock_time_known_answer():
    times, errors = phase_record()
    # 5 ns decays below 50 ps after tau ln(100) = 5.53 us, at the next edge
    expected = times[np.nonzero(np.abs(errors) >= 50e-12)[0][-1] + 1]
    assert expected == pytest.approx(3e-6 + 1.2e-6 * math.log(100), abs=20e-9)
    assert loop.lock_time(times, errors, 0.0, 12e-6) == pytest.approx(expected)
    assert loop.lock_time(times, -errors, 0.0, 12e-6) == pytest.approx(expected)


def test_lock_time_counts_from_t0():
    times, errors = phase_record()
    assert loop.lock_time(times, errors, 1e-9, 12e-6) == pytest.approx(loop.lock_time(times, errors, 0.0, 12e-6) - 1e-9)


def test_lock_time_takes_the_last_excursion():
    times, errors = phase_record()
    errors = errors.copy()
    late = np.argmin(np.abs(times - 10e-6))
    errors[late] = 60e-12
    assert loop.lock_time(times, errors, 0.0, 12e-6) == pytest.approx(times[late + 1])


def test_an_edge_without_feedback_counts_as_outside():
    times, errors = phase_record()
    errors = errors.copy()
    late = np.argmin(np.abs(times - 9e-6))
    errors[late] = np.nan
    assert loop.lock_time(times, errors, 0.0, 12e-6) == pytest.approx(times[late + 1])


def test_lock_time_fails_when_never_settled_or_cut_short():
    times, errors = phase_record(tau=5e-6)
    with pytest.raises(loop.LoopError):
        loop.lock_time(times, errors, 0.0, 12e-6)
    times, errors = phase_record()
    with pytest.raises(loop.LoopError):
        loop.lock_time(times, errors, 0.0, 12e-6, hold=4e-6)
    with pytest.raises(loop.LoopError):
        loop.lock_time(times[:400], errors[:400], 0.0, 12e-6)


def test_record_reader(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text("time_s phase_error_s vctrl_v ring_hz band state locked hold\n"
                    "2.0e-8 1e-9 0.9 9.5e8 4 3 0 1\n"
                    "4.0e-8 2e-11 0.9 9.5e8 4 4 1 0\n"
                    "6.0e-8 nan 0.9 9.5e8 4 4 1 0\n")
    record = loop.read_record(path)
    assert record["phase_error_s"][1] == pytest.approx(2e-11)
    assert np.isnan(record["phase_error_s"][2])
    assert record["locked"][1] == 1
    assert list(record["hold"]) == [1, 0, 0]


@pytest.mark.parametrize("text", [
    "",
    "time phase vctrl ring band state locked hold\n1 2 3 4 5 6 7 8\n2 2 3 4 5 6 7 8\n",
    "time_s phase_error_s vctrl_v ring_hz band state locked hold\n2e-8 1e-9 0.9 9.5e8 4 3 0\n4e-8 0 0 0 0 0 0 0\n",
    "time_s phase_error_s vctrl_v ring_hz band state locked hold\n2e-8 x 0.9 9.5e8 4 3 0 1\n4e-8 0 0 0 0 0 0 0\n",
    "time_s phase_error_s vctrl_v ring_hz band state locked hold\n4e-8 0 0.9 9.5e8 4 3 0 1\n2e-8 0 0 0 0 0 0 0\n",
    "time_s phase_error_s vctrl_v ring_hz band state locked hold\n2e-8 0 nan 9.5e8 4 3 0 1\n4e-8 0 0 0 0 0 0 0\n",
    "time_s phase_error_s vctrl_v ring_hz band state locked hold\n2e-8 inf 0.9 9.5e8 4 3 0 1\n4e-8 0 0 0 0 0 0 0\n",
], ids=["empty", "header", "short_row", "garbled", "backwards", "nan", "infinite"])
def test_record_reader_refuses_bad_input(tmp_path, text):
    path = tmp_path / "record.txt"
    path.write_text(text)
    with pytest.raises(loop.LoopError):
        loop.read_record(path)
