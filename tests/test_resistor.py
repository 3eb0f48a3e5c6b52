import pytest

from measure import resistor
from measure.table import TableError


def write(tmp_path, rows, header="resistor temp_c ohms"):
    path = tmp_path / resistor.TABLE
    path.write_text(header + "\n" + "".join(f"{r} {t} {o}\n" for r, t, o in rows))
    return tmp_path


def card_rows(scale=1.0, resistor_number=1, ohms=10e3):
    # a resistor whose coefficients are the card's times scale
    rows = []
    for temp in resistor.TEMPERATURES:
        factor = resistor.card_factor(temp, resistor.TC1 * scale, resistor.TC2 * scale)
        rows.append((resistor_number, temp, ohms * factor))
    return rows


def run(folder, capsys):
    code = resistor.main([str(folder)])
    out = capsys.readouterr()
    figures = dict(line.split(" = ") for line in out.out.splitlines() if " = " in line)
    return code, {name: float(value) for name, value in figures.items()}, out.err


def test_card_ratios_are_known():
    # 1 + 0.514e-3 * 95 + 1.22e-6 * 95^2 over 1 - 0.514e-3 * 3 + 1.22e-6 * 9
    assert resistor.card_ratio(125) == pytest.approx(1.05984 / 0.99847, rel=1e-4)
    assert resistor.card_ratio(-40) == pytest.approx(0.97000 / 0.99847, rel=1e-3)
    assert resistor.card_ratio(27) == 1


def test_a_resistor_on_the_card_reads_no_error(tmp_path, capsys):
    code, figures, _ = run(write(tmp_path, card_rows()), capsys)
    assert code == 0
    assert figures["tc_error_pct"] == pytest.approx(0, abs=1e-3)
    assert figures["ratio_hot"] == pytest.approx(1.0615, abs=1e-4)
    assert figures["ratio_cold"] == pytest.approx(0.9715, abs=1e-4)


def test_a_flat_resistor_fails_the_row(tmp_path, capsys):
    rows = [(1, temp, 10e3) for temp in resistor.TEMPERATURES]
    _, figures, _ = run(write(tmp_path, rows), capsys)
    assert figures["tc_error_pct"] == pytest.approx(100 * (1 / resistor.card_ratio(125) - 1) * -1, rel=1e-3)
    assert figures["tc_error_pct"] > 2


def test_a_doubled_or_reversed_coefficient_fails_the_row(tmp_path, capsys):
    _, doubled, _ = run(write(tmp_path, card_rows(scale=2)), capsys)
    assert doubled["tc_error_pct"] > 2
    _, reversed_, _ = run(write(tmp_path, card_rows(scale=-1)), capsys)
    assert reversed_["tc_error_pct"] > 2


def test_the_worst_resistor_is_taken_in_either_order(tmp_path, capsys):
    good, flat = card_rows(resistor_number=1), [(2, temp, 5e3) for temp in resistor.TEMPERATURES]
    _, first, _ = run(write(tmp_path, good + flat), capsys)
    flat, good = [(1, temp, 5e3) for temp in resistor.TEMPERATURES], card_rows(resistor_number=2)
    _, second, _ = run(write(tmp_path, flat + good), capsys)
    assert first["tc_error_pct"] == pytest.approx(second["tc_error_pct"])
    assert first["tc_error_pct"] > 5


def test_missing_or_garbled_tables_fail(tmp_path, capsys):
    code, figures, err = run(tmp_path, capsys)
    assert code == 1 and not figures and "no such table" in err
    rows = card_rows()[:2]
    code, figures, err = run(write(tmp_path, rows), capsys)
    assert code == 1 and not figures and "no value at 125 C" in err
    code, _, err = run(write(tmp_path, card_rows() + card_rows()[:1]), capsys)
    assert code == 1 and "appears twice" in err
    code, _, err = run(write(tmp_path, [(1, 85, 1e3)] + card_rows()), capsys)
    assert code == 1 and "85 C" in err
    code, _, err = run(write(tmp_path, card_rows(), header="resistor temp ohms"), capsys)
    assert code == 1 and "header" in err
    with pytest.raises(TableError, match="reads -1"):
        resistor.read_table(write(tmp_path, [(1, 27, -1)]) / resistor.TABLE)
