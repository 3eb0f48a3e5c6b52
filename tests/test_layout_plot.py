from layout import kit, plot


def test_a_drawn_cell_gives_a_png(tmp_path):
    cell = kit.Cell("one_device")
    kit.mos(cell, 0.0, 0.0, "n", 1.0, 0.15)
    gds = tmp_path / "one_device.gds"
    cell.write(gds)
    png = tmp_path / "one_device.png"
    assert plot.main([str(gds), str(png)]) == 0
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_a_missing_layout_fails(tmp_path, capsys):
    assert plot.main([str(tmp_path / "none.gds"), str(tmp_path / "none.png")]) == 1
    assert "no such layout" in capsys.readouterr().err
    assert not (tmp_path / "none.png").exists()


def test_wrong_arguments_fail():
    assert plot.main(["only_one.gds"]) == 2
