"""E-TSPC 4/5 prescaler on vddp, three flip-flops and the level shifter to vdd.

Two rows share the vss tap between them. The upper row holds the first
flip-flop and the second one, the lower row (turned over) the third flip-flop
and the level shifter, whose PMOS sit in an n-well of their own on vdd.

Clock distribution: clk enters on a met3 trunk in the middle of the cell and
drops through via2 onto one met2 track in the channel of each row. The upper
track serves the first and second flip-flops, the lower one the third, so each
flip-flop hangs on about the same length of wire. Inside a flip-flop, a wide
poly bar in the channel joins the gates of the clocked stages with one contact,
and only the first flip-flop's extra precharge device (M6) has a contact of its
own.
"""

import sys

import klayout.db as db

import kit

L = 0.15
SD = kit.SD
HALF = SD / 2 + L / 2       # gate to the centre of its neighbouring column

# row heights, from the vss tap (0 to 0.34) up to the vddp tap
N_BOTTOM = 0.66
LEVEL1 = 1.82               # NMOS gate contacts, first li track
LEVEL2 = 2.18               # second li track
LEVEL3 = 2.56               # clock bar and its contact
P_BOTTOM = 2.88
P_TOP = 4.38
N_TAP = 4.71
TAP_HEIGHT = 0.34

# level shifter heights
SHIFT_N_HEAD = 2.06
SHIFT_Q2B = 2.42
SHIFT_P_LOW = 2.84
SHIFT_P_HIGH = 3.38
SHIFT_P_BOTTOM = 3.70
INVERTER_P_BOTTOM = SHIFT_P_LOW + 0.32
INVERTER_P_TOP = INVERTER_P_BOTTOM + 1.68
SHIFT_TAP = INVERTER_P_TOP + 0.33


def subcell(top, name):
    """A cell in the same layout as top, drawn with the kit's functions."""
    cell = kit.Cell.__new__(kit.Cell)
    cell.layout = top.layout
    cell.cell = top.layout.create_cell(name)
    cell.index = top.index
    return cell


def box(cell, layer, x, y, width, height):
    kit.centred(cell, layer, x, y, width, height)


