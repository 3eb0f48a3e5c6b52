import importlib.util
import sys
from pathlib import Path

import klayout.db as db
import pytest

from layout import kit

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "prescaler45.py"
PORTS = {"clk", "mc", "out", "vddp", "vdd", "vss"}


@pytest.fixture(scope="module")
def layout(tmp_path_factory):
    # the script imports kit as a sibling module, as when make runs it
    sys.path.insert(0, str(SCRIPT.parent))
    try:
        spec = importlib.util.spec_from_file_location("prescaler45_layout", SCRIPT)
        module = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(module)
    finally:
        sys.path.remove(str(SCRIPT.parent))
    path = tmp_path_factory.mktemp("gds") / "prescaler45.gds"
    module.build(path)
    result = db.Layout()
    result.read(str(path))
    return result


def flat(layout, key):
    top = layout.top_cell()
    return db.Region(top.begin_shapes_rec(layout.layer(*key))).merged()


def test_every_port_is_labelled_on_its_metal(layout):
    top = layout.top_cell()
    found = {}
    for name, key in kit.LABELS.items():
        metal = flat(layout, kit.LAYERS[name])
        for shape in top.shapes(layout.layer(*key)).each():
            if shape.is_text():
                point = db.Point(shape.text.trans.disp.x, shape.text.trans.disp.y)
                found[shape.text.string] = metal.interacting(db.Region(db.Box(point, point).enlarged(1))).count()
    assert set(found) == PORTS
    assert all(count == 1 for count in found.values()), found


def test_the_two_supplies_have_wells_of_their_own(layout):
    wells = flat(layout, kit.LAYERS["nwell"])
    # upper row and third flip-flop on vddp, level shifter on vdd
    assert wells.count() == 3
    assert wells.space_check(1270).is_empty()


def test_three_flip_flops_are_drawn_alike(layout):
    names = sorted(cell.name for cell in layout.each_cell())
    assert names == ["prescaler45", "prescaler45_first_flop", "prescaler45_flop", "prescaler45_level_shifter"]
    flop = layout.cell("prescaler45_flop")
    assert len(list(layout.top_cell().each_child_cell())) == 3
    assert sum(1 for inst in layout.top_cell().each_inst() if inst.cell_index == flop.cell_index()) == 2
