import numpy as np
import pytest

from measure.lock import average_power, correction, count_errors, drift, feedback_frequency, lock_error, main
from measure.wave import WaveformError

PERIOD = 20e-9


def edges(count, offset=0.0):
    return np.arange(1, count + 1) * PERIOD + offset


def test_known_phase_error_is_recovered():
    worst, offset, moved = lock_error(edges(20), edges(20, 30e-12), last=8)
    assert worst == pytest.approx(30e-12, abs=1e-15)
    assert offset == pytest.approx(30e-12, abs=1e-15)
    assert moved == pytest.approx(0, abs=1e-16)


def test_sign_follows_which_edge_leads():
    _, lagging, _ = lock_error(edges(20), edges(20, 30e-12), last=8)
    _, leading, _ = lock_error(edges(20), edges(20, -30e-12), last=8)
    assert lagging == pytest.approx(30e-12, abs=1e-15)
    assert leading == pytest.approx(-30e-12, abs=1e-15)


def test_twice_the_error_reads_twice():
    worst, _, _ = lock_error(edges(20), edges(20, 60e-12), last=8)
    assert worst == pytest.approx(60e-12, abs=1e-15)


# palindromes, so that the straight line through them is flat
@pytest.mark.parametrize("late", [[10e-12, -40e-12, -40e-12, 10e-12] * 2, [-40e-12, 10e-12, 10e-12, -40e-12] * 2])
def test_worst_is_found_in_either_order(late):
    fb = edges(20)
    fb[-8:] += np.array(late)
    worst, _, _ = lock_error(edges(20), fb, last=8)
    assert worst == pytest.approx(40e-12, abs=1e-15)


def test_only_the_last_cycles_count():
    fb = edges(20)
    fb[:5] += 2e-9
    worst, _, _ = lock_error(edges(20), fb, last=8)
    assert worst == pytest.approx(0, abs=1e-15)


def test_missing_feedback_edge_fails():
    fb = np.delete(edges(20), 16)
    with pytest.raises(WaveformError, match="no feedback edge"):
        lock_error(edges(20), fb, last=8)


def test_too_short_a_record_fails():
    with pytest.raises(WaveformError, match="to judge"):
        lock_error(edges(5), edges(5), last=8)


def ramp(slope, count=20, offset=10e-12):
    return edges(count) + offset + slope * np.arange(count)


def test_drift_of_a_straight_ramp():
    assert drift(np.arange(8) * 0.5e-12) == pytest.approx(3.5e-12, rel=1e-9)
    assert drift(-np.arange(8) * 0.5e-12) == pytest.approx(-3.5e-12, rel=1e-9)
    assert drift(np.full(8, 7e-12)) == pytest.approx(0, abs=1e-18)


def test_drift_ignores_a_symmetric_ripple():
    ripple = np.array([1, -1, -1, 1, 1, -1, -1, 1]) * 3e-12
    assert drift(ripple + 5e-12) == pytest.approx(0, abs=1e-18)


@pytest.mark.parametrize("slope", [1e-12, -1e-12])
def test_a_record_still_moving_fails_either_way(slope):
    with pytest.raises(WaveformError, match="not settled"):
        lock_error(edges(20), ramp(slope), last=8)


def test_a_slow_enough_drift_passes_and_is_reported():
    worst, _, moved = lock_error(edges(20), ramp(0.2e-12), last=8)
    assert moved == pytest.approx(1.4e-12, rel=1e-6)
    assert worst == pytest.approx(10e-12 + 0.2e-12 * 19, rel=1e-6)


def test_drift_needs_three_cycles():
    with pytest.raises(WaveformError, match="three cycles"):
        drift([1e-12, 2e-12])


def test_correction_of_a_lagging_feedback():
    fb = edges(12) + 200e-12 * 0.8 ** np.arange(12)
    moved, first, last = correction(edges(12), fb, 10)
    assert first == pytest.approx(200e-12, rel=1e-6)
    assert last == pytest.approx(200e-12 * 0.8 ** 9, rel=1e-6)
    assert moved == pytest.approx(first - last, rel=1e-6)


def test_correction_of_a_leading_feedback_is_also_positive():
    fb = edges(12) - 200e-12 * 0.8 ** np.arange(12)
    moved, _, _ = correction(edges(12), fb, 10)
    assert moved == pytest.approx(200e-12 * (1 - 0.8 ** 9), rel=1e-6)


def test_a_growing_error_is_a_wrong_correction():
    fb = edges(12) + 100e-12 * 1.1 ** np.arange(12)
    moved, _, _ = correction(edges(12), fb, 10)
    assert moved < 0
    assert moved == pytest.approx(-100e-12 * (1.1 ** 9 - 1), rel=1e-6)