def stack(cell, x, y, w, widths, contacts=(), metal=(), trim=None):
    """Diffusion from x holding gates between columns of the given widths.

    Columns listed in contacts get licons and li, those in metal also mcons
    and met1. trim maps a column to "top" or "bottom", the end at which its
    li stops just past the last licon.
    Implants are drawn by row in the top cell. Returns the centres of the
    columns and of the gates.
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
            box(cell, "licon", cx, cy, kit.CONTACT, kit.CONTACT)
            if k in metal:
                box(cell, "mcon", cx, cy, kit.CONTACT, kit.CONTACT)
        li_low = centres[0] - 0.165 if trim.get(k) == "bottom" else y - 0.04
        li_high = centres[-1] + 0.165 if trim.get(k) == "top" else y + w + 0.04
        cell.rect("li", cx - 0.085, li_low, cx + 0.085, li_high)
        if k in metal:
            cell.rect("met1", cx - 0.115, y - 0.02, cx + 0.115, y + w + 0.02)
    return columns, gates


def gate(cell, x, low, high):
    cell.rect("poly", x - L / 2, low, x + L / 2, high)


def contact(cell, x, y, poly=None, li=None):
    """Poly contact at (x, y): a 0.27 by 0.33 poly pad unless poly is given,
    and a 0.17 by 0.33 li pad unless li is given (boxes as x1, y1, x2, y2)."""
    box(cell, "licon", x, y, kit.CONTACT, kit.CONTACT)
    if poly:
        cell.rect("poly", *poly)
    else:
        box(cell, "poly", x, y, 0.27, 0.33)
    if li:
        cell.rect("li", *li)
    else:
        box(cell, "li", x, y, 0.17, 0.33)


def flat_li(x, y, left=0.165, right=0.165):
    """li box 0.17 high around a licon at (x, y)."""
    return (x - left, y - 0.085, x + right, y + 0.085)


def to_vss(cell, x):
    cell.rect("li", x - 0.085, 0.17, x + 0.085, N_BOTTOM + 0.04)


def to_vddp(cell, x, top=P_TOP, tap=N_TAP):
    cell.rect("li", x - 0.085, top - 0.04, x + 0.085, tap + TAP_HEIGHT / 2)


def flop(top):
    """Second and third flip-flops: input inverter, then the p latch, the n
    stage and the output stage, the last two drawn mirrored so that the
    output sits next to the input."""
    cell = subcell(top, "prescaler45_flop")
    pins = {}

    # input inverter
    a0 = -1.0
    p_col, _ = stack(cell, a0 - 0.365, P_TOP - 0.84, 0.84, [SD, SD], contacts=(0, 1))
    n_col, _ = stack(cell, a0 - 0.365, N_BOTTOM, 0.42, [SD, SD], contacts=(0, 1))
    gate(cell, a0, N_BOTTOM - 0.13, P_TOP + 0.13)
    to_vss(cell, n_col[0])
    to_vddp(cell, p_col[0])
    inverted = n_col[1]
    cell.rect("li", inverted - 0.085, N_BOTTOM + 0.42, inverted + 0.085, P_TOP - 0.84)
    kit.mcon(cell, inverted, 1.56)
    kit.via1(cell, inverted, 1.56)

    # input contact, moved off the inverter's output
    contact(cell, a0 - 0.17, 2.36, poly=(a0 - 0.305, 2.195, a0 - 0.035, 2.525))
    kit.mcon(cell, a0 - 0.17, 2.36)
    pins["input"] = (a0 - 0.17, 2.36)

    # output and n stages
    n_col, n_gate = stack(cell, -0.365, N_BOTTOM, 0.84, [SD] * 5, contacts=(0, 2, 4), metal=(0, 4))
    p_col, _ = stack(cell, -0.365, P_BOTTOM, 1.5, [SD, 0.73, SD], contacts=(0, 1, 2), metal=(0,))
    g0, g1, g2, g3 = n_gate
    gate(cell, g0, N_BOTTOM - 0.13, P_TOP + 0.13)
    gate(cell, g1, N_BOTTOM - 0.13, LEVEL3)
    gate(cell, g2, N_BOTTOM - 0.13, P_TOP + 0.13)
    gate(cell, g3, N_BOTTOM - 0.13, LEVEL1)
    to_vss(cell, n_col[2])
    to_vddp(cell, p_col[1])

    # output
    output = n_col[0]
    cell.rect("met1", output - 0.115, N_BOTTOM + 0.84, output + 0.115, P_BOTTOM + 0.02)
    kit.via1(cell, output, 2.06)
    pins["output"] = (output, 2.06)

    # y node: li from its gate contact to the p drain, met1 up from the n drain
    contact(cell, g0, LEVEL2)
    y_p = p_col[2]
    cell.rect("li", g0 - 0.085, LEVEL2 - 0.085, y_p + 0.085, LEVEL2 + 0.085)
    cell.rect("li", y_p - 0.085, LEVEL2 - 0.085, y_p + 0.085, P_BOTTOM + 0.04)
    kit.mcon(cell, y_p, LEVEL2)
    y_n = n_col[4]
    cell.rect("met1", y_n - 0.115, N_BOTTOM - 0.02, y_n + 0.115, LEVEL2 + 0.07)
    cell.rect("met1", y_p, LEVEL2 - 0.07, y_n, LEVEL2 + 0.07)

    # p latch
    b0 = g2 + 1.0
    b1 = b0 + 0.44
    p_col, _ = stack(cell, b0 - 0.365, P_BOTTOM, 1.5, [SD] * 3, contacts=(0, 2))
    # the vss column's li stops short of the latch input's contact above it
    n_col, _ = stack(cell, b1 - 0.365, N_BOTTOM, 0.6, [SD, SD], contacts=(0, 1), trim={1: "top"})
    gate(cell, b0, LEVEL3, P_TOP + 0.13)
    gate(cell, b1, N_BOTTOM - 0.13, P_TOP + 0.13)
    to_vddp(cell, p_col[2])
    to_vss(cell, n_col[1])

    # x node in li: both drains and the n stage's gate contact
    contact(cell, g3, LEVEL1, li=flat_li(g3, LEVEL1))
    x_p, x_n = p_col[0], n_col[0]
    cell.rect("li", g3 - 0.165, LEVEL1 - 0.085, x_n + 0.085, LEVEL1 + 0.085)
    cell.rect("li", x_p - 0.085, LEVEL1 - 0.085, x_p + 0.085, P_BOTTOM + 0.04)
    cell.rect("li", x_n - 0.085, N_BOTTOM + 0.6, x_n + 0.085, LEVEL1 + 0.085)

    # inverted input to the latch on met2; its contact sits off the x drain
    contact(cell, b1 + 0.13, 1.56, poly=(b1 - 0.005, 1.395, b1 + 0.265, 1.725))
    kit.mcon(cell, b1 + 0.13, 1.56)
    kit.via1(cell, b1 + 0.13, 1.56)
    box(cell, "npc", b1 + 0.13, 1.56, 0.37, 0.37)
    cell.rect("met2", inverted, 1.43, b1 + 0.13, 1.69)
    pins["inverted"] = (inverted, 1.56)

    # clock bar over the channel
    cell.rect("poly", g1 - L / 2, LEVEL3 - 0.165, b0 + L / 2, LEVEL3 + 0.165)
    clock = g1 + HALF
    box(cell, "licon", clock, LEVEL3, kit.CONTACT, kit.CONTACT)
    cell.rect("li", *flat_li(clock, LEVEL3))
    kit.mcon(cell, clock, LEVEL3)
    kit.via1(cell, clock, LEVEL3)
    pins["clock"] = (clock, LEVEL3)

    pins["left"] = a0 - 0.365
    pins["right"] = b1 + 0.365
    return cell, pins


def first_flop(top):
    """First flip-flop: two p latches, one for q2 and one for q3 or mc, an n
    stage that ANDs them and the output stage, output at the right."""
    cell = subcell(top, "prescaler45_first_flop")
    pins = {}

    # output and n stages
    n_col, n_gate = stack(cell, -0.365, N_BOTTOM, 0.84, [SD] * 6, contacts=(0, 3, 5), metal=(0, 5))
    p_col, _ = stack(cell, 0.515, P_BOTTOM, 1.5, [SD, 0.73, SD], contacts=(0, 1, 2), metal=(2,))
    m0, m1, m2, m3, m4 = n_gate
    gate(cell, m0, N_BOTTOM - 0.13, LEVEL1)
    gate(cell, m1, N_BOTTOM - 0.13, LEVEL1)
    gate(cell, m2, N_BOTTOM - 0.13, P_TOP + 0.13)
    gate(cell, m3, N_BOTTOM - 0.13, LEVEL3)
    gate(cell, m4, N_BOTTOM - 0.13, P_TOP + 0.13)
    to_vss(cell, n_col[3])
    to_vddp(cell, p_col[1])

    # output q1
    output = n_col[5]
    cell.rect("met1", output - 0.115, N_BOTTOM + 0.84, output + 0.115, P_BOTTOM + 0.02)
    pins["output"] = (output, 2.36)

    # y node: li from its gate contact to the p drain, met1 up from the n drain
    contact(cell, m4, LEVEL2)
    y_p = p_col[0]
    cell.rect("li", y_p - 0.085, LEVEL2 - 0.085, m4 + 0.085, LEVEL2 + 0.085)
    cell.rect("li", y_p - 0.085, LEVEL2 - 0.085, y_p + 0.085, P_BOTTOM + 0.04)
    kit.mcon(cell, y_p, LEVEL2)
    y_n = n_col[0]
    cell.rect("met1", y_n - 0.115, N_BOTTOM - 0.02, y_n + 0.115, LEVEL2 + 0.07)
    cell.rect("met1", y_n, LEVEL2 - 0.07, y_p, LEVEL2 + 0.07)

    # q2 latch
    p0, p1 = -1.0, -0.56
    p_col, _ = stack(cell, p0 - 0.365, P_BOTTOM, 1.5, [SD] * 3, contacts=(0, 2))
    n_col, _ = stack(cell, p0 - 0.365, N_BOTTOM, 0.6, [SD, SD], contacts=(0, 1))
    gate(cell, p0, N_BOTTOM - 0.13, P_TOP + 0.13)
    gate(cell, p1, LEVEL3, P_TOP + 0.13)
    to_vddp(cell, p_col[0])
    to_vss(cell, n_col[0])

    # x node in li
    contact(cell, m0 - 0.08, LEVEL1, poly=(m0 - 0.215, LEVEL1 - 0.165, m0 + 0.055, LEVEL1 + 0.165),
            li=flat_li(m0 - 0.08, LEVEL1))
    x_p, x_n = p_col[2], n_col[1]
    cell.rect("li", x_n - 0.085, LEVEL1 - 0.085, m0 + 0.085, LEVEL1 + 0.085)
    cell.rect("li", x_p - 0.085, LEVEL1 - 0.085, x_p + 0.085, P_BOTTOM + 0.04)
    cell.rect("li", x_n - 0.085, N_BOTTOM + 0.6, x_n + 0.085, LEVEL1 + 0.085)

    # q2 input, contact to the left of the x drain
    contact(cell, p0 - 0.13, 2.06, li=(p0 - 0.45, 1.895, p0 - 0.045, 2.225))
    kit.mcon(cell, p0 - 0.35, 2.06)
    kit.via1(cell, p0 - 0.35, 2.06)
    pins["q2"] = (p0 - 0.35, 2.06)

    # q3 and mc latch, b1 in two columns joined over the top
    k0, k1, k2 = -2.88, -2.44, -2.0
    p_col, _ = stack(cell, k0 - 0.365, P_BOTTOM, 1.5, [SD] * 4, contacts=(0, 1, 2, 3), metal=(0, 2, 3))
    n_col, _ = stack(cell, k0 - 0.365, N_BOTTOM, 0.6, [SD] * 3, contacts=(0, 2), metal=(2,))
    gate(cell, k0, N_BOTTOM - 0.13, P_TOP + 0.13)
    gate(cell, k1, N_BOTTOM - 0.13, P_TOP + 0.13)
    gate(cell, k2, LEVEL3, P_TOP + 0.13)
    to_vddp(cell, p_col[1])
    to_vss(cell, n_col[0])
    cell.rect("met1", p_col[0] - 0.115, P_TOP - 0.32, p_col[2] + 0.115, P_TOP + 0.02)

    # w node: n drain and p drain joined under the latch, then met2 to the n stage
    w_p, w_n = p_col[3], n_col[2]
    cell.rect("met1", w_n - 0.07, N_BOTTOM + 0.62, w_p + 0.07, N_BOTTOM + 0.78)
    cell.rect("met1", w_p - 0.07, N_BOTTOM + 0.62, w_p + 0.07, P_BOTTOM + 0.02)
    kit.via1(cell, w_p, 1.56)
    contact(cell, m1, LEVEL1, li=(m1 - 0.165, LEVEL1 - 0.085, m1 + 0.165, LEVEL1 + 0.085))
    cell.rect("li", m1 - 0.085, 1.395, m1 + 0.085, LEVEL1)
    kit.mcon(cell, m1, 1.56)
    kit.via1(cell, m1, 1.56)
    cell.rect("met2", w_p, 1.43, m1, 1.69)

    # mc and q3 inputs, contacts pushed apart
    contact(cell, k0 - 0.04, LEVEL1, li=flat_li(k0 - 0.04, LEVEL1))
    kit.mcon(cell, k0 - 0.04, LEVEL1)
    kit.via1(cell, k0 - 0.04, LEVEL1)
    pins["mc"] = (k0 - 0.04, LEVEL1)
    contact(cell, k1 + 0.04, LEVEL1, li=flat_li(k1 + 0.04, LEVEL1))
    kit.mcon(cell, k1 + 0.04, LEVEL1)
    kit.via1(cell, k1 + 0.04, LEVEL1)
    kit.via2(cell, k1 + 0.04, LEVEL1)
    pins["q3"] = (k1 + 0.04, LEVEL1)

    # clock: M6 on its own contact, the other clocked gates on the bar
    contact(cell, k2, LEVEL3, li=flat_li(k2, LEVEL3, left=0.45, right=0.165))
    kit.mcon(cell, k2 - 0.3, LEVEL3)
    kit.via1(cell, k2 - 0.3, LEVEL3)
    cell.rect("poly", p1 - L / 2, LEVEL3 - 0.165, m3 + L / 2, LEVEL3 + 0.165)
    clock = 0.16
    box(cell, "licon", clock, LEVEL3, kit.CONTACT, kit.CONTACT)
    cell.rect("li", *flat_li(clock, LEVEL3))
    kit.mcon(cell, clock, LEVEL3)
    kit.via1(cell, clock, LEVEL3)
    pins["clock"] = [(k2 - 0.3, LEVEL3), (clock, LEVEL3)]

    pins["left"] = k0 - 0.365
    pins["right"] = m4 + 0.365
    return cell, pins


def level_shifter(top):
    """Cross-coupled level shifter and the output inverter, both on vdd."""
    cell = subcell(top, "prescaler45_level_shifter")
    pins = {}

    # output inverter; out joins its drains in li so that q2 can cross in met1
    s2 = 0.0
    n_col, _ = stack(cell, s2 - 0.365, N_BOTTOM, 0.84, [SD, SD], contacts=(0, 1), metal=(0,))
    p_col, _ = stack(cell, s2 - 0.365, INVERTER_P_BOTTOM, 1.68, [SD, SD], contacts=(0, 1), trim={1: "bottom"})
    gate(cell, s2, N_BOTTOM - 0.13, INVERTER_P_TOP + 0.13)
    to_vss(cell, n_col[1])
    to_vddp(cell, p_col[1], top=INVERTER_P_TOP, tap=SHIFT_TAP)
    out = n_col[0]
    cell.rect("li", out - 0.085, N_BOTTOM + 0.84, out + 0.085, INVERTER_P_BOTTOM)
    pins["out"] = (out, N_BOTTOM + 0.42)

    # latch
    s0, s1 = 1.2, 1.64
    n_col, _ = stack(cell, s0 - 0.365, N_BOTTOM, 1.0, [SD] * 3, contacts=(0, 1, 2), metal=(0, 2))
    p_col, _ = stack(cell, s0 - 0.365, SHIFT_P_BOTTOM, 0.42, [SD] * 3, contacts=(0, 1, 2), metal=(0, 2))
    gate(cell, s0, N_BOTTOM - 0.13, SHIFT_N_HEAD)
    gate(cell, s1, N_BOTTOM - 0.13, SHIFT_N_HEAD)
    gate(cell, s0, SHIFT_P_HIGH, SHIFT_P_BOTTOM + 0.42 + 0.13)
    gate(cell, s1, SHIFT_P_LOW, SHIFT_P_BOTTOM + 0.42 + 0.13)
    to_vss(cell, n_col[1])
    to_vddp(cell, p_col[1], top=SHIFT_P_BOTTOM + 0.42, tap=SHIFT_TAP)

    # shift: met1 between the drains, li to the gates of M41 and the inverter
    shift, shiftb = n_col[0], n_col[2]
    cell.rect("met1", shift - 0.115, N_BOTTOM - 0.02, shift + 0.115, SHIFT_P_BOTTOM + 0.44)
    contact(cell, s2 + 0.12, SHIFT_P_LOW, poly=(s2 - 0.015, SHIFT_P_LOW - 0.165, s2 + 0.255, SHIFT_P_LOW + 0.165))
    contact(cell, s1 - 0.12, SHIFT_P_LOW, li=flat_li(s1 - 0.12, SHIFT_P_LOW))
    cell.rect("li", s2 + 0.035, SHIFT_P_LOW - 0.085, s1 + 0.045, SHIFT_P_LOW + 0.085)
    kit.mcon(cell, shift, SHIFT_P_LOW)

    # shiftb: met1 between the drains, li to the gate of M40
    cell.rect("met1", shiftb - 0.115, N_BOTTOM - 0.02, shiftb + 0.115, SHIFT_P_BOTTOM + 0.44)
    contact(cell, s0, SHIFT_P_HIGH, li=(s0 - 0.165, SHIFT_P_HIGH - 0.085, shiftb + 0.085, SHIFT_P_HIGH + 0.085))
    kit.mcon(cell, shiftb, SHIFT_P_HIGH)

    # q2 and q2b inputs; q2b's li climbs over q2's contact to an mcon above the vss column
    contact(cell, s0 - 0.04, SHIFT_N_HEAD, li=(0.415, SHIFT_N_HEAD - 0.085, s0 + 0.125, SHIFT_N_HEAD + 0.085))
    kit.mcon(cell, 0.5, SHIFT_N_HEAD)
    cell.rect("met1", 0.355, SHIFT_N_HEAD, 0.645, 2.43)
    pins["q2"] = (0.5, 2.36)
    contact(cell, s1, SHIFT_N_HEAD, li=(s1 - 0.085, SHIFT_N_HEAD - 0.165, s1 + 0.085, SHIFT_Q2B + 0.085))
    cell.rect("li", s0 + 0.135, SHIFT_Q2B - 0.085, s1 + 0.085, SHIFT_Q2B + 0.085)
    kit.mcon(cell, s0 + HALF, SHIFT_Q2B)
    kit.via1(cell, s0 + HALF, SHIFT_Q2B)
    pins["q2b"] = (s0 + HALF, SHIFT_Q2B)

    pins["left"] = s2 - 0.365
    pins["right"] = s1 + 0.365
    return cell, pins


class Placement:
    """Where a subcell sits: local to top coordinates."""

    def __init__(self, top, cell, trans):
        self.trans = trans
        top.cell.insert(db.DCellInstArray(cell.cell.cell_index(), trans))

    def __call__(self, x, y):
        point = self.trans * db.DPoint(x, y)
        return point.x, point.y


def build(path):
    top = kit.Cell("prescaler45")
    first, first_pins = first_flop(top)
    flip, flop_pins = flop(top)
    shifter, shifter_pins = level_shifter(top)

    # upper row: rows run upward from the shared vss tap at y = 0
    x1 = 3.6
    x2 = x1 + first_pins["right"] + 0.27 - flop_pins["left"]
    ff1 = Placement(top, first, db.DTrans(db.DVector(x1, -0.17)))
    ff2 = Placement(top, flip, db.DTrans(db.DVector(x2, -0.17)))

    # lower row, turned over
    x3 = 3.04
    xs = 6.4
    ff3 = Placement(top, flip, db.DTrans(db.DTrans.R180, db.DVector(x3, 0.17)))
    ls = Placement(top, shifter, db.DTrans(db.DTrans.M0, db.DVector(xs, 0.17)))

    left = ff1(first_pins["left"], 0)[0]
    right = ff2(flop_pins["right"], 0)[0]
    ff3_left = ff3(flop_pins["right"], 0)[0]
    ff3_right = ff3(flop_pins["left"], 0)[0]
    ls_left = ls(shifter_pins["left"], 0)[0]
    ls_right = ls(shifter_pins["right"], 0)[0]

    # taps and wells
    top_tap = N_TAP - 0.17
    kit.tap_row(top, left, right, -0.17, "p")
    kit.tap_row(top, left, right, top_tap, "n")
    kit.tap_row(top, ff3_left, ff3_right, -top_tap - TAP_HEIGHT, "n")
    shifter_tap = -(SHIFT_TAP - 0.17) - TAP_HEIGHT
    kit.tap_row(top, ls_left, ls_right, shifter_tap, "n")
    well_low = P_BOTTOM - 0.17 - 0.18
    well_high = top_tap + TAP_HEIGHT + 0.18
    top.rect("nwell", left - 0.18, well_low, right + 0.18, well_high)
    top.rect("nwell", ff3_left - 0.18, -well_high, ff3_right + 0.18, -well_low)
    top.rect("nwell", ls_left - 0.18, shifter_tap - 0.18, ls_right + 0.18, 0.17 - INVERTER_P_BOTTOM + 0.18)

    # implants by row
    top.rect("nsdm", left - 0.125, N_BOTTOM - 0.17 - 0.125, right + 0.125, N_BOTTOM - 0.17 + 0.84 + 0.125)
    top.rect("psdm", left - 0.125, P_BOTTOM - 0.17 - 0.125, right + 0.125, P_TOP - 0.17 + 0.125)
    top.rect("nsdm", ff3_left - 0.125, 0.17 - (N_BOTTOM + 1.0 + 0.125), ls_right + 0.125, 0.17 - N_BOTTOM + 0.125)
    top.rect("psdm", ff3_left - 0.125, 0.17 - P_TOP - 0.125, ff3_right + 0.125, 0.17 - P_BOTTOM + 0.125)
    top.rect("psdm", ls_left - 0.125, 0.17 - INVERTER_P_TOP - 0.125, ls_right + 0.125,
             0.17 - INVERTER_P_BOTTOM + 0.125)

    # npc over each row's gate contacts
    top.rect("npc", left - 0.05, LEVEL1 - 0.185 - 0.17, right + 0.05, LEVEL3 + 0.185 - 0.17)
    top.rect("npc", ff3_left - 0.05, 0.17 - LEVEL3 - 0.185, ff3_right + 0.05, 0.17 - LEVEL1 + 0.185)
    top.rect("npc", ls_left - 0.05, 0.17 - SHIFT_P_LOW - 0.185, ls_right + 0.05, 0.17 - SHIFT_N_HEAD + 0.185)
    top.rect("npc", ls(0.6, 0)[0], 0.17 - SHIFT_P_HIGH - 0.185, ls_right + 0.05, 0.17 - SHIFT_P_LOW - 0.085)

    # rails on met1 over the taps
    rails = {
        "vss": (left, right, 0.0),
        "vddp": (left, right, top_tap + TAP_HEIGHT / 2),
        "vddp_low": (ff3_left, ff3_right, -top_tap - TAP_HEIGHT / 2),
        "vdd": (ls_left, ls_right, shifter_tap + TAP_HEIGHT / 2),
    }
    for name, (x_low, x_high, y) in rails.items():
        top.rect("met1", x_low, y - 0.17, x_high, y + 0.17)
        tap_low = max(x_low, left if name != "vdd" else ls_left)
        count = int((x_high - tap_low - 0.4) / 0.72) + 1
        for k in range(count):
            kit.mcon(top, tap_low + 0.2 + 0.72 * k, y)

    # vddp of both rows joined by a met4 strap, which crosses nothing else on met4
    strap = left + 0.6
    for y in (rails["vddp"][2], rails["vddp_low"][2]):
        kit.via1(top, strap, y)
        kit.via2(top, strap, y)
        kit.via3(top, strap, y)
        box(top, "met3", strap, y, 0.6, 0.42)
    top.rect("met4", strap - 0.165, rails["vddp_low"][2] - 0.165, strap + 0.165, rails["vddp"][2] + 0.165)

    # clock trunk on met3, one met2 track a row
    trunk = 3.9
    upper = ff1(*first_pins["clock"][1])[1]
    lower = ff3(*flop_pins["clock"])[1]
    upper_ends = [ff1(*first_pins["clock"][0])[0], ff2(*flop_pins["clock"])[0]]
    lower_end = ff3(*flop_pins["clock"])[0]
    top.rect("met2", upper_ends[0], upper - 0.13, upper_ends[1], upper + 0.13)
    top.rect("met2", lower_end, lower - 0.13, trunk, lower + 0.13)
    kit.via2(top, trunk, upper)
    kit.via2(top, trunk, lower)
    top.rect("met3", trunk - 0.15, lower, trunk + 0.15, upper)

    # q1 on met1 from the first flip-flop's output to the second's input
    start = ff1(*first_pins["output"])
    end = ff2(*flop_pins["input"])
    top.rect("met1", start[0], start[1] - 0.07, end[0], start[1] + 0.07)

    # q2: met4 back along the upper row, clear of the clock's met2, and met3
    # down to the lower row; a via stack's met3 alone is under the minimum area
    start = ff2(*flop_pins["output"])
    end = ff1(*first_pins["q2"])
    for x in (start[0], end[0]):
        kit.via2(top, x, start[1])
        kit.via3(top, x, start[1])
        box(top, "met3", x, start[1], 0.6, 0.42)
    top.rect("met4", end[0] - 0.165, start[1] - 0.15, start[0] + 0.165, start[1] + 0.15)
    drop = 5.3
    kit.via3(top, drop, start[1])
    ff3_input = ff3(*flop_pins["input"])
    shifter_q2 = ls(*shifter_pins["q2"])
    top.rect("met3", drop - 0.15, ff3_input[1], drop + 0.15, start[1])
    kit.via2(top, drop, ff3_input[1])
    kit.via1(top, drop, ff3_input[1])
    top.rect("met1", ff3_input[0], ff3_input[1] - 0.07, shifter_q2[0], ff3_input[1] + 0.07)

    # q3: met3 from the third flip-flop's output, over its n devices and up to
    # the first flip-flop's latch
    start = ff3(*flop_pins["output"])
    end = ff1(*first_pins["q3"])
    kit.via2(top, *start)
    turn = -1.0
    top.rect("met3", start[0] - 0.15, start[1], start[0] + 0.15, turn + 0.15)
    top.rect("met3", end[0] - 0.15, turn - 0.15, start[0] + 0.15, turn + 0.15)
    top.rect("met3", end[0] - 0.15, turn - 0.15, end[0] + 0.15, end[1])

    # q2b on met2 from the third flip-flop's inverter to the level shifter
    start = ff3(*flop_pins["inverted"])
    end = ls(*shifter_pins["q2b"])
    top.rect("met2", start[0], start[1] - 0.13, end[0] + 0.16, start[1] + 0.13)
    top.rect("met2", end[0] - 0.16, end[1], end[0] + 0.16, start[1])

    # ports
    top.label("met3", "clk", trunk, 0.0)
    top.label("met2", "mc", *ff1(*first_pins["mc"]))
    top.label("met1", "out", *ls(*shifter_pins["out"]))
    top.label("met1", "vddp", right - 0.3, rails["vddp"][2])
    top.label("met1", "vdd", ls_right - 0.3, rails["vdd"][2])
    top.label("met1", "vss", right - 0.3, 0.0)

    top.write(path)
    return top


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: prescaler45.py OUTPUT.gds")
    build(sys.argv[1])
