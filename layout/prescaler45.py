"""prescaler45 drawn by hand: three E-TSPC flip-flops on vddp and the level shifter to vdd."""

import sys

import klayout.db as db

import kit

L = 0.15
SD = kit.SD
GATE_TO_COLUMN = SD / 2 + L / 2

# row heights above the vss tap, which runs from 0 to 0.34
N_BOTTOM = 0.66
LEVEL1 = 1.82
LEVEL2 = 2.18
LEVEL3 = 2.56
P_BOTTOM = 2.88
P_TOP = 4.38
N_TAP = 4.71
TAP_HEIGHT = 0.34

# level shifter heights
SHIFT_N_CONTACT = 2.06
SHIFT_Q2B = 2.42
SHIFT_P_LOW = 2.84
SHIFT_P_HIGH = 3.38
SHIFT_P_BOTTOM = 3.70
INVERTER_CONTACT = 2.50
INVERTER_P_BOTTOM = INVERTER_CONTACT + 0.32
INVERTER_P_TOP = INVERTER_P_BOTTOM + 1.68
SHIFT_TAP = INVERTER_P_TOP + 0.33


def subcell(top, name):
    """A cell in the same layout as top, for the kit's drawing functions."""
    cell = kit.Cell.__new__(kit.Cell)
    cell.layout = top.layout
    cell.cell = top.layout.create_cell(name)
    cell.index = top.index
    return cell


def stack(cell, x, y, w, widths, contacts=(), metal=(), trim=None):
    """Diffusion from x with a gate between each pair of columns of the given widths.

    Columns listed in contacts get licons and li, those in metal also mcons
    and met1. trim maps a column to "top" or "bottom", the end at which its
    li stops just past the last licon. Implants are drawn by row in the top
    cell. Returns the centres of the columns and of the gates.
    """
    trim = trim or {}
    columns, gates = [], []
    edge = x
    for k, width in enumerate(widths):
        columns.append(edge + width / 2)
        edge += width
        if k < len(widths) - 1:
            gates.append(edge + L / 2)
            edge += L
    cell.rect("diff", x, y, edge, y + w)
    for k in contacts:
        cx = columns[k]
        centres = kit.contacts_along((y, y + w), end=0.04)
        for cy in centres:
            kit.centred(cell, "licon", cx, cy, kit.CONTACT, kit.CONTACT)
            if k in metal:
                kit.centred(cell, "mcon", cx, cy, kit.CONTACT, kit.CONTACT)
        low = centres[0] - 0.165 if trim.get(k) == "bottom" else y - 0.04
        high = centres[-1] + 0.165 if trim.get(k) == "top" else y + w + 0.04
        cell.rect("li", cx - 0.085, low, cx + 0.085, high)
        if k in metal:
            cell.rect("met1", cx - 0.115, y - 0.02, cx + 0.115, y + w + 0.02)
    return columns, gates


def gate(cell, x, low, high):
    cell.rect("poly", x - L / 2, low, x + L / 2, high)


def gate_contact(cell, x, y, poly=None, li=None):
    """licon at (x, y) in a 0.27 by 0.33 poly pad and a 0.17 by 0.33 li pad,
    or in the given boxes (x1, y1, x2, y2)."""
    kit.centred(cell, "licon", x, y, kit.CONTACT, kit.CONTACT)
    if poly:
        cell.rect("poly", *poly)
    else:
        kit.centred(cell, "poly", x, y, 0.27, 0.33)
    if li:
        cell.rect("li", *li)
    else:
        kit.centred(cell, "li", x, y, 0.17, 0.33)


