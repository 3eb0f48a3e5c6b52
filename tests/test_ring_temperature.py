import random

import pytest

from measure import ring_temperature
from measure.ring_temperature import TableError, count, figures, margin_mv, read_table, search

HEADER = "temp_c band point vctrl_v freq_mhz freq_late_mhz vdd_v"
LEVELS = (0.45, 0.9, 1.35)


def known_rows(hot_scale=1.0, cold_scale=1.0):
    """Band b is centred on 400 + 80 b MHz and spans 60 MHz either side over the window."""
    rows = []
    for temp, scale in ((-40, cold_scale), (125, hot_scale)):
        for band in range(8):
            for point, vctrl in enumerate(LEVELS):
                mhz = scale * (400 + 80 * band + 60 * (point - 1))
                rows.append([str(temp), str(band), str(point), f"{vctrl:g}", f"{mhz:.6g}", f"{mhz:.6g}", "1.8"])
    return rows


def write(path, rows, shuffle=None):
    rows = list(rows)
    if shuffle is not None:
        random.Random(shuffle).shuffle(rows)
    path.write_text("\n".join([HEADER] + [" ".join(fields) for fields in rows]) + "\n")
    return path


def set_band(rows, temp, band, mhz_by_point):
    for fields in rows:
        if fields[0] == str(temp) and fields[1] == str(band):
            fields[4] = fields[5] = f"{mhz_by_point[int(fields[2])]:.6g}"


def test_counts_follow_the_logic_counter():
    assert count(600, 600) == 32
    assert count(599, 600) == 31
    assert count(300, 600) == 16
    assert count(1300, 600) == 63


def test_search_walks_the_bands_as_the_logic_does():
    # 600 MHz: band 4 fast, band 2 slow, band 3 fast; band 3 (34) beats band 2 (29)
    middle = {band: count(400 + 80 * band, 600) for band in range(8)}
    assert search(middle, 0, 63) == (3, False)
    # 950 MHz: band 4 slow, band 6 slow, band 7 counts exactly 32
    middle = {band: count(400 + 80 * band, 950) for band in range(8)}
    assert search(middle, 0, 63) == (7, False)


def test_search_takes_the_lower_band_on_a_tie():
    middle = {0: 10, 1: 14, 2: 20, 3: 30, 4: 34, 5: 40, 6: 50, 7: 60}
    assert search(middle, 0, 63) == (3, False)
    middle[3] = 31
    assert search(middle, 0, 63) == (3, False)
    middle[3] = 29
    assert search(middle, 0, 63) == (4, False)


@pytest.mark.parametrize("bottom, failed", [(31, False), (33, True)])
def test_band_0_recounts_at_the_window_bottom(bottom, failed):
    middle = {band: 40 + band for band in range(8)}
    assert search(middle, bottom, 63) == (0, failed)


@pytest.mark.parametrize("top, failed", [(33, False), (31, True)])
def test_band_7_recounts_at_the_window_top(top, failed):
    middle = {band: 10 + band for band in range(8)}
    assert search(middle, 0, top) == (7, failed)


def test_margin_inside_and_outside_the_window():
    curve = [(0.45, 580.0), (0.9, 640.0), (1.35, 700.0)]
    assert margin_mv(curve, 600) == pytest.approx(150)
    assert margin_mv(curve, 670) == pytest.approx(225)
    # below the bottom, along the first segment: 0.45 - 20 / 60 * 0.45
    assert margin_mv(curve, 560) == pytest.approx(-150)
    # above the top, along the last segment
    assert margin_mv(curve, 760) == pytest.approx(-450)


def test_known_table_without_drift(tmp_path):
    # N = 12 keeps band 3 (needs 0.6 V), N = 19 keeps band 7 (needs 0.825 V)
    result = figures(read_table(write(tmp_path / "t.txt", known_rows())))
    assert result["band_n12_from_cold"] == 3
    assert result["band_n19_from_cold"] == 7
    assert result["margin_n12_from_cold_mv"] == pytest.approx(150)
    assert result["margin_n19_from_hot_mv"] == pytest.approx(375)
    assert result["margin_mv"] == pytest.approx(150)
    assert result["failed_calibrations"] == 0
    assert result["drift_min_pct"] == pytest.approx(0)


