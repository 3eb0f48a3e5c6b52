import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from layout import kit

WIDTHS = {"li": kit.LI_WIDTH, "met1": 0.2, "met2": 0.2, "met3": 0.5, "met4": 0.5}


def strap(cell, layer, x1, y1, x2, y2):
    """A straight wire of the layer's routing width between two centre points."""
    half = WIDTHS[layer] / 2
    cell.rect(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def head_to_met2(cell, x, y):
    """A gate contact's li pad up to met2."""
    kit.mcon(cell, x, y)
    kit.via1(cell, x, y)


def stack_to_met4(cell, x, y):
    """met2 up to met4, with met3 and met4 pads large enough for their area rule."""
    kit.via2(cell, x, y)
    kit.centred(cell, "met3", x, y, 0.5, 0.5)
    kit.via3(cell, x, y)
    kit.centred(cell, "met4", x, y, 0.5, 0.5)


def build(path):
    cell = kit.Cell("compensator")

    # NMOS row on the substrate tap
    # XM3, XM1 and XM4 are one device drawn three times at one pitch, source
    # left and gate up, with the replica XM1 between its two mirror outputs.
    # XM2 sits straight above XM1 on the same gate line. The input pair and
    # its loads are each one diffusion, mirrored about a shared centre column.
    row = 1.0
    kit.tap_row(cell, 0.3, 14.0, 0.0, "p")
    xm3 = kit.mos(cell, 0.6, row, "n", 0.42, 0.15)
    xm1 = kit.mos(cell, 1.8, row, "n", 0.42, 0.15)
    xm4 = kit.mos(cell, 3.0, row, "n", 0.42, 0.15)
    pair = kit.mos(cell, 4.4, row, "n", 0.5, 2.0, nf=2, gates=None)
    cell.rect("nsdm", 0.475, row - 0.125, pair["diff"][2] + 0.125, row + 0.625)

    # pair gates, one contact each
    pair_heads = []
    for gx in pair["gates"]:
        head = (gx, row + 0.5 + kit.HEAD)
        cell.rect("poly", gx - 1.0, row + 0.5, gx + 1.0, head[1])
        kit.poly_contact(cell, *head)
        pair_heads.append(head)

    # replica PMOS in its own well on iref
    xm2 = kit.mos(cell, 1.7, 2.72, "p", 4.0, 0.35, vt="lvt", gates="bottom")
    kit.tap_row(cell, 1.7, 2.63, 7.1, "n")
    cell.rect("nwell", 1.52, 2.5, 2.81, 7.62)

    # vdd well: clamp, loads, pass device
    xm10 = kit.mos(cell, 4.3, 4.6, "p", 0.42, 0.15)
    loads = kit.mos(cell, 5.4, 3.2, "p", 2.0, 1.0, nf=2, vt="lvt", gates="bottom")
    xm9 = kit.mos(cell, 9.6, 3.2, "p", 2.0, 0.15, nf=4, gates="bottom")
    kit.tap_row(cell, 4.3, 12.4, 5.7, "n")
    cell.rect("nwell", 4.1, 2.5, 12.6, 6.25)
    # One p implant covers the well's devices, since the clamp's and the loads'
    # own boxes would sit 0.12 um apart, under the 0.38 um implant spacing.
    cell.rect("psdm", 4.175, 3.075, xm9["diff"][2] + 0.125, 5.325)

    # vss: NMOS sources down to the tap
    for device in (xm3, xm1, xm4):
        strap(cell, "li", device["sd"][0], 0.17, device["sd"][0], row)

    # mid: replica diodes and the mirror gates
    strap(cell, "li", xm3["head"][0], xm3["head"][1], xm4["head"][0], xm4["head"][1])
    strap(cell, "li", xm1["sd"][1], row + 0.42, xm1["sd"][1], xm1["head"][1])
    strap(cell, "li", xm2["head"][0], xm1["head"][1], xm2["head"][0], xm2["head"][1])
    strap(cell, "li", xm2["head"][0], xm2["head"][1], xm2["sd"][1], xm2["head"][1])
    strap(cell, "li", xm2["sd"][1], xm2["head"][1], xm2["sd"][1], 2.72)

    # iref: replica source and well, XM6 gate
    strap(cell, "li", xm2["sd"][0], 6.72, xm2["sd"][0], 7.27)
    iref_y = 2.25
    strap(cell, "met1", xm2["sd"][0], iref_y, xm2["sd"][0], 2.8)
    kit.via1(cell, xm2["sd"][0], iref_y)
    strap(cell, "met2", xm2["sd"][0], iref_y, pair_heads[1][0], iref_y)
    strap(cell, "met2", pair_heads[1][0], iref_y, *pair_heads[1])
    head_to_met2(cell, *pair_heads[1])

    # tail: XM3 drain to the pair's shared source
    tail_y = 0.65
    kit.via1(cell, xm3["sd"][1], 1.21)
    kit.via1(cell, pair["sd"][1], 1.25)
    strap(cell, "met2", xm3["sd"][1], 1.21, xm3["sd"][1], tail_y)
    strap(cell, "met2", xm3["sd"][1], tail_y, pair["sd"][1], tail_y)
    strap(cell, "met2", pair["sd"][1], tail_y, pair["sd"][1], 1.25)

    # sense: XM5 drain, XM7 drain and the load gates
    sense_y = loads["head"][1]
    strap(cell, "li", pair["sd"][0], row + 0.5, pair["sd"][0], sense_y)
    strap(cell, "li", pair["sd"][0], sense_y, loads["head"][0], sense_y)
    strap(cell, "li", loads["sd"][0], sense_y, loads["sd"][0], 3.2)

    # gate: XM6 and XM8 drains, pass gate
    gate_y = 2.5
    strap(cell, "li", pair["sd"][2], row + 0.5, pair["sd"][2], gate_y)
    strap(cell, "li", loads["sd"][2], gate_y, xm9["head"][0], gate_y)
    strap(cell, "li", loads["sd"][2], gate_y, loads["sd"][2], 3.2)
    strap(cell, "li", xm9["head"][0], gate_y, *xm9["head"])

    # vdd: PMOS sources and the clamp gate up to the well tap
    for sx in (loads["sd"][1], xm9["sd"][0], xm9["sd"][2], xm9["sd"][4]):
        strap(cell, "li", sx, 5.2, sx, 5.87)
    strap(cell, "li", xm10["head"][0], xm10["head"][1], xm10["head"][0], 5.87)

    # vddp: XM4 drain, XM5 gate, pass drains
    kit.via1(cell, xm4["sd"][1], 1.21)
    strap(cell, "met2", xm4["sd"][1], 1.21, pair_heads[0][0], 1.21)
    strap(cell, "met2", pair_heads[0][0], 1.21, *pair_heads[0])
    head_to_met2(cell, *pair_heads[0])
    riser = loads["gates"][0]
    strap(cell, "met1", pair_heads[0][0], pair_heads[0][1], pair_heads[0][0], 2.45)
    strap(cell, "met1", pair_heads[0][0], 2.45, riser, 2.45)
    vddp_y = 5.7
    strap(cell, "met1", riser, 2.45, riser, vddp_y)
    kit.via1(cell, riser, vddp_y)
    for dx in (xm9["sd"][1], xm9["sd"][3]):
        strap(cell, "met1", dx, 5.0, dx, vddp_y)
        kit.via1(cell, dx, vddp_y)
    drop_x = 12.3
    strap(cell, "met2", riser, vddp_y, drop_x, vddp_y)
    kit.via2(cell, drop_x, vddp_y)

    # Miller resistor, zero end left
    xr1 = kit.xhigh_po(cell, 0.5, 8.725, 8.0)
    zero_end, gate_end = xr1["ends"]

    # gate: XM8 drain over to the resistor
    strap(cell, "met1", loads["sd"][2], 5.0, loads["sd"][2], 8.0)
    strap(cell, "met1", loads["sd"][2], 8.0, gate_end[0], 8.0)
    strap(cell, "met1", gate_end[0], 8.0, *gate_end)

    # zero: clamp, resistor and XC1's top plate
    zero_y = 9.6
    for sx in xm10["sd"]:
        strap(cell, "met1", sx, 4.3, sx, 4.8)
    strap(cell, "met1", xm10["sd"][0], 4.3, xm10["sd"][1], 4.3)
    strap(cell, "met1", xm10["sd"][1], 4.8, xm10["sd"][1], zero_y)
    kit.via1(cell, xm10["sd"][1], zero_y)
    strap(cell, "met1", zero_end[0], zero_end[1], zero_end[0], zero_y)
    kit.via1(cell, zero_end[0], zero_y)
    strap(cell, "met2", zero_end[0], zero_y, xm10["sd"][1], zero_y)
    zero_x = 3.2
    stack_to_met4(cell, zero_x, zero_y)

    # capacitors
    # Magic's full rules keep any met3 that is not a MIM's own plate 1.34 um
    # from that MIM's capm. This sets the 1.4 um gap between the plates and
    # keeps the zero stack's met3 pad well below XC1.
    xc1 = kit.mim(cell, 0.5, 11.5, 12.0, 12.0)
    xc2 = kit.mim(cell, 14.1, 0.3, 45.0, 45.0)
    strap(cell, "met4", zero_x, zero_y, zero_x, xc1["top"][1] + 0.5)

    # vddp: XC1's bottom plate down to the pass drains and over to XC2's top plate
    strap(cell, "met3", drop_x, vddp_y, drop_x, xc1["plate"][1])
    for vy in (6.6, 7.2):
        kit.via3(cell, drop_x, vy)
    cell.rect("met4", drop_x - 0.25, 6.35, xc2["top"][0] + 0.3, 7.45)

    # XC2's bottom plate down to the substrate tap
    cell.rect("met3", 12.9, -0.1, xc2["capm"][0], 0.5)
    for vx in (13.15, 13.75):
        kit.mcon(cell, vx, 0.17)
        kit.via1(cell, vx, 0.17)
        kit.via2(cell, vx, 0.17)

    # ports
    kit.mcon(cell, 0.6, 0.17)
    cell.label("met1", "vss", 0.6, 0.17)
    kit.mcon(cell, 12.0, 5.87)
    cell.label("met1", "vdd", 12.0, 5.87)
    cell.label("met2", "iref", 3.5, iref_y)
    cell.label("met2", "vddp", 9.0, vddp_y)

    cell.write(path)
    return cell


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python3 layout/compensator.py OUT.gds")
    Path(sys.argv[1]).parent.mkdir(parents=True, exist_ok=True)
    build(sys.argv[1])