def y_node(cell, gate, p_drain, n_drain):
    """A flip-flop's y node: the output stage's gate contact, the p drain on li, the n drain on met1."""
    gate_contact(cell, gate, LEVEL2)
    cell.rect("li", min(gate, p_drain) - 0.085, LEVEL2 - 0.085, max(gate, p_drain) + 0.085, LEVEL2 + 0.085)
    cell.rect("li", p_drain - 0.085, LEVEL2 - 0.085, p_drain + 0.085, P_BOTTOM + 0.04)
    kit.mcon(cell, p_drain, LEVEL2)
    cell.rect("met1", n_drain - 0.115, N_BOTTOM - 0.02, n_drain + 0.115, LEVEL2 + 0.07)
    cell.rect("met1", min(p_drain, n_drain), LEVEL2 - 0.07, max(p_drain, n_drain), LEVEL2 + 0.07)


def li_bar(x, y, left=0.165, right=0.165):
    """li box 0.17 high around a licon at (x, y)."""
    return (x - left, y - 0.085, x + right, y + 0.085)


def down_to_tap(cell, x):
    cell.rect("li", x - 0.085, 0.17, x + 0.085, N_BOTTOM + 0.04)


def up_to_tap(cell, x, top=P_TOP, tap=N_TAP):
    cell.rect("li", x - 0.085, top - 0.04, x + 0.085, tap + TAP_HEIGHT / 2)


def flop(top):
    """Second and third flip-flops. The n stage and the output stage are drawn
    mirrored, so that the output sits next to the input."""
    cell = subcell(top, "prescaler45_flop")
    pins = {}

    # input inverter
    a0 = -1.0
    p_columns, _ = stack(cell, a0 - 0.365, P_TOP - 0.84, 0.84, [SD, SD], contacts=(0, 1))
    n_columns, _ = stack(cell, a0 - 0.365, N_BOTTOM, 0.42, [SD, SD], contacts=(0, 1))
    gate(cell, a0, N_BOTTOM - 0.13, P_TOP + 0.13)
    down_to_tap(cell, n_columns[0])
    up_to_tap(cell, p_columns[0])
    inverted = n_columns[1]
    cell.rect("li", inverted - 0.085, N_BOTTOM + 0.42, inverted + 0.085, P_TOP - 0.84)
    kit.mcon(cell, inverted, 1.56)
    kit.via1(cell, inverted, 1.56)

    # input contact, moved off the inverter's output
    gate_contact(cell, a0 - 0.17, 2.36, poly=(a0 - 0.305, 2.195, a0 - 0.035, 2.525))
    kit.mcon(cell, a0 - 0.17, 2.36)
    pins["input"] = (a0 - 0.17, 2.36)

    # output and n stages
    n_columns, n_gates = stack(cell, -0.365, N_BOTTOM, 0.84, [SD] * 5, contacts=(0, 2, 4), metal=(0, 4))
    p_columns, _ = stack(cell, -0.365, P_BOTTOM, 1.5, [SD, 0.73, SD], contacts=(0, 1, 2), metal=(0,))
    g0, g1, g2, g3 = n_gates
    gate(cell, g0, N_BOTTOM - 0.13, P_TOP + 0.13)
    gate(cell, g1, N_BOTTOM - 0.13, LEVEL3)
    gate(cell, g2, N_BOTTOM - 0.13, P_TOP + 0.13)
    gate(cell, g3, N_BOTTOM - 0.13, LEVEL1)
    down_to_tap(cell, n_columns[2])
    up_to_tap(cell, p_columns[1])

    # output
    output = n_columns[0]
    cell.rect("met1", output - 0.115, N_BOTTOM + 0.84, output + 0.115, P_BOTTOM + 0.02)
    kit.via1(cell, output, 2.06)
    pins["output"] = (output, 2.06)

    # y node
    y_node(cell, g0, p_columns[2], n_columns[4])

    # p latch
    b0 = g2 + 1.0
    b1 = b0 + 0.44
    p_columns, _ = stack(cell, b0 - 0.365, P_BOTTOM, 1.5, [SD] * 3, contacts=(0, 2))
    # The vss column's li stops short of the latch input's contact above it.
    n_columns, _ = stack(cell, b1 - 0.365, N_BOTTOM, 0.6, [SD, SD], contacts=(0, 1), trim={1: "top"})
    gate(cell, b0, LEVEL3, P_TOP + 0.13)
    gate(cell, b1, N_BOTTOM - 0.13, P_TOP + 0.13)
    up_to_tap(cell, p_columns[2])
    down_to_tap(cell, n_columns[1])

    # x node in li
    gate_contact(cell, g3, LEVEL1, li=li_bar(g3, LEVEL1))
    p_drain, n_drain = p_columns[0], n_columns[0]
    cell.rect("li", g3 - 0.165, LEVEL1 - 0.085, n_drain + 0.085, LEVEL1 + 0.085)
    cell.rect("li", p_drain - 0.085, LEVEL1 - 0.085, p_drain + 0.085, P_BOTTOM + 0.04)
    cell.rect("li", n_drain - 0.085, N_BOTTOM + 0.6, n_drain + 0.085, LEVEL1 + 0.085)

    # inverted input on met2, contact off the x drain
    gate_contact(cell, b1 + 0.13, 1.56, poly=(b1 - 0.005, 1.395, b1 + 0.265, 1.725))
    kit.mcon(cell, b1 + 0.13, 1.56)
    kit.via1(cell, b1 + 0.13, 1.56)
    kit.centred(cell, "npc", b1 + 0.13, 1.56, 0.37, 0.37)
    cell.rect("met2", inverted, 1.43, b1 + 0.13, 1.69)
    pins["inverted"] = (inverted, 1.56)

    # clock bar
    cell.rect("poly", g1 - L / 2, LEVEL3 - 0.165, b0 + L / 2, LEVEL3 + 0.165)
    clock = g1 + GATE_TO_COLUMN
    kit.centred(cell, "licon", clock, LEVEL3, kit.CONTACT, kit.CONTACT)
    cell.rect("li", *li_bar(clock, LEVEL3))
    kit.mcon(cell, clock, LEVEL3)
    kit.via1(cell, clock, LEVEL3)
    pins["clock"] = (clock, LEVEL3)

    pins["left"] = a0 - 0.365
    pins["right"] = b1 + 0.365
    return cell, pins


