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
