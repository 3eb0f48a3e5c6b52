import numpy as np
import pytest

from measure.step import MODEL_COLUMNS, main, read_model_record, step_error, whole_step_error
from measure.wave import WaveformError

PERIOD = 20e-9


def response(count=40, step=500e-12):
    cycle = np.arange(count)
    return step * np.exp(-cycle / 6) * np.cos(cycle / 5)


def test_identical_responses_agree():
    share, _, peak = step_error(response(), response(), 40)
    assert share == pytest.approx(0, abs=1e-12)
    assert peak == pytest.approx(500e-12)


def test_a_response_ten_percent_large_reads_ten_percent():
    share, worst, _ = step_error(response(), 1.1 * response(), 40)
    assert share == pytest.approx(10, rel=1e-9)
    assert worst == 0


def test_a_response_of_the_wrong_sign_reads_two_hundred_percent():
    share, _, _ = step_error(response(), -response(), 40)
    assert share == pytest.approx(200, rel=1e-9)


@pytest.mark.parametrize("order", [0, 1])
def test_the_largest_difference_is_found_in_either_order(order):
    model = response()
    bumps = [(5, 30e-12), (20, -60e-12)]
    for cycle, size in bumps if order else bumps[::-1]:
        model[cycle] += size
    share, worst, _ = step_error(response(), model, 40)
    assert worst == 20
    assert share == pytest.approx(12, rel=1e-9)


def test_only_the_compared_cycles_count():
    model = response()
    model[30] += 200e-12
    share, _, _ = step_error(response(), model, 30)
    assert share == pytest.approx(0, abs=1e-12)


def test_too_short_a_record_fails():
    with pytest.raises(WaveformError, match="compared"):
        step_error(response(20), response(), 30)


def ten_cycles(step=300e-12):
    # a quick correction, as the ten transistor cycles show it
    return step * np.exp(-np.arange(10) / 3)


def test_whole_share_is_of_the_step_not_of_the_difference():
    model = ten_cycles()
    model[4] += 30e-12
    share, worst, step = whole_step_error(ten_cycles(), model, 10)
    assert share == pytest.approx(10, rel=1e-9)
    assert worst == 4
    assert step == pytest.approx(300e-12)


def test_whole_share_of_a_step_twice_as_large_halves():
    model = 2 * ten_cycles()
    model[4] += 30e-12
    share, _, _ = whole_step_error(2 * ten_cycles(), model, 10)
    assert share == pytest.approx(5, rel=1e-9)


def test_whole_share_of_a_leading_step_keeps_its_sign():
    share, _, step = whole_step_error(-ten_cycles(), ten_cycles(), 10)
    assert step == pytest.approx(-300e-12)
    assert share == pytest.approx(200, rel=1e-9)


@pytest.mark.parametrize("order", [0, 1])
def test_whole_largest_difference_in_either_order(order):
    model = ten_cycles()
    bumps = [(2, 15e-12), (7, -45e-12)]
    for cycle, size in bumps if order else bumps[::-1]:
        model[cycle] += size
    share, worst, _ = whole_step_error(ten_cycles(), model, 10)
    assert (worst, share) == (7, pytest.approx(15, rel=1e-9))


def test_whole_needs_a_step_and_its_cycles():
    with pytest.raises(WaveformError, match="no step"):
        whole_step_error(np.zeros(10), ten_cycles(), 10)
    with pytest.raises(WaveformError, match="compared"):
        whole_step_error(ten_cycles()[:8], ten_cycles(), 10)


def write_model(path, errors, start=10e-9):
    lines = [" ".join(MODEL_COLUMNS)]
    for index, error in enumerate(errors):
        lines.append(f"{start + index * PERIOD:.12e} {error:.6e} 0.9 9.5e8 4 0 0 0")
    path.write_text("\n".join(lines) + "\n")
    return path


def square(time, delays, vdd=1.8, ramp=40e-12):
    # one short pulse at each delay
    value = np.zeros_like(time)
    for delay in delays:
        value = np.maximum(value, vdd * np.clip(np.minimum((time - delay) / ramp + 0.5, (delay + 5e-9 - time) / ramp + 0.5), 0, 1))
    return value


def write_wave(path, errors, start=10e-9):
    ref = start + np.arange(len(errors)) * PERIOD
    fb = ref + errors
    time = np.arange(0, ref[-1] + PERIOD, 5e-12)
    lines = [" time v(ref) v(fb)"]
    for t, r, f in zip(time, square(time, ref), square(time, fb)):
        lines.append(f" {t:.12e} {r:.6e} {f:.6e}")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_command_on_synthetic_records(tmp_path, capsys):
    errors = response(30)
    wave = write_wave(tmp_path / "settle.txt", errors)
    model = write_model(tmp_path / "model.txt", 0.9 * errors)
    assert main([str(wave), str(model), "--vdd", "1.8", "--after", "9e-9", "--cycles", "25"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["step_error_pct"]) == pytest.approx(10, abs=0.05)
    assert float(figures["step_peak_ps"]) == pytest.approx(500, abs=0.5)


def test_command_prints_the_whole_share(tmp_path, capsys):
    errors = ten_cycles()
    wave = write_wave(tmp_path / "loop.txt", errors)
    model = errors.copy()
    model[3] -= 60e-12
    record = write_model(tmp_path / "model.txt", model)
    assert main([str(wave), str(record), "--vdd", "1.8", "--after", "9e-9", "--cycles", "10", "--whole"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["whole_step_error_pct"]) == pytest.approx(20, abs=0.1)
    assert int(figures["whole_step_error_cycle"]) == 3
    assert float(figures["whole_step_ps"]) == pytest.approx(300, abs=0.5)
    assert "step_error_pct" not in figures


def test_command_fails_on_a_missing_or_garbled_model_record(tmp_path, capsys):
    wave = write_wave(tmp_path / "settle.txt", response(30))
    assert main([str(wave), str(tmp_path / "none.txt"), "--vdd", "1.8", "--after", "9e-9", "--cycles", "25"]) == 1
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" ".join(MODEL_COLUMNS) + "\n1e-8 5e-10 0.9 x 4 0 0 0\n")
    assert main([str(wave), str(garbled), "--vdd", "1.8", "--after", "9e-9", "--cycles", "25"]) == 1
    assert "measure.step" in capsys.readouterr().err


def test_model_record_header_and_order_are_checked(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text("time_s phase_error_s\n1e-8 1e-10\n")
    with pytest.raises(WaveformError, match="header"):
        read_model_record(path)
    write_model(path, [1e-10, 2e-10, 3e-10])
    lines = path.read_text().splitlines()
    path.write_text("\n".join([lines[0], lines[2], lines[1], lines[3]]) + "\n")
    with pytest.raises(WaveformError, match="out of order"):
        read_model_record(path)