def first_flop(top):
    """First flip-flop: a p latch for q2, one for q3 and mc, the n stage that
    joins them and the output stage, with q1 at the right."""
    cell = subcell(top, "prescaler45_first_flop")
    pins = {}

    # output and n stages
    n_columns, n_gates = stack(cell, -0.365, N_BOTTOM, 0.84, [SD] * 6, contacts=(0, 3, 5), metal=(0, 5))
    p_columns, _ = stack(cell, 0.515, P_BOTTOM, 1.5, [SD, 0.73, SD], contacts=(0, 1, 2), metal=(2,))
    m0, m1, m2, m3, m4 = n_gates
    gate(cell, m0, N_BOTTOM - 0.13, LEVEL1)
    gate(cell, m1, N_BOTTOM - 0.13, LEVEL1)
    gate(cell, m2, N_BOTTOM - 0.13, P_TOP + 0.13)
    gate(cell, m3, N_BOTTOM - 0.13, LEVEL3)
    gate(cell, m4, N_BOTTOM - 0.13, P_TOP + 0.13)
    down_to_tap(cell, n_columns[3])
    up_to_tap(cell, p_columns[1])

    # output q1
    output = n_columns[5]
    cell.rect("met1", output - 0.115, N_BOTTOM + 0.84, output + 0.115, P_BOTTOM + 0.02)
    pins["output"] = (output, 2.36)

    # y node
    y_node(cell, m4, p_columns[0], n_columns[0])

    # q2 latch
    p0, p1 = -1.0, -0.56
    p_columns, _ = stack(cell, p0 - 0.365, P_BOTTOM, 1.5, [SD] * 3, contacts=(0, 2))
    n_columns, _ = stack(cell, p0 - 0.365, N_BOTTOM, 0.6, [SD, SD], contacts=(0, 1))
    gate(cell, p0, N_BOTTOM - 0.13, P_TOP + 0.13)
    gate(cell, p1, LEVEL3, P_TOP + 0.13)
    up_to_tap(cell, p_columns[0])
    down_to_tap(cell, n_columns[0])

    # x node in li
    # M10's and M11's contacts sit side by side, so M10's is moved 0.08 left
    # to keep 0.21 of poly between them.
    gate_contact(cell, m0 - 0.08, LEVEL1, poly=(m0 - 0.215, LEVEL1 - 0.165, m0 + 0.055, LEVEL1 + 0.165),
                 li=li_bar(m0 - 0.08, LEVEL1))
    p_drain, n_drain = p_columns[2], n_columns[1]
    cell.rect("li", n_drain - 0.085, LEVEL1 - 0.085, m0 + 0.085, LEVEL1 + 0.085)
    cell.rect("li", p_drain - 0.085, LEVEL1 - 0.085, p_drain + 0.085, P_BOTTOM + 0.04)
    cell.rect("li", n_drain - 0.085, N_BOTTOM + 0.6, n_drain + 0.085, LEVEL1 + 0.085)

    # q2 input, contact off the x drain
    gate_contact(cell, p0 - 0.13, 2.06, li=(p0 - 0.45, 1.895, p0 - 0.045, 2.225))
    kit.mcon(cell, p0 - 0.35, 2.06)
    kit.via1(cell, p0 - 0.35, 2.06)
    pins["q2"] = (p0 - 0.35, 2.06)

    # q3 and mc latch, b1 joined over the top
    k0, k1, k2 = -2.88, -2.44, -2.0
    p_columns, _ = stack(cell, k0 - 0.365, P_BOTTOM, 1.5, [SD] * 4, contacts=(0, 1, 2, 3), metal=(0, 2, 3))
    n_columns, _ = stack(cell, k0 - 0.365, N_BOTTOM, 0.6, [SD] * 3, contacts=(0, 2), metal=(2,))
    gate(cell, k0, N_BOTTOM - 0.13, P_TOP + 0.13)
    gate(cell, k1, N_BOTTOM - 0.13, P_TOP + 0.13)
    gate(cell, k2, LEVEL3, P_TOP + 0.13)
    up_to_tap(cell, p_columns[1])
    down_to_tap(cell, n_columns[0])
    cell.rect("met1", p_columns[0] - 0.115, P_TOP - 0.32, p_columns[2] + 0.115, P_TOP + 0.02)

    # w node, met2 to the n stage
    p_drain, n_drain = p_columns[3], n_columns[2]
    cell.rect("met1", n_drain - 0.07, N_BOTTOM + 0.62, p_drain + 0.07, N_BOTTOM + 0.78)
    cell.rect("met1", p_drain - 0.07, N_BOTTOM + 0.62, p_drain + 0.07, P_BOTTOM + 0.02)
    kit.via1(cell, p_drain, 1.56)
    gate_contact(cell, m1, LEVEL1, li=li_bar(m1, LEVEL1))
    cell.rect("li", m1 - 0.085, 1.395, m1 + 0.085, LEVEL1)
    kit.mcon(cell, m1, 1.56)
    kit.via1(cell, m1, 1.56)
    cell.rect("met2", p_drain, 1.43, m1, 1.69)

    # mc and q3 inputs
    gate_contact(cell, k0 - 0.04, LEVEL1, li=li_bar(k0 - 0.04, LEVEL1))
    kit.mcon(cell, k0 - 0.04, LEVEL1)
    kit.via1(cell, k0 - 0.04, LEVEL1)
    pins["mc"] = (k0 - 0.04, LEVEL1)
    gate_contact(cell, k1 + 0.04, LEVEL1, li=li_bar(k1 + 0.04, LEVEL1))
    kit.mcon(cell, k1 + 0.04, LEVEL1)
    kit.via1(cell, k1 + 0.04, LEVEL1)
    kit.via2(cell, k1 + 0.04, LEVEL1)
    pins["q3"] = (k1 + 0.04, LEVEL1)

    # clock
    # M6 is cut off from the bar by the q2 latch and has a contact of its own,
    # whose mcon sits left over the q3 gate, clear of the w drain's met1.
    gate_contact(cell, k2, LEVEL3, li=li_bar(k2, LEVEL3, left=0.45))
    kit.mcon(cell, k2 - 0.3, LEVEL3)
    kit.via1(cell, k2 - 0.3, LEVEL3)
    cell.rect("poly", p1 - L / 2, LEVEL3 - 0.165, m3 + L / 2, LEVEL3 + 0.165)
    clock = 0.16
    kit.centred(cell, "licon", clock, LEVEL3, kit.CONTACT, kit.CONTACT)
    cell.rect("li", *li_bar(clock, LEVEL3))
    kit.mcon(cell, clock, LEVEL3)
    kit.via1(cell, clock, LEVEL3)
    pins["clock"] = [(k2 - 0.3, LEVEL3), (clock, LEVEL3)]

    pins["left"] = k0 - 0.365
    pins["right"] = m4 + 0.365
    return cell, pins


