import numpy as np
import pytest

from measure.wave import WaveformError, crossings, read_wrdata


def write(path, text):
    path.write_text(text)
    return path


def test_crossings_of_a_ramp_are_exact():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert crossings(time, value, 0.25, "rise") == pytest.approx([0.25, 2.25])
    assert crossings(time, value, 0.25, "fall") == pytest.approx([1.75, 3.75])


def test_rise_and_fall_are_not_swapped():
    time = np.array([0.0, 1.0, 2.0])
    value = np.array([1.0, 0.0, 0.0])
    assert len(crossings(time, value, 0.5, "rise")) == 0
    assert crossings(time, value, 0.5, "fall") == pytest.approx([0.5])


def test_reads_named_columns(tmp_path):
    path = write(tmp_path / "w.txt", " time v(a) v(b)\n 0 0 1\n 1e-9 1.8 0.5\n")
    columns = read_wrdata(path, ["v(a)", "v(b)"])
    assert columns["v(a)"][1] == pytest.approx(1.8)
    assert columns["time"][1] == pytest.approx(1e-9)


@pytest.mark.parametrize(
    "text",
    [
        "",
        " v(a) time\n 0 0\n 1 1\n",
        " time v(a)\n 0 0\n 1\n",
        " time v(a)\n 0 0\n 1 x\n",
        " time v(a)\n 0 0\n",
        " time v(a)\n 1 0\n 0 1\n",
        " time v(a)\n 0 0\n 1 nan\n",
    ],
)
def test_garbled_files_fail(tmp_path, text):
    with pytest.raises(WaveformError):
        read_wrdata(write(tmp_path / "w.txt", text))


def test_missing_file_and_column_fail(tmp_path):
    with pytest.raises(WaveformError, match="no such"):
        read_wrdata(tmp_path / "none.txt")
    path = write(tmp_path / "w.txt", " time v(a)\n 0 0\n 1 1\n")
    with pytest.raises(WaveformError, match="no column v\\(b\\)"):
        read_wrdata(path, ["v(b)"])