def test_correction_needs_its_cycles():
    with pytest.raises(WaveformError, match="needed for the correction"):
        correction(edges(5), edges(5, 1e-10), 10)


def test_feedback_frequency_from_the_last_period():
    # 19 ring cycles a period: 950 MHz, then 960 MHz in the period that ends near 39.8 ns
    fb = np.array([0.0, 20e-9, 20e-9 + 19 / 960e6, 60e-9])
    assert feedback_frequency(fb, 45e-9, 19) == pytest.approx(960e6, rel=1e-12)
    assert feedback_frequency(fb, 25e-9, 19) == pytest.approx(950e6, rel=1e-12)
    assert feedback_frequency(fb, 45e-9, 38) == pytest.approx(1920e6, rel=1e-12)


def test_feedback_frequency_needs_two_edges_in_order():
    with pytest.raises(WaveformError, match="fewer than two"):
        feedback_frequency(np.array([0.0, 20e-9]), 10e-9, 19)
    with pytest.raises(WaveformError, match="out of order"):
        feedback_frequency(np.array([20e-9, 0.0]), 30e-9, 19)


def test_counts():
    ring = np.arange(0, 19 * 10) * PERIOD / 19 + 1e-12
    fb = ring[::19][:10] + 5e-12
    assert count_errors(ring, fb, 19)[0] == 0
    assert count_errors(ring, fb, 18)[0] == 9
    short = np.delete(ring, 30)
    assert count_errors(short, fb, 19)[0] == 1


def test_power_of_a_constant_current():
    time = np.linspace(0, 1e-6, 101)
    assert average_power(time, np.full(101, 2e-3), 1.8, 0.2e-6, 0.7e-6) == pytest.approx(3.6e-3)
    with pytest.raises(WaveformError):
        average_power(time, np.full(101, 2e-3), 1.8, 0.5e-6, 2e-6)


def square(time, period, delay, vdd=1.8, duty=0.5, ramp=40e-12):
    """Clock with linear edges of the given ramp, crossing vdd/2 at delay + k period; duty under 0.5."""
    to_rise = (time - delay + period / 2) % period - period / 2
    to_fall = (time - delay - duty * period + period / 2) % period - period / 2
    rising = np.clip(to_rise / ramp + 0.5, 0, 1)
    falling = np.clip(0.5 - to_fall / ramp, 0, 1)
    return vdd * np.where(time >= delay - ramp, np.minimum(rising, falling), 0.0)


def write_run(path, fb_delay=25e-12):
    time = np.arange(0, 400e-9, 2e-12)
    ring_period = PERIOD / 19
    columns = {
        "v(ref)": square(time, PERIOD, 10e-9, duty=0.4),
        "v(fb)": square(time, PERIOD, 10e-9 + fb_delay, duty=0.25),
        "v(ring)": square(time, ring_period, 10e-9 + fb_delay - 0.3 * ring_period, duty=0.4),
        "i(vdd)": np.full(len(time), 1e-3),
    }
    lines = [" time " + " ".join(columns)]
    for index, t in enumerate(time):
        lines.append(" ".join(f"{value:.12e}" for value in [t] + [c[index] for c in columns.values()]))
    path.write_text("\n".join(lines) + "\n")
    return path


def test_command_on_a_synthetic_run(tmp_path, capsys):
    path = write_run(tmp_path / "loop.txt")
    assert main([str(path), "--vdd", "1.8", "--ring", "v(ring)", "--modulus", "19", "--supply", "i(vdd)",
                 "--last", "8"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["lock_drift_ps"]) == pytest.approx(0, abs=0.01)
    assert float(figures["lock_error_ps"]) == pytest.approx(25, abs=0.01)
    assert float(figures["lock_offset_ps"]) == pytest.approx(25, abs=0.01)
    assert int(figures["count_errors"]) == 0
    assert float(figures["power_mw"]) == pytest.approx(1.8, rel=1e-6)


def test_command_fails_on_missing_or_garbled_input(tmp_path, capsys):
    assert main([str(tmp_path / "none.txt"), "--vdd", "1.8", "--last", "8"]) == 1
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" time v(ref) v(fb)\n 0 0 0\n 1e-9 1.8\n")
    assert main([str(garbled), "--vdd", "1.8", "--last", "8"]) == 1
    assert "measure.lock" in capsys.readouterr().err


def test_command_asks_for_something_to_measure(tmp_path, capsys):
    path = write_run(tmp_path / "loop.txt")
    assert main([str(path), "--vdd", "1.8"]) == 1
    assert main([str(path), "--vdd", "1.8", "--ring", "v(ring)"]) == 1
    assert "measure.lock" in capsys.readouterr().err
