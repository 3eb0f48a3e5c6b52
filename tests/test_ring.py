import random

import pytest

from measure import ring
from measure.ring import TableError, figures, read_table

HEADER = "band point vctrl_v freq_mhz freq_late_mhz swing_v power_mw vdd_v"


def known_rows():
    """Band b starts at 500 + 60 b MHz and spans 100 MHz over 0.45 to 1.35 V."""
    rows = []
    for band in range(8):
        for point, (vctrl, offset) in enumerate(((0.45, 0), (0.9, 50), (1.35, 100))):
            mhz = 500 + 60 * band + offset
            power = 2.0 + 0.5 * band + 0.1 * point
            rows.append([str(band), str(point), f"{vctrl:g}", f"{mhz:g}", f"{mhz:g}", "1.75", f"{power:g}", "1.8"])
    return rows


@pytest.fixture
def known(tmp_path):
    return write(tmp_path / "known.txt", known_rows())


def write(path, rows, shuffle=None):
    rows = list(rows)
    if shuffle is not None:
        random.Random(shuffle).shuffle(rows)
    path.write_text("\n".join([HEADER] + [" ".join(fields) for fields in rows]) + "\n")
    return path


def set_frequency(rows, band, point, mhz):
    for fields in rows:
        if fields[0] == str(band) and fields[1] == str(point):
            fields[3] = fields[4] = f"{mhz:g}"


def test_known_table(known):
    # bands start 60 MHz apart and span 100 MHz each, so every pair shares 40%
    result = figures(read_table(known))
    assert result["fmin_mhz"] == pytest.approx(500)
    assert result["fmax_mhz"] == pytest.approx(1020)
    assert result["overlap_pct"] == pytest.approx(40)
    assert result["kappa_max_per_v"] == pytest.approx(100 / 0.9 / 550)
    assert result["kappa_min_per_v"] == pytest.approx(100 / 0.9 / 970)
    assert result["power_band7_mw"] == pytest.approx(5.7)


def test_gap_gives_a_negative_overlap(tmp_path):
    rows = known_rows()
    # band 4 moved up by 150 MHz: band 3 ends 110 MHz below band 4's start
    for point, offset in enumerate((0, 50, 100)):
        set_frequency(rows, 4, point, 740 + 150 + offset)
    result = figures(read_table(write(tmp_path / "t.txt", rows)))
    assert result["overlap_pct"] == pytest.approx(-110)


@pytest.mark.parametrize(
    "band1_span, band5_span, worst",
    [
        (80, 90, 100 * 20 / 80),  # pair 1-2 worst
        (90, 85, 100 * 25 / 85),  # pair 5-6 worst
    ],
)
@pytest.mark.parametrize("shuffle", [None, 1, 2])
def test_worst_pair_whatever_the_order(tmp_path, band1_span, band5_span, worst, shuffle):
    rows = known_rows()
    set_frequency(rows, 1, 2, 560 + band1_span)
    set_frequency(rows, 5, 2, 800 + band5_span)
    result = figures(read_table(write(tmp_path / "t.txt", rows, shuffle)))
    assert result["overlap_pct"] == pytest.approx(worst)


def test_rows_in_reverse_order_read_the_same(tmp_path, known):
    rows = known_rows()[::-1]
    assert figures(read_table(write(tmp_path / "t.txt", rows))) == figures(read_table(known))


def test_falling_frequency_is_an_error(tmp_path):
    rows = known_rows()
    set_frequency(rows, 3, 1, 800)
    with pytest.raises(TableError, match="band 3: frequency falls"):
        figures(read_table(write(tmp_path / "t.txt", rows)))


@pytest.mark.parametrize("band, point", [(0, 0), (7, 2), (4, 1)])
def test_missing_point_fails(tmp_path, band, point):
    rows = [fields for fields in known_rows() if (fields[0], fields[1]) != (str(band), str(point))]
    with pytest.raises(TableError, match=f"missing band {band} point {point}"):
        read_table(write(tmp_path / "t.txt", rows))


def test_missing_band_fails(tmp_path):
    rows = [fields for fields in known_rows() if fields[0] != "6"]
    with pytest.raises(TableError, match="missing band 6 point 0"):
        read_table(write(tmp_path / "t.txt", rows))


@pytest.mark.parametrize(
    "text",
    [
        "",
        "band point freq_mhz\n0 0 500\n",
        HEADER + "\n0 0 0.45 500 500 1.75 2\n",
        HEADER + "\n0 0 0.45 fivehundred 500 1.75 2 1.8\n",
        HEADER + "\n0 0 0.45 nan 500 1.75 2 1.8\n",
        HEADER + "\n8 0 0.45 500 500 1.75 2 1.8\n",
        HEADER + "\n0 0.5 0.45 500 500 1.75 2 1.8\n",
    ],
)
def test_garbled_table_fails(tmp_path, text):
    path = tmp_path / "t.txt"
    path.write_text(text)
    with pytest.raises(TableError):
        read_table(path)


def test_duplicate_row_fails(tmp_path):
    rows = known_rows()
    rows.append(list(rows[5]))
    with pytest.raises(TableError, match="twice"):
        read_table(write(tmp_path / "t.txt", rows))


def test_missing_file_fails(tmp_path):
    with pytest.raises(TableError, match="no such table"):
        read_table(tmp_path / "absent.txt")


@pytest.mark.parametrize(
    "column, value, message",
    [
        (3, "0", "no oscillation"),
        (4, "600", "not settled"),
        (5, "0.9", "swing"),
        (6, "-172.6", "false operating point"),
        (6, "0", "false operating point"),
    ],
)
def test_bad_point_fails(tmp_path, column, value, message):
    rows = known_rows()
    rows[3][column] = value
    with pytest.raises(TableError, match=message):
        figures(read_table(write(tmp_path / "t.txt", rows)))


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    write(tmp_path / ring.TABLE, known_rows())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert ring.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["fmin_mhz"]) == pytest.approx(500)
    assert float(printed["fmax_mhz"]) == pytest.approx(1020)
    assert float(printed["overlap_pct"]) == pytest.approx(40)


def test_main_fails_without_a_table(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert ring.main() != 0
    assert "no such table" in capsys.readouterr().err


def test_main_fails_without_a_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert ring.main() != 0
