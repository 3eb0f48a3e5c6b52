import pytest

from layout import kit


def boxes(cell, name):
    return [shape.dbox for shape in cell.cell.shapes(cell.layer(name)).each()]


def test_contacts_fill_a_span_centred():
    assert kit.contacts_along((0.0, 0.42), end=0.04) == pytest.approx([0.21])
    # 1 um of diff holds three contacts at the 0.36 um pitch, 0.75 um two
    assert kit.contacts_along((0.0, 1.0), end=0.04) == pytest.approx([0.14, 0.5, 0.86])
    assert kit.contacts_along((0.0, 0.75), end=0.04) == pytest.approx([0.195, 0.555])
    # 2 um holds five
    centres = kit.contacts_along((0.0, 2.0), end=0.04)
    assert len(centres) == 5
    assert centres[0] - kit.CONTACT / 2 >= 0.04 - 1e-9
    assert centres[-1] + kit.CONTACT / 2 <= 2.0 - 0.04 + 1e-9


def test_fingers_share_source_and_drain():
    cell = kit.Cell("two_fingers")
    device = kit.mos(cell, 0.0, 0.0, "p", 2.0, 0.15, nf=2, gates="bottom")
    assert device["diff"] == pytest.approx((0.0, 0.0, 2 * 0.15 + 3 * kit.SD, 2.0))
    assert device["gates"] == pytest.approx([kit.SD + 0.075, 2 * kit.SD + 0.15 + 0.075])
    assert len(device["sd"]) == 3
    assert device["head"] == pytest.approx(((device["gates"][0] + device["gates"][1]) / 2, -kit.HEAD))
    # one diff, two gates, p implant and no well drawn by the device itself
    assert len(boxes(cell, "diff")) == 1
    assert len(boxes(cell, "psdm")) == 1
    assert boxes(cell, "nsdm") == []
    assert boxes(cell, "nwell") == []
    # five contacts a column on each of three columns
    assert len([b for b in boxes(cell, "licon") if b.bottom >= 0.0]) == 15
    assert len([b for b in boxes(cell, "licon") if b.top <= 0.0]) == 1


def test_lvt_marks_the_gates_only():
    cell = kit.Cell("lvt")
    device = kit.mos(cell, 0.0, 0.0, "n", 1.0, 0.35, vt="lvt", gates=None)
    (mark,) = boxes(cell, "lvtn")
    assert mark.left == pytest.approx(kit.SD - 0.18)
    assert mark.right == pytest.approx(device["diff"][2] - kit.SD + 0.18)
    assert device["head"] is None
    assert boxes(cell, "npc") == []


def test_bad_device_arguments_fail():
    cell = kit.Cell("bad")
    with pytest.raises(ValueError, match="kind"):
        kit.mos(cell, 0, 0, "x", 1.0, 0.15)
    with pytest.raises(ValueError, match="threshold"):
        kit.mos(cell, 0, 0, "n", 1.0, 0.15, vt="hvt")
    with pytest.raises(ValueError, match="gates"):
        kit.mos(cell, 0, 0, "n", 1.0, 0.15, gates="left")
    with pytest.raises(ValueError, match="empty"):
        cell.rect("met1", 1.0, 0.0, 0.5, 1.0)


def test_placed_part_turns_and_moves():
    part = kit.Cell("part")
    device = kit.mos(part, 0.0, 0.0, "n", 2.0, 0.15, gates=None)
    cell = kit.Cell("whole")
    cell.rect("met1", 0.0, 0.0, 0.5, 0.5)
    trans = cell.place(part, 3.0, 1.0, angle=270)
    # a quarter turn clockwise: the diff's x span becomes its y span below y = 1
    (diff,) = boxes(cell, "diff")
    assert (diff.left, diff.bottom, diff.right, diff.top) == pytest.approx((3.0, 1.0 - 0.73, 5.0, 1.0))
    gate = trans * kit.db.DPoint(device["gates"][0], 0.0)
    assert (gate.x, gate.y) == pytest.approx((3.0, 1.0 - kit.SD - 0.075))
    # the layers already there are shared, not duplicated
    assert len(boxes(cell, "met1")) == 1 + 2
    assert len(boxes(part, "diff")) == 1
    with pytest.raises(ValueError, match="multiple of 90"):
        cell.place(part, 0.0, 0.0, angle=45)