def level_shifter(top):
    """Cross-coupled level shifter and output inverter, on vdd."""
    cell = subcell(top, "prescaler45_level_shifter")
    pins = {}

    # output inverter
    # out joins the drains in li, so that q2 can cross it on met1.
    s2 = 0.0
    n_columns, _ = stack(cell, s2 - 0.365, N_BOTTOM, 0.84, [SD, SD], contacts=(0, 1), metal=(0,))
    p_columns, _ = stack(cell, s2 - 0.365, INVERTER_P_BOTTOM, 1.68, [SD, SD], contacts=(0, 1),
                         trim={1: "bottom"})
    gate(cell, s2, N_BOTTOM - 0.13, INVERTER_P_TOP + 0.13)
    down_to_tap(cell, n_columns[1])
    up_to_tap(cell, p_columns[1], top=INVERTER_P_TOP, tap=SHIFT_TAP)
    out = n_columns[0]
    cell.rect("li", out - 0.085, N_BOTTOM + 0.84, out + 0.085, INVERTER_P_BOTTOM)
    pins["out"] = (out, N_BOTTOM + 0.42)

    # latch
    s0, s1 = 1.2, 1.64
    n_columns, _ = stack(cell, s0 - 0.365, N_BOTTOM, 1.0, [SD] * 3, contacts=(0, 1, 2), metal=(0, 2))
    p_columns, _ = stack(cell, s0 - 0.365, SHIFT_P_BOTTOM, 0.42, [SD] * 3, contacts=(0, 1, 2), metal=(0, 2))
    gate(cell, s0, N_BOTTOM - 0.13, SHIFT_N_CONTACT)
    gate(cell, s1, N_BOTTOM - 0.13, SHIFT_N_CONTACT)
    gate(cell, s0, SHIFT_P_HIGH, SHIFT_P_BOTTOM + 0.42 + 0.13)
    gate(cell, s1, SHIFT_P_LOW, SHIFT_P_BOTTOM + 0.42 + 0.13)
    down_to_tap(cell, n_columns[1])
    up_to_tap(cell, p_columns[1], top=SHIFT_P_BOTTOM + 0.42, tap=SHIFT_TAP)

    # shift to M41 and the inverter
    shift, shiftb = n_columns[0], n_columns[2]
    cell.rect("met1", shift - 0.115, N_BOTTOM - 0.02, shift + 0.115, SHIFT_P_BOTTOM + 0.44)
    gate_contact(cell, s2 + 0.12, INVERTER_CONTACT,
                 poly=(s2 - 0.015, INVERTER_CONTACT - 0.165, s2 + 0.255, INVERTER_CONTACT + 0.165))
    gate_contact(cell, s1 - 0.12, SHIFT_P_LOW, li=li_bar(s1 - 0.12, SHIFT_P_LOW))
    cell.rect("li", s2 + 0.035, INVERTER_CONTACT - 0.085, s2 + 0.785, INVERTER_CONTACT + 0.085)
    cell.rect("li", s2 + 0.615, INVERTER_CONTACT - 0.085, s2 + 0.785, SHIFT_P_LOW + 0.085)
    cell.rect("li", s2 + 0.615, SHIFT_P_LOW - 0.085, s1 + 0.045, SHIFT_P_LOW + 0.085)
    kit.mcon(cell, shift, SHIFT_P_LOW)

    # shiftb to M40
    cell.rect("met1", shiftb - 0.115, N_BOTTOM - 0.02, shiftb + 0.115, SHIFT_P_BOTTOM + 0.44)
    gate_contact(cell, s0, SHIFT_P_HIGH,
                 li=(s0 - 0.165, SHIFT_P_HIGH - 0.085, shiftb + 0.085, SHIFT_P_HIGH + 0.085))
    kit.mcon(cell, shiftb, SHIFT_P_HIGH)

    # q2 and q2b inputs
    # The two contacts sit 0.21 apart in poly at one height, so q2b's li
    # climbs over q2's to an mcon above the vss column.
    gate_contact(cell, s0 - 0.04, SHIFT_N_CONTACT,
                 li=(0.415, SHIFT_N_CONTACT - 0.085, s0 + 0.125, SHIFT_N_CONTACT + 0.085))
    kit.mcon(cell, 0.5, SHIFT_N_CONTACT)
    cell.rect("met1", 0.355, SHIFT_N_CONTACT, 0.645, 2.43)
    pins["q2"] = (0.5, 2.36)
    gate_contact(cell, s1, SHIFT_N_CONTACT, li=(s1 - 0.085, SHIFT_N_CONTACT - 0.165, s1 + 0.085, SHIFT_Q2B + 0.085))
    cell.rect("li", s0 + 0.135, SHIFT_Q2B - 0.085, s1 + 0.085, SHIFT_Q2B + 0.085)
    kit.mcon(cell, s0 + GATE_TO_COLUMN, SHIFT_Q2B)
    kit.via1(cell, s0 + GATE_TO_COLUMN, SHIFT_Q2B)
    pins["q2b"] = (s0 + GATE_TO_COLUMN, SHIFT_Q2B)

    pins["left"] = s2 - 0.365
    pins["right"] = s1 + 0.365
    return cell, pins


