import numpy as np
import pytest

from measure import filter as loop_filter
from measure.filter import FilterError


def admittance(frequency, r=13e3, c1=40e-12, c2=2e-12):
    s = 2j * np.pi * frequency
    return s * c2 + s * c1 / (1 + s * r * c1)


def write_table(path, frequency, y):
    rows = ["frequency yr yi"] + [f"{f:.6e} {v.real:.9e} {v.imag:.9e}" for f, v in zip(frequency, y)]
    path.write_text("\n".join(rows) + "\n")


def figures(text):
    return {key.strip(): float(value) for key, value in
            (line.split("=") for line in text.splitlines() if "=" in line)}


FREQUENCY = np.logspace(4, 8, 41)


def test_bench_prints_the_elements(tmp_path, capsys):
    write_table(tmp_path / "filter.txt", FREQUENCY, admittance(FREQUENCY))
    assert loop_filter.main([str(tmp_path)]) == 0
    found = figures(capsys.readouterr().out)
    assert found["r_kohm"] == pytest.approx(13.0, rel=1e-4)
    assert found["c1_pf"] == pytest.approx(40.0, rel=1e-4)
    assert found["c2_pf"] == pytest.approx(2.0, rel=1e-4)
    assert found["zero_khz"] == pytest.approx(1 / (2 * np.pi * 13e3 * 40e-12) / 1e3, rel=1e-3)
    assert found["pole_mhz"] == pytest.approx(42 / (2 * np.pi * 13e3 * 40e-12 * 2) / 1e9 * 1e3, rel=1e-3)


def test_half_the_resistor_reads_half(tmp_path, capsys):
    write_table(tmp_path / "filter.txt", FREQUENCY, admittance(FREQUENCY, r=6.5e3))
    assert loop_filter.main([str(tmp_path)]) == 0
    assert figures(capsys.readouterr().out)["r_kohm"] == pytest.approx(6.5, rel=1e-4)


def test_capacitors_are_not_swapped():
    r, c1, c2, _ = loop_filter.fit(FREQUENCY, admittance(FREQUENCY, c1=2e-12, c2=40e-12))
    assert (c1, c2) == pytest.approx((2e-12, 40e-12), rel=1e-6)


def test_missing_table_fails(tmp_path, capsys):
    assert loop_filter.main([str(tmp_path)]) == 1
    assert "no such table" in capsys.readouterr().err


def test_garbled_table_fails(tmp_path):
    (tmp_path / "filter.txt").write_text("frequency yr yi\n1e4 2e-9 x\n2e4 1e-9 1e-9\n3e4 1e-9 1e-9\n")
    with pytest.raises(FilterError, match="not a number"):
        loop_filter.read_table(tmp_path / "filter.txt")
    (tmp_path / "filter.txt").write_text("frequency yr\n1e4 2e-9\n")
    with pytest.raises(FilterError, match="header"):
        loop_filter.read_table(tmp_path / "filter.txt")


def test_a_plain_capacitor_does_not_fit():
    with pytest.raises(FilterError):
        loop_filter.fit(FREQUENCY, 2j * np.pi * FREQUENCY * 42e-12 + 1e-3)