def test_hot_ring_running_slow_loses_the_top(tmp_path):
    # 25% slower when hot: band 7 from the cold search tops out at 765 MHz, and
    # the hot search fails on band 7's top count
    result = figures(read_table(write(tmp_path / "t.txt", known_rows(hot_scale=0.75))))
    assert result["band_n19_from_cold"] == 7
    assert result["margin_n19_from_cold_mv"] == pytest.approx(1e3 * (1.35 - (0.9 + 230 / 45 * 0.45)))
    assert result["margin_mv"] == result["margin_n19_from_cold_mv"] < 0
    assert result["failed_calibrations"] == 1
    assert result["drift_max_pct"] == pytest.approx(-25)


@pytest.mark.parametrize("slow, worst", [("cold", "margin_n19_from_hot_mv"), ("hot", "margin_n19_from_cold_mv")])
@pytest.mark.parametrize("shuffle", [None, 3])
def test_worst_case_whichever_end_drifts(tmp_path, slow, worst, shuffle):
    # 8% slow at one end: band 7 picked at the other end tops out at 938.4 MHz there
    rows = known_rows(**{f"{slow}_scale": 0.92})
    result = figures(read_table(write(tmp_path / "t.txt", rows, shuffle)))
    assert result[worst] == pytest.approx(1e3 * (1.35 - (0.9 + (950 - 883.2) / 55.2 * 0.45)))
    assert result["margin_mv"] == pytest.approx(result[worst])
    assert sorted(value for name, value in result.items() if name.startswith("margin_n"))[1] > 0


def test_rows_in_any_order_read_the_same(tmp_path):
    rows = known_rows(hot_scale=0.9)
    assert figures(read_table(write(tmp_path / "a.txt", rows, 1))) == figures(read_table(write(tmp_path / "b.txt", rows)))


def test_falling_frequency_is_an_error(tmp_path):
    rows = known_rows()
    set_band(rows, 125, 5, (800, 790, 900))
    with pytest.raises(TableError, match="125 C band 5: frequency falls"):
        figures(read_table(write(tmp_path / "t.txt", rows)))


@pytest.mark.parametrize("temp, band, point", [(-40, 0, 0), (125, 7, 2)])
def test_missing_point_fails(tmp_path, temp, band, point):
    rows = [fields for fields in known_rows() if fields[:3] != [str(temp), str(band), str(point)]]
    with pytest.raises(TableError, match=f"missing {temp} C band {band} point {point}"):
        read_table(write(tmp_path / "t.txt", rows))


@pytest.mark.parametrize(
    "text",
    [
        "",
        "temp_c band point freq_mhz\n-40 0 0 500\n",
        HEADER + "\n-40 0 0 0.45 500 500\n",
        HEADER + "\n-40 0 0 0.45 fivehundred 500 1.8\n",
        HEADER + "\n-40 0 0 0.45 inf 500 1.8\n",
        HEADER + "\n27 0 0 0.45 500 500 1.8\n",
        HEADER + "\n-40 8 0 0.45 500 500 1.8\n",
        HEADER + "\n-40 0 1.5 0.45 500 500 1.8\n",
    ],
)
def test_garbled_table_fails(tmp_path, text):
    path = tmp_path / "t.txt"
    path.write_text(text)
    with pytest.raises(TableError):
        read_table(path)


def test_duplicate_row_fails(tmp_path):
    rows = known_rows()
    rows.append(list(rows[7]))
    with pytest.raises(TableError, match="twice"):
        read_table(write(tmp_path / "t.txt", rows))


@pytest.mark.parametrize("column, value, message", [(4, "0", "no oscillation"), (5, "0", "no oscillation"),
                                                    (5, "450", "not settled")])
def test_bad_point_fails(tmp_path, column, value, message):
    rows = known_rows()
    rows[30][column] = value
    with pytest.raises(TableError, match=message):
        figures(read_table(write(tmp_path / "t.txt", rows)))


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    write(tmp_path / ring_temperature.TABLE, known_rows())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert ring_temperature.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["margin_mv"]) == pytest.approx(150)
    assert printed["band_n19_from_hot"] == "7"


def test_main_fails_without_a_table(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert ring_temperature.main() != 0
    assert "no such table" in capsys.readouterr().err


def test_main_fails_without_a_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert ring_temperature.main() != 0