def test_metal_on_chosen_columns_only():
    cell = kit.Cell("some_metal")
    device = kit.mos(cell, 0.0, 0.0, "p", 1.0, 0.15, nf=2, gates=None, sd_metal=(0, 2))
    strips = boxes(cell, "met1")
    assert sorted(round(b.center().x, 3) for b in strips) == pytest.approx([device["sd"][0], device["sd"][2]])
    assert len(boxes(cell, "mcon")) == 2 * 3
    assert len(boxes(cell, "licon")) == 3 * 3
    bare = kit.Cell("no_metal")
    kit.mos(bare, 0.0, 0.0, "n", 1.0, 0.15, sd_metal=False)
    assert boxes(bare, "met1") == [] and boxes(bare, "mcon") == []


def test_mim_plates_and_contacts():
    cell = kit.Cell("mim")
    cap = kit.mim(cell, 1.0, 2.0, 12.0, 10.0)
    (capm,) = boxes(cell, "capm")
    assert (capm.width(), capm.height()) == pytest.approx((12.0, 10.0))
    assert cap["capm"] == pytest.approx((1.0, 2.0, 13.0, 12.0))
    (plate,) = boxes(cell, "met3")
    assert plate.left == pytest.approx(capm.left - 0.2)
    assert plate.top == pytest.approx(capm.top + 0.2)
    (top,) = boxes(cell, "met4")
    cuts = boxes(cell, "via3")
    assert len(cuts) > 100
    for cut in cuts:
        assert cut.left - capm.left >= 0.14 - 1e-9 and capm.right - cut.right >= 0.14 - 1e-9
        assert cut.bottom - capm.bottom >= 0.14 - 1e-9 and capm.top - cut.top >= 0.14 - 1e-9
        assert cut.left - top.left >= 0.065 - 1e-9 and top.top - cut.top >= 0.065 - 1e-9
    # the top plate stays inside capm
    assert capm.contains(top.p1) and capm.contains(top.p2)


def test_mim_too_small_fails():
    with pytest.raises(ValueError, match="minimum"):
        kit.mim(kit.Cell("small"), 0, 0, 0.8, 5.0)


def test_xhigh_po_body_is_the_marker():
    cell = kit.Cell("res")
    res = kit.xhigh_po(cell, 0.0, 0.0, 8.0)
    (poly,) = boxes(cell, "poly")
    (body,) = boxes(cell, "poly_res")
    assert (poly.width(), poly.height()) == pytest.approx((12.16, 0.35))
    assert (body.left, body.right) == pytest.approx((2.08, 10.08))
    assert res["ends"] == [pytest.approx((1.08, 0.175)), pytest.approx((11.08, 0.175))]
    slots = sorted(boxes(cell, "licon"), key=lambda b: b.left)
    assert [(b.left, b.right) for b in slots] == [pytest.approx((0.08, 2.08)), pytest.approx((10.08, 12.08))]
    assert all(b.height() == pytest.approx(0.19) for b in slots)
    (urpm,) = boxes(cell, "urpm")
    assert urpm.height() >= 1.27 - 1e-9
    assert len(boxes(cell, "mcon")) == 12


def test_xhigh_po_along_y_is_the_transpose():
    cell = kit.Cell("res_y")
    res = kit.xhigh_po(cell, 1.0, 2.0, 5.0, w=0.69, axis="y")
    (body,) = boxes(cell, "poly_res")
    assert (body.left, body.bottom, body.right, body.top) == pytest.approx((1.0, 4.08, 1.69, 9.08))
    assert res["ends"][0] == pytest.approx((1.345, 3.08))
    assert res["ends"][1] == pytest.approx((1.345, 10.08))


def test_xhigh_po_bad_arguments_fail():
    cell = kit.Cell("bad_res")
    with pytest.raises(ValueError, match="width"):
        kit.xhigh_po(cell, 0, 0, 8.0, w=0.5)
    with pytest.raises(ValueError, match="axis"):
        kit.xhigh_po(cell, 0, 0, 8.0, axis="z")
    with pytest.raises(ValueError, match="length"):
        kit.xhigh_po(cell, 0, 0, 0.2)