class Placement:
    """One instance of a subcell, and the map from its coordinates to the top cell's."""

    def __init__(self, top, cell, trans):
        self.trans = trans
        top.cell.insert(db.DCellInstArray(cell.cell.cell_index(), trans))

    def __call__(self, x, y):
        point = self.trans * db.DPoint(x, y)
        return point.x, point.y


def build(path):
    top = kit.Cell("prescaler45")
    first_cell, first_pins = first_flop(top)
    flop_cell, flop_pins = flop(top)
    shifter_cell, shifter_pins = level_shifter(top)

    # upper row, first and second flip-flops
    # Both rows share the vss tap at y = 0, and the lower row is turned over.
    x1 = 3.6
    x2 = x1 + first_pins["right"] + 0.27 - flop_pins["left"]
    first = Placement(top, first_cell, db.DTrans(db.DVector(x1, -0.17)))
    second = Placement(top, flop_cell, db.DTrans(db.DVector(x2, -0.17)))

    # lower row, third flip-flop and level shifter
    # The level shifter's well on vdd keeps 1.27 from the third flip-flop's on vddp.
    third = Placement(top, flop_cell, db.DTrans(db.DTrans.R180, db.DVector(3.04, 0.17)))
    shifter = Placement(top, shifter_cell, db.DTrans(db.DTrans.M0, db.DVector(6.4, 0.17)))

    left = first(first_pins["left"], 0)[0]
    right = second(flop_pins["right"], 0)[0]
    third_left = third(flop_pins["right"], 0)[0]
    third_right = third(flop_pins["left"], 0)[0]
    shifter_left = shifter(shifter_pins["left"], 0)[0]
    shifter_right = shifter(shifter_pins["right"], 0)[0]

    # taps and wells
    upper_tap = N_TAP - 0.17
    lower_tap = -upper_tap - TAP_HEIGHT
    shifter_tap = 0.17 - SHIFT_TAP - TAP_HEIGHT
    kit.tap_row(top, left, right, -0.17, "p")
    kit.tap_row(top, left, right, upper_tap, "n")
    kit.tap_row(top, third_left, third_right, lower_tap, "n")
    kit.tap_row(top, shifter_left, shifter_right, shifter_tap, "n")
    well_low = P_BOTTOM - 0.17 - 0.18
    well_high = upper_tap + TAP_HEIGHT + 0.18
    top.rect("nwell", left - 0.18, well_low, right + 0.18, well_high)
    top.rect("nwell", third_left - 0.18, -well_high, third_right + 0.18, -well_low)
    top.rect("nwell", shifter_left - 0.18, shifter_tap - 0.18, shifter_right + 0.18, 0.17 - INVERTER_P_BOTTOM + 0.18)

    # implants by row
    top.rect("nsdm", left - 0.125, N_BOTTOM - 0.17 - 0.125, right + 0.125, N_BOTTOM - 0.17 + 0.84 + 0.125)
    top.rect("psdm", left - 0.125, P_BOTTOM - 0.17 - 0.125, right + 0.125, P_TOP - 0.17 + 0.125)
    top.rect("nsdm", third_left - 0.125, 0.17 - N_BOTTOM - 1.0 - 0.125, shifter_right + 0.125, 0.17 - N_BOTTOM + 0.125)
    top.rect("psdm", third_left - 0.125, 0.17 - P_TOP - 0.125, third_right + 0.125, 0.17 - P_BOTTOM + 0.125)
    top.rect("psdm", shifter_left - 0.125, 0.17 - INVERTER_P_TOP - 0.125, shifter_right + 0.125,
             0.17 - INVERTER_P_BOTTOM + 0.125)

    # npc over the gate contacts
    # The level shifter's upper band leaves out the inverter, whose PMOS
    # starts 0.32 above its own gate contact.
    top.rect("npc", left - 0.05, LEVEL1 - 0.185 - 0.17, right + 0.05, LEVEL3 + 0.185 - 0.17)
    top.rect("npc", third_left - 0.05, 0.17 - LEVEL3 - 0.185, third_right + 0.05, 0.17 - LEVEL1 + 0.185)
    top.rect("npc", shifter_left - 0.05, 0.17 - INVERTER_CONTACT - 0.185, shifter_right + 0.05,
             0.17 - SHIFT_N_CONTACT + 0.185)
    top.rect("npc", shifter(0.6, 0)[0], 0.17 - SHIFT_P_HIGH - 0.185, shifter_right + 0.05,
             0.17 - INVERTER_CONTACT - 0.1)

    # rails
    rails = {
        "vss": (left, right, 0.0),
        "vddp": (left, right, upper_tap + TAP_HEIGHT / 2),
        "vddp_lower": (third_left, third_right, lower_tap + TAP_HEIGHT / 2),
        "vdd": (shifter_left, shifter_right, shifter_tap + TAP_HEIGHT / 2),
    }
    for x_low, x_high, y in rails.values():
        top.rect("met1", x_low, y - 0.17, x_high, y + 0.17)
        for k in range(int((x_high - x_low - 0.4) / 0.72) + 1):
            kit.mcon(top, x_low + 0.2 + 0.72 * k, y)

    # vddp strap on met4, which nothing else crosses here
    strap = left + 0.6
    for y in (rails["vddp"][2], rails["vddp_lower"][2]):
        kit.via1(top, strap, y)
        kit.via2(top, strap, y)
        kit.via3(top, strap, y)
        kit.centred(top, "met3", strap, y, 0.6, 0.42)
    top.rect("met4", strap - 0.165, rails["vddp_lower"][2] - 0.165, strap + 0.165, rails["vddp"][2] + 0.165)

    # clock
    # clk comes in on a met3 trunk at the middle of the cell, above the first
    # flip-flop's bar contact, and drops through via2 onto one met2 track in
    # each row's channel. The upper track feeds the first and second
    # flip-flops and the lower one the third. In each flip-flop a poly bar
    # joins the clocked gates under one contact, and only M6 of the first one
    # has a contact of its own.
    trunk = 3.9
    upper = first(*first_pins["clock"][1])[1]
    lower = third(*flop_pins["clock"])[1]
    upper_ends = [first(*first_pins["clock"][0])[0], second(*flop_pins["clock"])[0]]
    lower_end = third(*flop_pins["clock"])[0]
    top.rect("met2", upper_ends[0], upper - 0.13, upper_ends[1], upper + 0.13)
    top.rect("met2", lower_end, lower - 0.13, trunk, lower + 0.13)
    kit.via2(top, trunk, upper)
    kit.via2(top, trunk, lower)
    top.rect("met3", trunk - 0.15, lower, trunk + 0.15, upper)

    # q1
    start = first(*first_pins["output"])
    end = second(*flop_pins["input"])
    top.rect("met1", start[0], start[1] - 0.07, end[0], start[1] + 0.07)

    # q2
    # q2 runs back to the first flip-flop on met4, away from the clock's met2,
    # and drops on met3 to the lower row. A via stack's met3 alone is under the
    # 0.24 um2 minimum, hence the pads.
    start = second(*flop_pins["output"])
    end = first(*first_pins["q2"])
    for x in (start[0], end[0]):
        kit.via2(top, x, start[1])
        kit.via3(top, x, start[1])
        kit.centred(top, "met3", x, start[1], 0.6, 0.42)
    top.rect("met4", end[0] - 0.165, start[1] - 0.15, start[0] + 0.165, start[1] + 0.15)
    drop = 5.3
    kit.via3(top, drop, start[1])
    third_input = third(*flop_pins["input"])
    shifter_input = shifter(*shifter_pins["q2"])
    top.rect("met3", drop - 0.15, third_input[1], drop + 0.15, start[1])
    kit.via2(top, drop, third_input[1])
    kit.via1(top, drop, third_input[1])
    top.rect("met1", third_input[0], third_input[1] - 0.07, shifter_input[0], third_input[1] + 0.07)

    # q3 on met3, over the third flip-flop's NMOS
    start = third(*flop_pins["output"])
    end = first(*first_pins["q3"])
    kit.via2(top, *start)
    turn = -0.6
    top.rect("met3", start[0] - 0.15, start[1], start[0] + 0.15, turn + 0.15)
    top.rect("met3", end[0] - 0.15, turn - 0.15, start[0] + 0.15, turn + 0.15)
    top.rect("met3", end[0] - 0.15, turn - 0.15, end[0] + 0.15, end[1])

    # q2b on met2
    start = third(*flop_pins["inverted"])
    end = shifter(*shifter_pins["q2b"])
    top.rect("met2", start[0], start[1] - 0.13, end[0] + 0.16, start[1] + 0.13)
    top.rect("met2", end[0] - 0.16, end[1], end[0] + 0.16, start[1])

    # ports
    top.label("met3", "clk", trunk, 0.0)
    top.label("met2", "mc", *first(*first_pins["mc"]))
    top.label("met1", "out", *shifter(*shifter_pins["out"]))
    top.label("met1", "vddp", right - 0.3, rails["vddp"][2])
    top.label("met1", "vdd", shifter_right - 0.3, rails["vdd"][2])
    top.label("met1", "vss", right - 0.3, 0.0)

    top.write(path)
    return top


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: prescaler45.py OUTPUT.gds")
    build(sys.argv[1])
