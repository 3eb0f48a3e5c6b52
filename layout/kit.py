"""sky130 layers and the few drawn primitives that the blocks share: MOS fingers, contacts, vias, taps, labels, MIM capacitors and xhigh_po resistors."""

import klayout.db as db

DBU = 0.001

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "capm": (89, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "lvtn": (125, 44),
    "hvtp": (78, 44),
    "rpm": (86, 20),
    "urpm": (79, 20),
    "poly_res": (66, 13),
    "boundary": (235, 4),
}
# text and pin purposes of each routing layer
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
PINS = {"li": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}

# rules, um (sky130 periodic table)
CONTACT = 0.17          # licon and mcon
DIFF_ENCLOSE = 0.06     # diff around licon, along the channel
GATE_SPACE = 0.055      # licon to gate
SD = 0.29               # source or drain between gates: 0.06 + 0.17 + 0.06
POLY_ENDCAP = 0.13
POLY_SPACE = 0.21
IMPLANT_ENCLOSE = 0.125
NWELL_ENCLOSE = 0.18
LI_WIDTH = 0.17
MET1_WIDTH = 0.14
CONTACT_PITCH = 0.36      # mcon spacing 0.19


class Cell:
    """One layout cell, drawn in um."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.cell = self.layout.create_cell(name)
        self.index = {}

    def layer(self, name, table=LAYERS):
        key = table[name]
        if key not in self.index:
            self.index[key] = self.layout.layer(*key)
        return self.index[key]

    def rect(self, name, x1, y1, x2, y2):
        if x2 <= x1 or y2 <= y1:
            raise ValueError(f"{name}: empty box ({x1}, {y1}) to ({x2}, {y2})")
        self.cell.shapes(self.layer(name)).insert(db.DBox(x1, y1, x2, y2))

    def label(self, layer, text, x, y, pin=None):
        """Port label on metal; pin is the box that the pin purpose covers."""
        self.cell.shapes(self.layer(layer, LABELS)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))
        if pin:
            self.cell.shapes(self.layer(layer, PINS)).insert(db.DBox(*pin))

    def place(self, part, x, y, angle=0, mirror=False):
        """Copies every shape of another Cell here: mirrored about the x axis if asked,
        turned counter-clockwise by angle degrees, then moved to (x, y). Returns the
        transformation, so that points of the part can be mapped with it."""
        if angle % 90:
            raise ValueError(f"angle {angle} is not a multiple of 90")
        trans = db.DCplxTrans(1.0, angle, mirror, x, y)
        for index in part.layout.layer_indexes():
            target = self.cell.shapes(self.layout.layer(part.layout.get_info(index)))
            for shape in part.cell.shapes(index).each():
                target.insert(shape, trans)
        return trans

    def bbox(self):
        return self.cell.dbbox()

    def write(self, path):
        self.layout.write(str(path))


def centred(cell, name, x, y, width, height):
    cell.rect(name, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def contacts_along(span, pitch=CONTACT_PITCH, end=0.06):
    """Centres of a column of contacts inside span = (low, high), at least `end` from each end."""
    low, high = span
    room = high - low - 2 * end
    count = max(1, int((room - CONTACT) / pitch + 1e-9) + 1)
    first = (low + high) / 2 - (count - 1) * pitch / 2
    return [first + k * pitch for k in range(count)]


def mcon(cell, x, y):
    """li to met1, met1 long in y."""
    centred(cell, "mcon", x, y, CONTACT, CONTACT)
    centred(cell, "met1", x, y, 0.29, 0.29)


def via1(cell, x, y):
    """met1 to met2: 0.15 cut, 0.085 enclosure on the long sides."""
    centred(cell, "via", x, y, 0.15, 0.15)
    centred(cell, "met1", x, y, 0.26, 0.32)
    centred(cell, "met2", x, y, 0.32, 0.26)


def via2(cell, x, y):
    """met2 to met3."""
    centred(cell, "via2", x, y, 0.2, 0.2)
    centred(cell, "met2", x, y, 0.28, 0.37)
    centred(cell, "met3", x, y, 0.33, 0.33)


def via3(cell, x, y):
    """met3 to met4."""
    centred(cell, "via3", x, y, 0.2, 0.2)
    centred(cell, "met3", x, y, 0.38, 0.32)
    centred(cell, "met4", x, y, 0.33, 0.33)


HEAD = 0.32             # diff edge to a gate contact's centre: licon 0.235 from p+ diff


def poly_contact(cell, x, y, length=0.33):
    """Poly bar of the given length with a licon, npc and li pad at its centre."""
    centred(cell, "poly", x, y, max(length, 0.33), 0.33)
    centred(cell, "licon", x, y, CONTACT, CONTACT)
    centred(cell, "npc", x, y, max(length, 0.33) + 0.04, 0.37)
    centred(cell, "li", x, y, 0.33, LI_WIDTH)


def mos(cell, x, y, kind, w, l, nf=1, vt="", gates="top", sd_metal=True):
    """Fingers of one device along x from (x, y), the diff's lower left corner.

    The gates join in a poly bar above ("top") or below ("bottom") the diff, with
    one contact at the bar's centre; with gates=None the poly ends at its endcap.
    Source/drain columns get licons and li, and mcon and met1 where sd_metal:
    True for every column, False for none, or the indices of some columns.
    Returns the x of each source/drain column (left to right), the x of each
    gate, the gate contact's centre and the diff's box.
    """
    if kind not in ("n", "p"):
        raise ValueError(f"kind {kind!r} is not n or p")
    if gates not in ("top", "bottom", None):
        raise ValueError(f"gates {gates!r} is not top, bottom or None")
    width = nf * l + (nf + 1) * SD
    cell.rect("diff", x, y, x + width, y + w)
    implant = "nsdm" if kind == "n" else "psdm"
    cell.rect(implant, x - IMPLANT_ENCLOSE, y - IMPLANT_ENCLOSE, x + width + IMPLANT_ENCLOSE, y + w + IMPLANT_ENCLOSE)
    if vt == "lvt":
        cell.rect("lvtn", x + SD - 0.18, y - 0.18, x + width - SD + 0.18, y + w + 0.18)
    elif vt:
        raise ValueError(f"threshold {vt!r} is not '' or 'lvt'")

    if sd_metal is True:
        metal = set(range(nf + 1))
    else:
        metal = set(sd_metal or ())
    columns = []
    for k in range(nf + 1):
        cx = x + k * (SD + l) + SD / 2
        columns.append(cx)
        for cy in contacts_along((y, y + w), end=0.04):
            centred(cell, "licon", cx, cy, CONTACT, CONTACT)
            if k in metal:
                centred(cell, "mcon", cx, cy, CONTACT, CONTACT)
        cell.rect("li", cx - LI_WIDTH / 2, y - 0.04, cx + LI_WIDTH / 2, y + w + 0.04)
        if k in metal:
            cell.rect("met1", cx - 0.115, y - 0.02, cx + 0.115, y + w + 0.02)

    gate_xs = [x + SD + k * (SD + l) + l / 2 for k in range(nf)]
    head = None
    if gates == "top":
        head = ((gate_xs[0] + gate_xs[-1]) / 2, y + w + HEAD)
    elif gates == "bottom":
        head = ((gate_xs[0] + gate_xs[-1]) / 2, y - HEAD)
    for gx in gate_xs:
        low = y - (HEAD if gates == "bottom" else POLY_ENDCAP)
        high = y + w + (HEAD if gates == "top" else POLY_ENDCAP)
        cell.rect("poly", gx - l / 2, low, gx + l / 2, high)
    if head:
        poly_contact(cell, head[0], head[1], gate_xs[-1] - gate_xs[0] + l)
    return {"sd": columns, "gates": gate_xs, "head": head, "diff": (x, y, x + width, y + w)}


def tap_row(cell, x1, x2, y, kind, height=0.34):
    """Substrate (kind "p") or well (kind "n") tap from x1 to x2, with licons and li, lower edge at y."""
    cell.rect("tap", x1, y, x2, y + height)
    implant = "psdm" if kind == "p" else "nsdm"
    cell.rect(implant, x1 - IMPLANT_ENCLOSE, y - IMPLANT_ENCLOSE, x2 + IMPLANT_ENCLOSE, y + height + IMPLANT_ENCLOSE)
    for cx in contacts_along((x1, x2), end=0.12):
        centred(cell, "licon", cx, y + height / 2, CONTACT, CONTACT)
    cell.rect("li", x1, y + height / 2 - LI_WIDTH / 2, x2, y + height / 2 + LI_WIDTH / 2)


# MIM capacitor
CAPM_PLATE = 0.2        # met3 around capm; the kit's generator uses the same
CAPM_VIA = 0.2          # capm around via3; the rule is 0.14


def mim(cell, x, y, w, l, pitch=0.8):
    """sky130_fd_pr__cap_mim_m3_1 of capm w by l from (x, y).

    The bottom plate is met3, CAPM_PLATE around capm. The top plate is met4 over
    a grid of via3 kept CAPM_VIA inside capm. Returns the boxes of capm, of the
    met3 plate and of the met4 plate.
    """
    if w < 1.0 or l < 1.0:
        raise ValueError(f"MIM of {w} by {l} um is under the 1 um minimum")
    capm = (x, y, x + w, y + l)
    plate = (x - CAPM_PLATE, y - CAPM_PLATE, x + w + CAPM_PLATE, y + l + CAPM_PLATE)
    cell.rect("capm", *capm)
    cell.rect("met3", *plate)

    def grid(low, high):
        inner = (low + CAPM_VIA + 0.1, high - CAPM_VIA - 0.1)
        count = max(1, int((inner[1] - inner[0]) / pitch + 1e-9) + 1)
        first = (inner[0] + inner[1]) / 2 - (count - 1) * pitch / 2
        return [first + k * pitch for k in range(count)]

    xs, ys = grid(x, x + w), grid(y, y + l)
    for cx in xs:
        for cy in ys:
            centred(cell, "via3", cx, cy, 0.2, 0.2)
    top = (xs[0] - 0.165, ys[0] - 0.165, xs[-1] + 0.165, ys[-1] + 0.165)
    cell.rect("met4", *top)
    return {"capm": capm, "plate": plate, "top": top}


# precision poly resistor
XHIGH_PO_WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)
RES_HEAD = 2.08         # poly beyond the body at each end; the licon slot is 2.0 long
RES_SLOT = 0.19
RES_SLOT_SPACE = 0.52


def xhigh_po(cell, x, y, l, w=0.35, axis="x"):
    """sky130_fd_pr__res_xhigh_po of body w by l, poly starting at (x, y).

    The body runs along axis from the corner (x, y) of the poly, with a contact
    head of RES_HEAD at each end. Magic extracts the length as the poly_res
    marker, so the marker is exactly l long. Returns the centres of the two
    heads' met1 and the box of all the poly.
    """
    if not any(abs(w - width) < 1e-6 for width in XHIGH_PO_WIDTHS):
        raise ValueError(f"xhigh_po width {w} is not one of the kit's {XHIGH_PO_WIDTHS}")
    if axis not in ("x", "y"):
        raise ValueError(f"axis {axis!r} is not x or y")
    if l < 0.5:
        raise ValueError(f"xhigh_po length {l} is under 0.5 um")

    # u runs along the resistor, v across it
    def box(name, u1, v1, u2, v2):
        if axis == "x":
            cell.rect(name, x + u1, y + v1, x + u2, y + v2)
        else:
            cell.rect(name, x + v1, y + u1, x + v2, y + u2)

    total = l + 2 * RES_HEAD
    box("poly", 0, 0, total, w)
    box("poly_res", RES_HEAD, 0, RES_HEAD + l, w)
    box("urpm", -0.2, min(0.0, w / 2 - 0.635), total + 0.2, max(w, w / 2 + 0.635))
    box("psdm", -0.11, -0.11, total + 0.11, w + 0.11)
    box("npc", -0.095, -0.095, total + 0.095, w + 0.095)

    slots = max(1, int((w - 0.16 + RES_SLOT_SPACE) / (RES_SLOT + RES_SLOT_SPACE) + 1e-9))
    slot_pitch = RES_SLOT + RES_SLOT_SPACE
    slot_vs = [w / 2 + (k - (slots - 1) / 2) * slot_pitch for k in range(slots)]
    ends = []
    for start in (0.08, RES_HEAD + l):
        for v in slot_vs:
            box("licon", start, v - RES_SLOT / 2, start + 2.0, v + RES_SLOT / 2)
        low, high = start - 0.08, start + 2.08
        box("li", low, 0, high, w)
        for u in contacts_along((low, high), end=0.09):
            for v in slot_vs:
                box("mcon", u - CONTACT / 2, v - CONTACT / 2, u + CONTACT / 2, v + CONTACT / 2)
        box("met1", low + 0.025, w / 2 - max(0.125, (slot_vs[-1] - slot_vs[0]) / 2 + 0.115),
            high - 0.025, w / 2 + max(0.125, (slot_vs[-1] - slot_vs[0]) / 2 + 0.115))
        centre = ((low + high) / 2, w / 2)
        ends.append((x + centre[0], y + centre[1]) if axis == "x" else (x + centre[1], y + centre[0]))
    poly = (x, y, x + total, y + w) if axis == "x" else (x, y, x + w, y + total)
    return {"ends": ends, "poly": poly}
