import sys

import klayout.db as db

import kit

L = 0.15
WIDTH = 12.9

# P devices stand on one line above the channel and N devices hang from one
# below it, so every gate is contacted in the channel and the rails are fed by
# met1 straps. In the channel met1 runs up and down and met2 across.
N_TOP = 3.09
ROW_Q = 3.44
ROW_LATCH = 3.89
ROW_LAUNCH_P = 4.34
# launch_n runs on the row of the P gate pads, so its gates need no drop
ROW_LAUNCH_N = 4.79
P_BOTTOM = 5.14
TAP_HEIGHT = 0.34
N_TAP = P_BOTTOM + 4.6 + 0.35
SIDE_STEP = 1.45


def vertical(cell, layer, x, y1, y2, width=0.23):
    cell.rect(layer, x - width / 2, min(y1, y2), x + width / 2, max(y1, y2))


def horizontal(cell, layer, x1, x2, y, width=0.14):
    cell.rect(layer, min(x1, x2), y - width / 2, max(x1, x2), y + width / 2)


def poly(cell, x1, y1, x2, y2):
    cell.rect("poly", min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


def gate_pad(cell, x, y, length=0.33):
    kit.poly_contact(cell, x, y, length)
    kit.mcon(cell, x, y)


def to_vdd(cell, device):
    x = device["sd"][0]
    vertical(cell, "met1", x, device["diff"][3], N_TAP)


def to_vss(cell, device):
    x = device["sd"][0]
    vertical(cell, "met1", x, TAP_HEIGHT, device["diff"][1])


def shared_gate(cell, x):
    poly(cell, x - L / 2, N_TOP, x + L / 2, P_BOTTOM)


def master_stage(cell, x, p_width, n_width, input_row):
    """One clocked TSPC stage, its P stack clocked by launch_n and its N device on the shared input gate."""
    stack = kit.mos(cell, x, P_BOTTOM, "p", p_width, L, nf=2, gates=None)
    pull_down = kit.mos(cell, x, N_TOP - n_width, "n", n_width, L, gates=None)
    data_gate, clock_gate = stack["gates"]
    shared_gate(cell, data_gate)
    gate_pad(cell, data_gate, input_row)
    kit.via1(cell, data_gate, input_row)

    # launch_n gate
    # The pad sits 0.02 um right of the gate to keep 0.21 um from the data gate's poly.
    poly(cell, clock_gate - L / 2, ROW_LAUNCH_N, clock_gate + L / 2, P_BOTTOM)
    gate_pad(cell, clock_gate + 0.02, ROW_LAUNCH_N)
    kit.via1(cell, clock_gate + 0.02, ROW_LAUNCH_N)

    # output taken out sideways
    side = x + SIDE_STEP
    p_out = stack["sd"][2]
    n_out = pull_down["sd"][1]
    p_turn = P_BOTTOM + p_width / 2
    n_turn = N_TOP - n_width / 2
    horizontal(cell, "met1", p_out, side + 0.07, p_turn)
    horizontal(cell, "met1", n_out, side + 0.07, n_turn)
    vertical(cell, "met1", side, n_turn - 0.07, p_turn + 0.07, width=0.14)
    kit.via1(cell, side, ROW_LATCH)

    to_vdd(cell, stack)
    to_vss(cell, pull_down)
    return data_gate, side, stack, pull_down


def build(path):
    cell = kit.Cell("divide2")

    # clock split XA1, XA2
    split_p = kit.mos(cell, 0.4, P_BOTTOM, "p", 2.4, L, gates=None)
    split_n = kit.mos(cell, 0.4, N_TOP - 2.4, "n", 2.4, L, gates=None)
    clk_gate = split_p["gates"][0]
    shared_gate(cell, clk_gate)
    gate_pad(cell, clk_gate - 0.2, ROW_LAUNCH_P)
    cell.label("met1", "clk", clk_gate - 0.2, ROW_LAUNCH_P)
    split_out = split_p["sd"][1]
    vertical(cell, "met1", split_out, N_TOP, P_BOTTOM)
    kit.via1(cell, split_out, ROW_LATCH)
    to_vdd(cell, split_p)
    to_vss(cell, split_n)

    # pass gate XT1, XT2
    # Each gate is tied to the far rail by a poly line round its partner, which
    # keeps met1 free in the channel. The lines carry no current.
    pass_p = kit.mos(cell, 1.9, P_BOTTOM, "p", 0.7, L, gates=None)
    pass_n = kit.mos(cell, 1.9, N_TOP - 1.35, "n", 1.35, L, gates=None)
    pass_in, pass_out = pass_p["sd"]
    pass_gate = pass_p["gates"][0]
    for x in (pass_in, pass_out):
        vertical(cell, "met1", x, N_TOP, P_BOTTOM)
    kit.via1(cell, pass_in, ROW_LATCH)
    kit.via1(cell, pass_out, ROW_LAUNCH_P)

    vss_tie = 1.5
    vss_jog = 4.1
    vss_pad = 0.75
    poly(cell, pass_gate - L / 2, vss_jog - L / 2, pass_gate + L / 2, P_BOTTOM)
    poly(cell, vss_tie - L / 2, vss_jog - L / 2, pass_gate + L / 2, vss_jog + L / 2)
    poly(cell, vss_tie - L / 2, vss_pad, vss_tie + L / 2, vss_jog + L / 2)
    kit.poly_contact(cell, vss_tie, vss_pad)
    vertical(cell, "li", vss_tie, TAP_HEIGHT / 2, vss_pad, width=0.17)

    # launch_n inverter XB1, XB2
    inverter_p = kit.mos(cell, 3.2, P_BOTTOM, "p", 4.6, L, gates=None)
    inverter_n = kit.mos(cell, 3.2, N_TOP - 1.0, "n", 1.0, L, gates=None)
    launch_gate = inverter_p["gates"][0]
    launch_out = inverter_p["sd"][1]
    shared_gate(cell, launch_gate)
    gate_pad(cell, launch_gate - 0.2, ROW_LATCH)
    kit.via1(cell, launch_gate - 0.2, ROW_LATCH)
    vertical(cell, "met1", launch_out, N_TOP, P_BOTTOM)
    kit.via1(cell, launch_out, ROW_LAUNCH_N)
    to_vdd(cell, inverter_p)
    to_vss(cell, inverter_n)

    # XT1's gate runs up beside XT2 to XB1's vdd column
    vdd_tie = 2.85
    vdd_jog = 3.39
    tie_top = P_BOTTOM + 4.46
    poly(cell, pass_gate - L / 2, N_TOP, pass_gate + L / 2, vdd_jog + L / 2)
    poly(cell, pass_gate - L / 2, vdd_jog - L / 2, vdd_tie + L / 2, vdd_jog + L / 2)
    poly(cell, vdd_tie - L / 2, vdd_jog - L / 2, vdd_tie + L / 2, tie_top)
    kit.poly_contact(cell, vdd_tie, tie_top)
    horizontal(cell, "li", vdd_tie - 0.085, inverter_p["sd"][0], tie_top, width=0.17)

    # launch_p's drain strips run on up the P row to near XB1's height and
    # down the N row. XB1's 4.6 um drain column alone adds about 1 fF to
    # launch_n, and the strips give launch_p a like column of metal.
    strip_top = tie_top - 0.3
    strip_bottom = N_TOP - 2.4
    vertical(cell, "li", pass_out, P_BOTTOM + 0.7, strip_top, width=0.17)
    vertical(cell, "met1", pass_out, P_BOTTOM + 0.7, strip_top)
    vertical(cell, "li", pass_out, strip_bottom, N_TOP - 1.35, width=0.17)
    vertical(cell, "met1", pass_out, strip_bottom, N_TOP - 1.35)

    # master latch XM1 to XM6
    first = 4.2
    q_gate, latch_a, first_p, first_n = master_stage(cell, first, 1.2, 0.6, ROW_Q)
    latch_a_gate, latch_q, _, _ = master_stage(cell, first + 1.8, 2.0, 1.0, ROW_LATCH)

    # output stage XS1 to XS4
    # The P stack reads vdd, stack_up, q, stack_up, vdd, so both launch_p
    # fingers sit beside q and both latch_q fingers outside them. The N stack
    # is turned a quarter so that its 2.2 um width straddles the same axis,
    # and q runs straight down that axis from one drain to the other. No
    # current leaves the stack_up columns, so they get no met1, which halves
    # q's coupling to stack_up.
    centre = 9.45
    stack_p = kit.mos(cell, centre - 1.025, P_BOTTOM, "p", 4.25, L, nf=4, gates=None, sd_metal=(0, 2, 4))
    outer_left, inner_left, inner_right, outer_right = stack_p["gates"]
    for x in (inner_left, inner_right):
        poly(cell, x - L / 2, ROW_LAUNCH_N, x + L / 2, P_BOTTOM)

    # launch_p bar, tapped left of q
    kit.poly_contact(cell, centre, ROW_LAUNCH_N, inner_right - inner_left + L)
    launch_p_tap = centre - 0.42
    horizontal(cell, "li", launch_p_tap - 0.085, centre, ROW_LAUNCH_N, width=0.17)
    kit.mcon(cell, launch_p_tap, ROW_LAUNCH_N)
    vertical(cell, "met1", launch_p_tap, ROW_LAUNCH_N, ROW_LAUNCH_P, width=0.26)
    kit.via1(cell, launch_p_tap, ROW_LAUNCH_P)

    # latch_q gates
    for x, step in ((outer_left, -0.14), (outer_right, 0.14)):
        poly(cell, x - L / 2, ROW_LATCH, x + L / 2, P_BOTTOM)
        gate_pad(cell, x, ROW_LATCH)
        kit.via1(cell, x + step, ROW_LATCH)


    # stack_up joined above the diff, vdd up to the rail
    top = stack_p["diff"][3]
    for k in (1, 3):
        vertical(cell, "li", stack_p["sd"][k], top, top + 0.4, width=0.17)
    horizontal(cell, "li", stack_p["sd"][1] - 0.085, stack_p["sd"][3] + 0.085, top + 0.315, width=0.17)
    for k in (0, 4):
        vertical(cell, "met1", stack_p["sd"][k], top, N_TAP)


    # N stack, turned
    part = kit.Cell("output_n")
    stack_n = kit.mos(part, 0.0, 0.0, "n", 2.2, L, nf=2, gates=None, sd_metal=(0, 2))
    launch_n_gate, latch_q_gate = stack_n["gates"]
    poly(part, launch_n_gate - L / 2, -0.5, launch_n_gate + L / 2, 0.0)
    kit.poly_contact(part, launch_n_gate, -0.5)
    poly(part, latch_q_gate - L / 2, 2.2, latch_q_gate + L / 2, 2.7)
    kit.poly_contact(part, latch_q_gate, 2.7)
    turn = cell.place(part, centre - 1.1, N_TOP, angle=270)
    launch_n_pad = turn * db.DPoint(launch_n_gate, -0.5)
    latch_q_pad = turn * db.DPoint(latch_q_gate, 2.7)
    kit.mcon(cell, launch_n_pad.x, launch_n_pad.y)
    vertical(cell, "met1", launch_n_pad.x, launch_n_pad.y, ROW_LAUNCH_N, width=0.14)
    kit.via1(cell, launch_n_pad.x, ROW_LAUNCH_N)
    kit.mcon(cell, latch_q_pad.x, latch_q_pad.y)
    vertical(cell, "met1", latch_q_pad.x, latch_q_pad.y, ROW_LATCH, width=0.14)
    kit.via1(cell, latch_q_pad.x, ROW_LATCH)

    vss_row = N_TOP - stack_n["sd"][2]
    cell.rect("met1", centre - 0.95, TAP_HEIGHT, centre + 0.95, vss_row)

    q_row = N_TOP - stack_n["sd"][0]
    vertical(cell, "met1", centre, q_row, P_BOTTOM)
    kit.via1(cell, centre, ROW_Q)
    cell.label("met1", "q", centre, ROW_Q)

    # power-down pull XMpd, right of the output stage
    # latch_q's track runs on to its drain; the gate pad stands above that via
    # to keep met1 clear of it.
    pull = kit.mos(cell, 11.6, N_TOP - 0.42, "n", 0.42, L, gates=None)
    pull_drain, pull_source = pull["sd"]
    pull_gate = pull["gates"][0]
    poly(cell, pull_gate - L / 2, N_TOP, pull_gate + L / 2, ROW_LAUNCH_N)
    gate_pad(cell, pull_gate, ROW_LAUNCH_N)
    cell.label("met1", "pd", pull_gate, ROW_LAUNCH_N)
    vertical(cell, "met1", pull_drain, N_TOP - 0.42, ROW_LATCH)
    kit.via1(cell, pull_drain, ROW_LATCH)
    vertical(cell, "met1", pull_source, TAP_HEIGHT, N_TOP)

    # channel tracks
    # launch_n and launch_p leave neighbouring drivers on parallel rows. With
    # the drops at each end, each net carries 8 to 9 um of routed wire.
    horizontal(cell, "met2", split_out, launch_gate - 0.2, ROW_LATCH)
    horizontal(cell, "met2", pass_out, launch_p_tap, ROW_LAUNCH_P)
    horizontal(cell, "met2", launch_out, launch_n_pad.x, ROW_LAUNCH_N)
    horizontal(cell, "met2", latch_a, latch_a_gate, ROW_LATCH)
    horizontal(cell, "met2", latch_q, pull_drain, ROW_LATCH)
    horizontal(cell, "met2", q_gate, centre, ROW_Q)

    # implant bridges
    # Neighbours closer than the 0.38 um implant space share one implant box.
    for left, right, implant in ((pass_n, inverter_n, "nsdm"), (inverter_n, first_n, "nsdm"),
                                 (pass_p, inverter_p, "psdm"), (inverter_p, first_p, "psdm")):
        low = max(left["diff"][1], right["diff"][1]) - kit.IMPLANT_ENCLOSE
        high = min(left["diff"][3], right["diff"][3]) + kit.IMPLANT_ENCLOSE
        cell.rect(implant, left["diff"][2], low, right["diff"][0], high)

    # taps, rails and well
    kit.tap_row(cell, 0.2, WIDTH - 0.2, 0.0, "p")
    kit.tap_row(cell, 0.2, WIDTH - 0.2, N_TAP, "n")
    for bottom in (0.0, N_TAP):
        cell.rect("met1", 0.0, bottom, WIDTH, bottom + TAP_HEIGHT)
        for x in kit.contacts_along((0.2, WIDTH - 0.2), pitch=0.72, end=0.12):
            kit.mcon(cell, x, bottom + TAP_HEIGHT / 2)
    cell.rect("nwell", 0.0, 4.9, WIDTH, N_TAP + TAP_HEIGHT + 0.18)
    cell.label("met1", "vss", WIDTH / 2, TAP_HEIGHT / 2)
    cell.label("met1", "vdd", WIDTH / 2, N_TAP + TAP_HEIGHT / 2)

    cell.write(path)
    return cell


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/gds/divide2.gds")
