"""Draws lna_core (cascode pair, bias replica and trim dac) into build/layout/lna_core.gds."""

from pathlib import Path

import gdstk

OUT = Path("build/layout/lna_core.gds")

NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLYRES = (66, 13)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
MET1_LABEL = (68, 5)
VIA1 = (68, 44)
MET2 = (69, 20)
MET2_LABEL = (69, 5)
VIA2 = (69, 44)
MET3 = (70, 20)
MET3_LABEL = (70, 5)
VIA3 = (70, 44)
MET4 = (71, 20)
VIA4 = (71, 44)
MET5 = (72, 20)
RPM = (86, 20)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
LVTN = (125, 44)

# poly contacts per finger and end, as Rg and Rg2 in spice/lna_top.sp count them
GATE_CONTACTS = 1
M1_CONTACTS = 2
M2_CONTACTS = 1

STRIP = 0.29
# Magic's lvtn.3b keeps an lvt gate 0.415 um from a standard gate across bare diffusion
X_STRIP = 0.415
LENGTH = 0.15
CUT = 0.17
LICON_PITCH = 0.34
MCON_PITCH = 0.36
VIA = 0.15
VIA_PITCH = 0.32
STRIP_METAL = 0.26
END_MARGIN = 0.12
ENDCAP = 0.13
HEAD = 0.27
HEAD_GAP = 0.16
HEAD_ROW = CUT + 0.16 + (GATE_CONTACTS - 1) * LICON_PITCH
ROW_B = HEAD_ROW + 0.21
PAD = 0.355
LVT_MARGIN = 0.18
TRACK = 0.3
TRACK_PITCH = 0.6
TAP_WIDTH = 0.34
DIFF_SPACE = 0.27
IMPLANT = 0.125


def snap(value):
    return round(round(value / 0.005) * 0.005, 3)


class Canvas:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def centered(self, layer, x, y, width, height):
        self.box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def cuts(self, layer, size, pitch, x0, y0, x1, y1):
        """Cuts of one size in a grid centred in the box, which must hold one."""
        columns = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
        rows = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
        xc, yc = snap((x0 + x1) / 2), snap((y0 + y1) / 2)
        for i in range(columns):
            for j in range(rows):
                self.centered(layer, xc + (i - (columns - 1) / 2) * pitch, yc + (j - (rows - 1) / 2) * pitch, size, size)

    def label(self, layer, text, x, y):
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer[0], texttype=layer[1]))

    def via1(self, x, y):
        self.centered(VIA1, x, y, VIA, VIA)
        self.centered(MET1, x, y, STRIP_METAL, 0.32)
        self.centered(MET2, x, y, STRIP_METAL, 0.32)

    def via2(self, x, y):
        self.centered(VIA2, x, y, 0.2, 0.2)
        self.centered(MET2, x, y, 0.28, 0.37)
        self.centered(MET3, x, y, 0.33, 0.33)

    def mcon_pad(self, x, y):
        self.centered(MCON, x, y, CUT, CUT)
        self.centered(MET1, x, y, STRIP_METAL, 0.36)

    def strap(self, x0, y0, x1, y1):
        """Third metal over a second-metal bus, joined to it by an array of vias."""
        self.box(MET3, x0, y0, x1, y1)
        self.cuts(VIA2, 0.2, 0.4, x0 + 0.1, y0 + 0.1, x1 - 0.1, y1 - 0.1)

    def via_column(self, x, y0, y1):
        self.cuts(VIA1, VIA, VIA_PITCH, x - VIA / 2, y0 + 0.085, x + VIA / 2, y1 - 0.085)


class Device:
    def __init__(self, x, y, fingers, width, length):
        self.pitch = STRIP + length
        self.x0, self.y0 = x, y
        self.x1 = x + fingers * self.pitch + STRIP
        self.y1 = y + width
        self.strips = [snap(x + STRIP / 2 + i * self.pitch) for i in range(fingers + 1)]
        self.gates = [snap(x + STRIP + length / 2 + i * self.pitch) for i in range(fingers)]
        self.bars = {}


def gate_contacts(canvas, x, y, count=GATE_CONTACTS, sign=1):
    """count licons along a finger from the one centred at y, away from the diffusion along sign."""
    for contact in range(count):
        canvas.centered(LICON, x, y + sign * contact * LICON_PITCH, CUT, CUT)


def strip_contacts(canvas, strip, y0, y1, metal=STRIP_METAL):
    """Licons and li along a diffusion strip, with first metal as a width or (width, low, high)."""
    canvas.cuts(LICON, CUT, LICON_PITCH, strip - CUT / 2, y0 + END_MARGIN, strip + CUT / 2, y1 - END_MARGIN)
    count = int((y1 - y0 - 2 * END_MARGIN - CUT) / LICON_PITCH + 1e-6) + 1
    span = (count - 1) * LICON_PITCH + CUT + 0.18
    middle = snap((y0 + y1) / 2)
    canvas.centered(LI, strip, middle, CUT, span)
    width_m1, low, high = metal if isinstance(metal, tuple) else (metal, middle - span / 2, middle + span / 2)
    if width_m1:
        low, high = max(low, middle - span / 2), min(high, middle + span / 2)
        mcons = int((high - low - CUT) / MCON_PITCH + 1e-6) + 1
        canvas.cuts(MCON, CUT, MCON_PITCH, strip - CUT / 2, low, strip + CUT / 2, high)
        canvas.centered(MET1, strip, snap((low + high) / 2), width_m1, (mcons - 1) * MCON_PITCH + CUT + 0.12)


def mos(canvas, x, y, fingers, width, length, kind, heads, lvt=False, bars=True, metal=None):
    """A multi-finger MOS with diffusion at (x, y).

    heads names the ends of each finger that carry a gate contact ("top", "bottom"
    or "both"); a string applies to every finger. metal gives each strip's first
    metal as a width over the whole strip, or as (width, low, high) over part of it.
    """
    device = Device(x, y, fingers, width, length)
    if isinstance(heads, str):
        heads = [heads] * fingers
    metal = metal or [STRIP_METAL] * (fingers + 1)
    canvas.box(DIFF, x, y, device.x1, device.y1)
    canvas.box(NSDM if kind == "n" else PSDM, x - IMPLANT, y - IMPLANT, device.x1 + IMPLANT, device.y1 + IMPLANT)

    # source and drain strips
    for strip, strip_metal in zip(device.strips, metal):
        strip_contacts(canvas, strip, y, device.y1, strip_metal)

    # gates, staggered heads where fingers are too close for two heads side by side
    wide = length >= HEAD
    reach = 0
    for end, sign in (("top", 1), ("bottom", -1)):
        edge = device.y1 if sign > 0 else y
        previous_row = None
        contacted = []
        for index, gate in enumerate(device.gates):
            if heads[index] not in (end, "both"):
                previous_row = None
                continue
            row = 0 if wide or previous_row != 0 else 1
            previous_row = row
            near = edge + sign * (HEAD_GAP + row * ROW_B)
            far = near + sign * HEAD_ROW
            canvas.box(POLY, gate - max(length, HEAD) / 2, near, gate + max(length, HEAD) / 2, far)
            canvas.box(POLY, gate - length / 2, edge, gate + length / 2, near)
            gate_contacts(canvas, gate, (near + far) / 2)
            contacted.append((gate, near, far))
            reach = max(reach, HEAD_GAP + row * ROW_B + HEAD_ROW)
        if contacted:
            left = contacted[0][0] - max(length, HEAD) / 2
            right = contacted[-1][0] + max(length, HEAD) / 2
            outer = max(abs(far - edge) for _, _, far in contacted)
            band = (edge + sign * HEAD_GAP, edge + sign * outer)
            device.bars[end] = (left, right, min(band), max(band))
            if bars:
                canvas.box(LI, left, band[0], right, band[1])
            canvas.box(NPC, left - 0.1, band[0] + sign * (0.08 - 0.1), right + 0.1, band[1] - sign * (0.08 - 0.1))
    for index, gate in enumerate(device.gates):
        top = device.y1 + (0 if heads[index] in ("top", "both") else ENDCAP)
        bottom = y - (0 if heads[index] in ("bottom", "both") else ENDCAP)
        canvas.box(POLY, gate - length / 2, bottom, gate + length / 2, top)
    if lvt:
        margin = 0.18
        canvas.box(LVTN, x - margin, y - margin - (reach if any(h in ("bottom", "both") for h in heads) else ENDCAP),
                   device.x1 + margin, device.y1 + margin + (reach if any(h in ("top", "both") for h in heads) else ENDCAP))
    return device


UNITS = {}
HEAD_CODES = {"top": "t", "bottom": "b", "both": "2"}


def placed_mos(canvas, x, y, fingers, width, length, kind, heads, lvt=False, bars=True):
    """mos() drawn once for each geometry as a cell of its own, placed by reference at (x, y)."""
    heads = [heads] * fingers if isinstance(heads, str) else list(heads)
    size = f"{fingers}x{width:g}x{length:g}".replace(".", "p")
    ends = "".join(HEAD_CODES[end] for end in heads)
    name = "_".join(["lna_core", f"{kind}mos", size, ends[0] if len(set(ends)) == 1 else ends]
                    + (["lvt"] if lvt else []) + ([] if bars else ["open"]))
    if name not in UNITS:
        unit = Canvas(name)
        UNITS[name] = (unit.cell, mos(unit, 0, 0, fingers, width, length, kind, heads, lvt=lvt, bars=bars))
    cell, template = UNITS[name]
    x, y = snap(x), snap(y)
    canvas.cell.add(gdstk.Reference(cell, (x, y)))
    device = Device(x, y, fingers, width, length)
    device.bars = {end: (left + x, right + x, low + y, high + y) for end, (left, right, low, high) in template.bars.items()}
    return device


def tap(canvas, x0, y0, x1, y1, kind, metal=True):
    """A substrate (kind p) or well (kind n) tap strip with its contacts."""
    canvas.box(TAP, x0, y0, x1, y1)
    canvas.box(PSDM if kind == "p" else NSDM, x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y1 + IMPLANT)
    vertical = y1 - y0 > x1 - x0
    if vertical:
        xc = (x0 + x1) / 2
        canvas.cuts(LICON, CUT, LICON_PITCH, xc - CUT / 2, y0 + END_MARGIN, xc + CUT / 2, y1 - END_MARGIN)
        canvas.box(LI, xc - CUT / 2, y0 + 0.03, xc + CUT / 2, y1 - 0.03)
        if metal:
            # mcons 0.06 um inside the metal's ends, because the narrow strip encloses them by less at the sides
            canvas.cuts(MCON, CUT, MCON_PITCH, xc - CUT / 2, y0 + 0.06, xc + CUT / 2, y1 - 0.06)
            canvas.box(MET1, xc - STRIP_METAL / 2, y0, xc + STRIP_METAL / 2, y1)
    else:
        yc = (y0 + y1) / 2
        canvas.cuts(LICON, CUT, LICON_PITCH, x0 + END_MARGIN, yc - CUT / 2, x1 - END_MARGIN, yc + CUT / 2)
        canvas.box(LI, x0 + 0.03, yc - CUT / 2, x1 - 0.03, yc + CUT / 2)
        if metal:
            canvas.cuts(MCON, CUT, MCON_PITCH, x0 + 0.03, yc - CUT / 2, x1 - 0.03, yc + CUT / 2)
            canvas.box(MET1, x0, yc - 0.2, x1, yc + 0.2)


RES_HEAD = 2.0 + 0.08
XRC = (2.85, 1.01)


def res_high_po(canvas, x, y, width, length):
    """A p+ poly resistor along x with its body starting at x; returns the terminal centres."""
    head = RES_HEAD
    x0, x1 = x - head, x + length + head
    y1 = y + width
    canvas.box(POLY, x0, y, x1, y1)
    canvas.box(POLYRES, x, y, x + length, y1)
    canvas.box(RPM, x0 - 0.2, y - 0.2, x1 + 0.2, y1 + 0.2)
    canvas.box(PSDM, x0 - 0.11, y - 0.11, x1 + 0.11, y1 + 0.11)
    canvas.box(NPC, x0 - 0.095, y - 0.095, x1 + 0.095, y1 + 0.095)
    slots = max(1, int((width - 0.16 + 0.52) / 0.71))
    yc = y + width / 2
    terminals = []
    for start in (x0 + 0.08, x + length):
        for slot in range(slots):
            ys = yc + (slot - (slots - 1) / 2) * 0.71
            canvas.box(LICON, start, ys - 0.095, start + 2.0, ys + 0.095)
        canvas.box(LI, start - 0.08, y, start + 2.08, y1)
        canvas.cuts(MCON, CUT, MCON_PITCH, start, y + 0.08, start + 2.0, y1 - 0.08)
        canvas.box(MET1, start - 0.05, y + 0.05, start + 2.05, y1 - 0.05)
        terminals.append((snap(start + 1.0), snap(yc)))
    return terminals


class Channel:
    """Horizontal second-metal tracks over a row, reached by first-metal pins."""

    def __init__(self, canvas, y0, rows):
        self.canvas = canvas
        self.y = {}
        for index, nets in enumerate(rows):
            for net in nets:
                self.y[net] = snap(y0 + index * TRACK_PITCH)
        self.top = snap(y0 + (len(rows) - 1) * TRACK_PITCH + TRACK / 2)
        self.pins = []
        self.reach = {}

    def pin(self, net, x, y):
        """A first-metal pin at x from y to the net's track, from below or above."""
        track = self.y[net]
        low, high = sorted((y, track))
        for other, ox, olow, ohigh in self.pins:
            if other != net and abs(ox - x) < STRIP_METAL + 0.14 and olow < high + 0.14 and low < ohigh + 0.14:
                raise ValueError(f"pin {net} at {x:.3f} meets {other} at {ox:.3f}")
        self.pins.append((net, x, low - 0.16, high + 0.16))
        self.canvas.box(MET1, x - STRIP_METAL / 2, low, x + STRIP_METAL / 2, high)
        self.canvas.via1(x, track)
        self.extend(net, x)

    def extend(self, net, x):
        low, high = self.reach.get(net, (x, x))
        self.reach[net] = (min(low, x), max(high, x))

    def draw(self, labels=()):
        spans = sorted((self.y[net], low, high, net) for net, (low, high) in self.reach.items())
        for (y, low, high, net), (y_next, low_next, _, other) in zip(spans, spans[1:]):
            if y == y_next and low_next < high + 0.6:
                raise ValueError(f"tracks {net} and {other} overlap")
        for y, low, high, net in spans:
            self.canvas.box(MET2, low - 0.2, y - TRACK / 2, high + 0.2, y + TRACK / 2)
            if net in labels:
                self.canvas.label(MET2_LABEL, net, low, y)


def diffusion_row(x, widths):
    """Centres of the strips and gates of a diffusion row drawn left to right from x, and its right end."""
    centres = []
    for width in widths:
        centres.append(snap(x + width / 2))
        x += width
    return centres, snap(x)


def head_row(edge, sign, row):
    """The band of gate heads in row 0 or 1 beyond a diffusion edge, as (low, high, centre)."""
    near = edge + sign * (HEAD_GAP + row * ROW_B)
    far = near + sign * HEAD_ROW
    low, high = sorted((snap(near), snap(far)))
    return low, high, snap((low + high) / 2)


def gate_heads(canvas, xs, band):
    """Poly gate heads in one band, merged where two would stand closer than poly spacing."""
    for gx in xs:
        canvas.box(POLY, gx - HEAD / 2, band[0], gx + HEAD / 2, band[1])
    for left, right in zip(xs, xs[1:]):
        if right - left - HEAD < 0.21:
            canvas.box(POLY, left, band[0], right, band[1])


def x_contact(canvas, x, y):
    """The single licon and li stub at one end of a bare diffusion strip."""
    canvas.centered(LICON, x, y, CUT, CUT)
    canvas.centered(LI, x, y, CUT + 0.16, CUT)


# one period of a stacked group: M1 | x | M2 | d | M2 | x | M1
PERIOD = [("s", STRIP), ("g1", LENGTH), ("x", X_STRIP), ("g2", LENGTH), ("d", STRIP), ("g2", LENGTH), ("x", X_STRIP), ("g1", LENGTH)]
# taps every three periods keep the substrate under M2's drains close to vss, since the
# extraction with resistance couples d into M1's body through it
PERIODS = 3
GROUPS = 12

# a vss shield in first metal over every x strip, as far from g1's poly as the d strap allows
SHIELD = 0.14
SHIELD_GAP = 0.14
SHIELD_BOTTOM = 0.2
SHIELD_TOP = 0.51

# gate pads of the cascode: the poly widens at the 0.075 um that poly.4 keeps between other
# poly and the diffusion, and the first licon stands at the 0.19 um of licon.14
FLARE = 0.075
CONTACT_GAP = 0.19
M1_HEAD = CONTACT_GAP + CUT + (M1_CONTACTS - 1) * LICON_PITCH + 0.08
M2_HEAD = CONTACT_GAP + CUT + (M2_CONTACTS - 1) * LICON_PITCH + 0.08
# first metal of a g1 stack keeps 0.14 um from the s riser, of a g2 riser from the d riser;
# rows are distances from the diffusion edge
PAD_LI = 0.135
STACK_ROWS = (0.265, 0.625)
STACK = (0.12, 0.78)
STACK_INNER = 0.21
STACK_WIDTH = 0.26
STACK_LI = 0.41
DROP = 0.59
DROP_LI = 0.385
DROP_WIDTH = 0.3
RISE_INNER = 0.27
RISE_WIDTH = 0.32
RISE_LI = 0.47
RISE_TOP = 0.785
RISE_ROWS = (0.28, 0.64)
# g2 from the upper bus down the middle of the row over the replica, under the g1 bus in second metal
TRUNK = 4.4
# finger width of M1, M2 and their replica, the same as spice/lna_cascode.py's
FINGER = 12.75
# half-widths of the s riser below the g1 stacks, beside a d drop and beside a tap strip
RISER_WIDE = 0.5
RISER_END = 0.3
RISER_DROP = 0.5


def stack(canvas, column, side, edge):
    """Mcons, first and second metal, via1 and via2 of one g1 stack beside an s riser, below the diffusion edge."""
    for row in STACK_ROWS:
        canvas.centered(MCON, column - side * 0.015, edge - row, CUT, CUT)
    canvas.box(MET1, column - STACK_WIDTH / 2, edge - STACK[1], column + STACK_WIDTH / 2, edge - STACK[0])
    canvas.cuts(VIA1, VIA, VIA_PITCH, column - VIA / 2, edge - STACK[1] + 0.085, column + VIA / 2, edge - STACK[0] - 0.085)
    canvas.box(MET2, column - 0.14, edge - STACK[1], column + 0.14, edge - STACK[0])
    canvas.cuts(VIA2, 0.2, 0.4, column - 0.1, edge - STACK[1] + 0.085, column + 0.1, edge - STACK[0] - 0.085)


def pair_group(canvas, x, y, width, buses):
    """Stacked pairs of M1 and M2 in one diffusion, with their gate heads and bus connections."""
    elements = PERIOD * PERIODS + [("s", STRIP)]
    centres, right = diffusion_row(x, [size for _, size in elements])
    at = {name: [c for (kind, _), c in zip(elements, centres) if kind == name] for name in ("s", "g1", "x", "g2", "d")}
    top = y + width
    canvas.box(DIFF, x, y, right, top)
    canvas.box(NSDM, x - IMPLANT, y - IMPLANT, right + IMPLANT, top + IMPLANT)

    # source strips down to s, drain strips up to d, both in li and first metal over the whole finger.
    # the s riser is 0.14 um wide only between the g1 stacks and widens below them, as far as the
    # drops of g2 or the tap strips beside the group allow
    for sx in at["s"]:
        strip_contacts(canvas, sx, y, top)
        inner = [d for d in at["d"] if abs(d - sx) < 1.2]
        left = RISER_WIDE if any(d < sx for d in inner) else RISER_END
        right_side = RISER_WIDE if any(d > sx for d in inner) else RISER_END
        landing = (buses["s"][1] - 2.0, buses["s"][1])
        canvas.box(MET1, sx - left, landing[0], sx + right_side, buses["g1"][0] - RISER_DROP)
        canvas.box(MET1, sx - 0.07, buses["s"][1], sx + 0.07, y + 1)
        canvas.cuts(VIA1, VIA, VIA_PITCH, sx - left + 0.085, landing[0] + 0.085, sx + right_side - 0.085, landing[1] - 0.085)
    for dx in at["d"]:
        strip_contacts(canvas, dx, y, top)
        canvas.box(MET1, dx - STRIP_METAL / 2, top - 1, dx + STRIP_METAL / 2, buses["d"][1])
        canvas.via_column(dx, *buses["d"])

    # shields between each d strap and its s neighbours, tied to the taps beside the group
    # by one second-metal track across the middle of the row
    tie = snap(sum(buses["shield"]) / 2)
    for xx in at["x"]:
        dx = min(at["d"], key=lambda d: abs(d - xx))
        side = 1 if dx > xx else -1
        edge = dx - side * (STRIP_METAL / 2 + SHIELD_GAP)
        canvas.box(MET1, edge, y + SHIELD_BOTTOM, edge - side * SHIELD, top - SHIELD_TOP)
        canvas.via1(snap(edge - side * STRIP_METAL / 2), tie)
    taps = (x - DIFF_SPACE - TAP_WIDTH / 2, right + DIFF_SPACE + TAP_WIDTH / 2)
    for tx in taps:
        canvas.via1(tx, tie)
    canvas.box(MET2, taps[0] - STRIP_METAL / 2, buses["shield"][0], taps[1] + STRIP_METAL / 2, buses["shield"][1])

    # x strips bare over the channel, one contact at the top end under the x bus
    for xx in at["x"]:
        contact_y = snap(sum(buses["x"]) / 2)
        x_contact(canvas, xx, contact_y)
        canvas.centered(MCON, xx, contact_y, CUT, CUT)
        canvas.via1(xx, contact_y)

    # M1 heads: two contacts a finger, a pad for the two fingers beside each s strip, and a stack
    # up to the g1 bus for each finger, beside the s riser
    for gx in at["g1"]:
        canvas.box(POLY, gx - LENGTH / 2, y - FLARE, gx + LENGTH / 2, top + ENDCAP)
    for sx in at["s"]:
        fingers = [gx for gx in at["g1"] if abs(gx - sx) < 0.3]
        sides = [1 if gx > sx else -1 for gx in fingers]
        canvas.box(POLY, sx - PAD, y - FLARE, sx + PAD, y - M1_HEAD)
        for gx in fingers:
            gate_contacts(canvas, gx, y - CONTACT_GAP - CUT / 2, M1_CONTACTS, -1)
        canvas.box(LI, sx - STACK_LI, y - M1_HEAD + 0.06, sx + STACK_LI, y - PAD_LI)
        for side in sides:
            stack(canvas, sx + side * (STACK_INNER + STACK_WIDTH / 2), side, y)

    # M2 heads at both ends, one contact a finger, a pad for the two fingers beside each d strip;
    # the lower pads drop in first metal to the lower g2 bus, the upper pads rise beside the d riser
    g2_low = buses["g2"][0]
    g2_top = buses["g2"][1]
    for gx in at["g2"]:
        canvas.box(POLY, gx - LENGTH / 2, y - FLARE, gx + LENGTH / 2, top + FLARE)
    for dx in at["d"]:
        for edge, sign in ((y, -1), (top, 1)):
            canvas.box(POLY, dx - PAD, edge + sign * FLARE, dx + PAD, edge + sign * M2_HEAD)
            for gx in (dx - 0.22, dx + 0.22):
                gate_contacts(canvas, gx, edge + sign * (CONTACT_GAP + CUT / 2), M2_CONTACTS, sign)
        canvas.box(LI, dx - DROP_LI, y - M2_HEAD, dx + DROP_LI, y - PAD_LI)
        for column in (dx - 0.18, dx + 0.18):
            canvas.centered(MCON, column, y - CONTACT_GAP - CUT / 2, CUT, CUT)
        canvas.box(MET1, dx - DROP / 2, y - M2_HEAD, dx + DROP / 2, y - STACK[0])
        canvas.box(MET1, dx - DROP_WIDTH / 2, g2_low[0], dx + DROP_WIDTH / 2, y - STACK[0])
        canvas.cuts(VIA1, VIA, VIA_PITCH, dx - VIA / 2, g2_low[0] + 0.085, dx + VIA / 2, g2_low[1] - 0.085)
        canvas.box(LI, dx - RISE_LI, top + PAD_LI, dx + RISE_LI, top + RISE_TOP)
        for side in (-1, 1):
            column = dx + side * (RISE_INNER + RISE_WIDTH / 2)
            for row in RISE_ROWS:
                canvas.centered(MCON, column - side * 0.045, top + row, CUT, CUT)
            canvas.box(MET1, column - RISE_WIDTH / 2, top + PAD_LI, column + RISE_WIDTH / 2, g2_top[1])
            canvas.cuts(VIA1, VIA, VIA_PITCH, column - VIA / 2, top + PAD_LI + 0.055, column + VIA / 2, g2_top[1] - 0.055)
        canvas.box(LVTN, dx - PAD - 0.12, y - LVT_MARGIN, dx + PAD + 0.12, top + LVT_MARGIN)

    # nitride cut over the poly contacts
    low_reach = CONTACT_GAP + CUT + (M1_CONTACTS - 1) * LICON_PITCH + 0.1
    canvas.box(NPC, at["g1"][0] - 0.185, y - CONTACT_GAP + 0.1, at["g1"][-1] + 0.185, y - low_reach)
    canvas.box(NPC, at["g2"][0] - 0.185, top + CONTACT_GAP - 0.1, at["g2"][-1] + 0.185, top + CONTACT_GAP + CUT + 0.1)
    return right


# the replica left to right: dummy, M1r, M2r, M2r, M1r, dummy, with the strips between them
REPLICA_STRIPS = ["vss", "vss", "xr", "vg", "xr", "vss", "vss"]
REPLICA_GATES = ["vss", "vg", "vcas", "vcas", "vg", "vss"]
REPLICA_HEADS = {"vss": (-1, 0), "vcas": (1, 0), "vg": (1, 1)}


def replica_widths():
    widths = []
    for net, gate in zip(REPLICA_STRIPS, REPLICA_GATES + [None]):
        widths.append(X_STRIP if net == "xr" else STRIP)
        if gate:
            widths.append(LENGTH)
    return widths


def replica(canvas, centre, y, width):
    """M1r and M2r stacked like the main pairs, between dummy fingers; returns the vg and vcas pins."""
    widths = replica_widths()
    half = sum(widths) / 2
    centres, right = diffusion_row(centre - half, widths)
    strips, gates = centres[0::2], centres[1::2]
    top = y + width
    canvas.box(DIFF, centre - half, y, right, top)
    canvas.box(NSDM, centre - half - IMPLANT, y - IMPLANT, right + IMPLANT, top + IMPLANT)
    lower = head_row(y, -1, 0)
    vg_x = strips[REPLICA_STRIPS.index("vg")]
    vcas_x = strips[REPLICA_STRIPS.index("xr", 3)]

    # strips: vss down to the rail, vg up to M1r's heads, xr bare and joined below
    xr = [sx for net, sx in zip(REPLICA_STRIPS, strips) if net == "xr"]
    for net, sx in zip(REPLICA_STRIPS, strips):
        if net == "xr":
            contact_y = y + END_MARGIN + CUT / 2
            x_contact(canvas, sx, contact_y)
            canvas.box(LI, sx - CUT / 2, lower[0], sx + CUT / 2, contact_y)
            continue
        strip_contacts(canvas, sx, y, top)
        if net == "vss":
            canvas.box(LI, sx - CUT / 2, lower[2], sx + CUT / 2, y + 0.2)
            canvas.box(MET1, sx - STRIP_METAL / 2, 0, sx + STRIP_METAL / 2, y + 1)
    canvas.box(LI, xr[0] - CUT / 2, lower[0], xr[-1] + CUT / 2, lower[1])

    # gate heads: dummies below into their vss strips, M2r and M1r in two rows above
    contacted = {}
    for index, (net, gx) in enumerate(zip(REPLICA_GATES, gates)):
        sign, row = REPLICA_HEADS[net]
        band = head_row(top if sign > 0 else y, sign, row)
        bottom = band[0] if sign < 0 else y - ENDCAP
        high = band[1] if sign > 0 else top + ENDCAP
        canvas.box(POLY, gx - LENGTH / 2, bottom, gx + LENGTH / 2, high)
        gate_contacts(canvas, gx, band[2])
        if net == "vss":
            canvas.box(LI, strips[index] - CUT / 2, band[0], strips[index + 1] + CUT / 2, band[1])
            canvas.box(NPC, gx - 0.185, band[0] - 0.02, gx + 0.185, band[1] + 0.02)
        contacted.setdefault(net, []).append(gx)
    for net, xs in contacted.items():
        sign, row = REPLICA_HEADS[net]
        gate_heads(canvas, xs, head_row(top if sign > 0 else y, sign, row))
    pins = {}
    for net, column in (("vcas", vcas_x), ("vg", vg_x)):
        band = head_row(top, *REPLICA_HEADS[net])
        reach = contacted[net] + [column]
        canvas.box(LI, min(reach) - CUT / 2, band[0], max(reach) + CUT / 2, band[1])
        canvas.centered(MCON, column, band[2], CUT, CUT)
        pins[net] = (column, band[2])
    canvas.box(MET1, vg_x - STRIP_METAL / 2, top - 1, vg_x + STRIP_METAL / 2, pins["vg"][1] + 0.18)
    canvas.box(MET1, vcas_x - STRIP_METAL / 2, pins["vcas"][1] - 0.18, vcas_x + STRIP_METAL / 2, pins["vcas"][1] + 0.18)
    top_heads = contacted["vcas"] + contacted["vg"]
    canvas.box(NPC, min(top_heads) - 0.185, top + HEAD_GAP - 0.02, max(top_heads) + 0.185, head_row(top, 1, 1)[1] + 0.02)
    canvas.box(LVTN, vg_x - PAD - 0.12, y - LVT_MARGIN, vg_x + PAD + 0.12, top + LVT_MARGIN)
    return pins


def core(canvas):
    """M1 and M2 as stacked pairs in groups between tap strips, the replica in the middle of the row."""
    y, width = 6.8, FINGER
    top = y + width
    group_width = PERIODS * sum(size for _, size in PERIOD) + STRIP
    replica_half = sum(replica_widths()) / 2
    pitch = DIFF_SPACE + TAP_WIDTH + DIFF_SPACE

    taps, groups = [0.0], []
    x = TAP_WIDTH + DIFF_SPACE
    for index in range(GROUPS):
        groups.append(x)
        x += group_width
        taps.append(x + DIFF_SPACE)
        x += pitch
        if index == GROUPS // 2 - 1:
            centre = snap(x + replica_half)
            x += 2 * replica_half
            taps.append(x + DIFF_SPACE)
            x += pitch
    right = taps[-1] + TAP_WIDTH

    # substrate taps along the row, down to the vss rail
    for tx in taps:
        tap(canvas, tx, y, tx + TAP_WIDTH, top, "p")
        canvas.box(MET1, tx + TAP_WIDTH / 2 - STRIP_METAL / 2, 0, tx + TAP_WIDTH / 2 + STRIP_METAL / 2, y)
    canvas.box(MET1, 0, 0, right, 0.9)

    # buses: g1 over M1's heads, then g2 and s below the row; x along the top edge of the
    # diffusion, then g2 and d above the row. The level above feeds each bus at its middle,
    # where its label stands.
    middle = snap((groups[0] + groups[-1] + group_width) / 2)
    canvas.label(MET1_LABEL, "vss", middle, 0.45)
    buses = {
        "s": (y - 6.7, y - 3.7),
        "g1": (y - 1.3, y - 0.05),
        "g2": ((y - 3.42, y - 2.0), (top + 0.10, top + 1.25)),
        "x": (top - END_MARGIN - CUT - 0.08, top - 0.04),
        "d": (top + 1.45, top + 3.45),
        "shield": (y + width / 2 - 0.16, y + width / 2 + 0.16),
    }
    for net in ("s", "g1", "x", "d"):
        low, high = buses[net]
        layer, label = (MET3, MET3_LABEL) if net == "g1" else (MET2, MET2_LABEL)
        # the s bus reaches past the row to enclose the landing vias of the end risers
        reach = RISER_END if net == "s" else 0.0
        canvas.box(layer, groups[0] - reach, low, groups[-1] + group_width + reach, high)
        canvas.label(label, net, middle, (low + high) / 2)
    for low, high in buses["g2"]:
        canvas.box(MET2, -2.3, low, right + 2.3, high)
    for edge in (-2.3, right + 0.3):
        canvas.box(MET2, edge, buses["g2"][0][0], edge + 2.0, buses["g2"][1][1])
    canvas.label(MET2_LABEL, "g2", middle, sum(buses["g2"][1]) / 2)

    # third metal over s (its lower part only), both g2 buses and d; fourth and fifth metal
    # over the third on s as well, because M1's source is the one path whose ohms cost NF
    canvas.strap(groups[0], buses["s"][0], groups[-1] + group_width, buses["s"][0] + 2.0)
    canvas.box(MET4, groups[0], buses["s"][0], groups[-1] + group_width, buses["s"][0] + 2.0)
    canvas.cuts(VIA3, 0.2, 0.4, groups[0] + 0.1, buses["s"][0] + 0.1, groups[-1] + group_width - 0.1, buses["s"][0] + 1.9)
    canvas.box(MET5, groups[0], buses["s"][0], groups[-1] + group_width, buses["s"][0] + 2.0)
    canvas.cuts(VIA4, 0.8, 1.6, groups[0] + 0.6, buses["s"][0] + 0.6, groups[-1] + group_width - 0.6, buses["s"][0] + 1.4)
    canvas.strap(groups[0], buses["g2"][0][0], groups[-1] + group_width, y - 2.6)
    canvas.strap(-0.8, buses["g2"][1][0], right + 0.8, buses["g2"][1][1] - 0.15)
    canvas.strap(groups[0], buses["d"][0] + 0.05, groups[-1] + group_width, buses["d"][1])

    for gx in groups:
        pair_group(canvas, gx, y, width, buses)
    pins = replica(canvas, centre, y, width)

    # the lower g2 bus fed at its middle: third metal from the upper bus over the replica,
    # then second metal under the g1 bus
    canvas.box(MET3, centre - TRUNK / 2, y + 0.35, centre + TRUNK / 2, buses["g2"][1][0] + 0.4)
    canvas.box(MET2, centre - TRUNK / 2, buses["g2"][0][0], centre + TRUNK / 2, y + 3.0)
    canvas.cuts(VIA2, 0.2, 0.4, centre - TRUNK / 2 + 0.1, y + 0.45, centre + TRUNK / 2 - 0.1, y + 2.9)

    beside = replica_half + DIFF_SPACE + TAP_WIDTH / 2
    risers = {"vss": [centre - beside, centre + beside], "vg": [pins["vg"][0]], "vcas": [pins["vcas"][0]]}
    starts = {"vss": top - 1, "vg": pins["vg"][1], "vcas": pins["vcas"][1]}
    return buses["d"][1], centre, risers, starts


# row of small devices: name, kind, fingers, width, length, strip nets, gate net, lvt
ROW = [
    ("tap", "p", 20.0),
    ("xmk", "n", 10, 20.0, 0.5, ["vss", "xk"] * 5 + ["vss"], "xk", True),
    ("tap", "p", 20.0),
    ("xrc",),
    ("xm2c", "n", 8, 13.0, 0.15, ["xc", "vcas"] * 4 + ["xc"], "vcas", True),
    ("tap", "p", 13.0),
    ("tap", "p", 4.0),
    ("xmnd", "n", 2, 4.0, 2.0, ["vss", "nd", "vss"], "nd", False),
    ("xmndoff", "n", 1, 0.42, 0.15, ["nd", "vss"], "test_en_b", False),
    ("xms1", "n", 2, 12.0, 2.0, ["vss", "ns1", "vss"], "nd", False),
    ("xmsw1", "n", 1, 4.0, 0.15, ["ns1", "idet"], "test_en", False),
    ("tap", "p", 4.0),
    ("xnpg", "n", 1, 1.0, 0.15, ["vg", "vss"], "sleep", False),
    ("xnpc", "n", 1, 1.0, 0.15, ["vcas", "vss"], "sleep", False),
    ("corridor",),
    ("xms2", "n", 2, 12.0, 2.0, ["vss", "ns2", "vss"], "nd", False),
    ("xmsw2", "n", 1, 4.0, 0.15, ["ns2", "idetref"], "test_en", False),
    ("xni", "n", 1, 0.5, 0.15, ["test_en_b", "vss"], "test_en", False),
    ("xnis", "n", 1, 0.5, 0.15, ["sleep_b", "vss"], "sleep", False),
    ("xnil", "n", 1, 0.5, 0.15, ["lp_b", "vss"], "lp", False),
    ("xnsl", "n", 1, 2.0, 0.15, ["ibias", "pbias"], "sleep_b", False),
    ("tap", "p", 4.0),
    *[(f"xni{bit}", "n", 1, 0.5, 0.15, [f"b{bit}", "vss"], f"trim{bit}", False) for bit in range(4)],
    ("tap", "p", 4.0),
    ("well",),
    ("tap", "n", 4.0),
    ("xpi", "p", 1, 1.0, 0.15, ["test_en_b", "vdd"], "test_en", False),
    ("xpis", "p", 1, 1.0, 0.15, ["sleep_b", "vdd"], "sleep", False),
    ("xpil", "p", 1, 1.0, 0.15, ["lp_b", "vdd"], "lp", False),
    *[(f"xpi{bit}", "p", 1, 1.0, 0.15, [f"b{bit}", "vdd"], f"trim{bit}", False) for bit in range(4)],
    ("xpup", "p", 1, 1.0, 0.15, ["pbias", "vdd"], "sleep_b", False),
    ("xplp", "p", 1, 2.0, 0.15, ["nlp", "pbias"], "lp_b", False),
    ("xpden", "p", 1, 2.0, 0.15, ["nd", "nd0"], "test_en_b", False),
    ("xps0", "p", 1, 2.0, 0.15, ["vg", "n0"], "b0", False),
    ("xps1", "p", 1, 4.0, 0.15, ["vg", "n1"], "b1", False),
    ("xps2", "p", 1, 8.0, 0.15, ["vg", "n2"], "b2", False),
    ("xps3", "p", 2, 8.0, 0.15, ["n3", "vg", "n3"], "b3", False),
    ("tap", "n", 8.0),
    ("well",),
]

# main channel tracks, bottom up; the array's nets lie on top, where its pins come down
MAIN_TRACKS = [
    ["vss"], ["xc", "ns1", "ns2"], ["xk", "idet", "idetref"], ["nd"], ["test_en"], ["test_en_b"],
    ["sleep"], ["sleep_b"], ["lp"], ["lp_b"], ["ibias"],
    ["trim0"], ["trim1"], ["trim2"], ["trim3"], ["b0"], ["b1"], ["b2"], ["b3"],
    ["vdd"], ["vcas"], ["vg"], ["n0"], ["n1"], ["n2"], ["n3"], ["nd0"], ["nlp"], ["pbias"],
]
PORTS = ["vss", "vdd", "vg", "vcas", "ibias", "pbias", "trim0", "trim1", "trim2", "trim3", "test_en", "idet", "idetref", "lp", "sleep"]

# left ends of the device row and of the pmos array
ROW_X = -10.5
ARRAY_X = 20.0
GAP = 1.0


def device_row(canvas, x, y, corridor, risers, starts):
    """Places ROW left to right from x with the corridor for the core's risers at corridor."""
    pins = []
    wells = []
    top = y
    for item in ROW:
        name = item[0]
        if name == "tap":
            _, kind, height = item
            tap(canvas, x, y, x + TAP_WIDTH, y + height, kind)
            pins.append(("vss" if kind == "p" else "vdd", x + TAP_WIDTH / 2, y + height - 0.3))
            x += TAP_WIDTH + GAP
        elif name == "corridor":
            if x > corridor - 3.0:
                raise ValueError(f"row reaches {x:.2f}, past the corridor at {corridor:.2f}")
            x = corridor + 3.0
        elif name == "well":
            wells.append(x - GAP / 2)
            x += 1.0
        elif name == "xrc":
            width, length = XRC
            x += 1.2
            terminals = res_high_po(canvas, x + RES_HEAD, y, width, length)
            for net, (tx, ty) in zip(("xc", "xk"), terminals):
                pins.append((net, tx, ty))
            top = max(top, y + width)
            x += 2 * RES_HEAD + length + 1.2 + GAP
        else:
            _, kind, fingers, width, length, nets, gate, lvt = item
            x += 0.35
            device = placed_mos(canvas, x, y, fingers, width, length, kind, "top", lvt=lvt)
            left, right, low, high = device.bars["top"]
            pin_x = x - 0.35
            canvas.box(LI, pin_x - 0.13, low, left + 0.1, high)
            canvas.mcon_pad(pin_x, (low + high) / 2)
            pins.append((gate, pin_x, (low + high) / 2))
            for net, sx in zip(nets, device.strips):
                pins.append((net, sx, device.y1 - 0.3))
            top = max(top, high)
            x = device.x1 + GAP + (0.3 if lvt else 0)
    for left, right in zip(wells[::2], wells[1::2]):
        canvas.box(NWELL, left, y - 1.0, right, y + 9.5)
    channel = Channel(canvas, top + 0.8, MAIN_TRACKS)
    for net, px, py in pins:
        channel.pin(net, px, py)
    for net, xs in risers.items():
        for rx in xs:
            channel.pin(net, rx, starts[net])
    return channel


ARRAY = [("n0", 3), ("n1", 6), ("n2", 12), ("n3", 24), ("vg", 45), ("pbias", 6), ("nlp", 6), ("vcas", 29), ("nd0", 3)]
ARRAY_ROWS = 5
ARRAY_ISLANDS = 14
ISLAND = 3 * STRIP + 2 * 1.0
ISLAND_PITCH = ISLAND + DIFF_SPACE


def array_pattern():
    """Nets of the unit slots: binary units at the centre, the base around them, dummies last."""
    columns = 2 * ARRAY_ISLANDS
    slots = [(row, column) for row in range(ARRAY_ROWS) for column in range(columns)]

    def distance(slot):
        row, column = slot
        return ((column - (columns - 1) / 2) * ISLAND_PITCH / 2) ** 2 + ((row - (ARRAY_ROWS - 1) / 2) * 10.0) ** 2

    pairs, seen = [], set()
    for slot in sorted(slots, key=lambda slot: (distance(slot), slot)):
        if slot not in seen:
            image = (ARRAY_ROWS - 1 - slot[0], columns - 1 - slot[1])
            seen.update((slot, image))
            pairs.append((slot, image))
    units = [net for net, count in ARRAY for _ in range(count)]
    units += [None] * (2 * len(pairs) - len(units))
    pattern = {}
    for index, (slot, image) in enumerate(pairs):
        pattern[slot], pattern[image] = units[2 * index], units[2 * index + 1]
    return pattern


def pmos_array(canvas, x, y, main):
    """The 4/1 um pmos units of the dac and the bias in one array, dummy islands all round."""
    pattern = array_pattern()
    islands = ARRAY_ISLANDS + 2
    right = x + islands * ISLAND_PITCH - DIFF_SPACE
    nets = [net for net, _ in ARRAY]
    vertical = {net: snap(right + 0.8 + index * TRACK_PITCH) for index, net in enumerate(nets)}
    vdd_x = snap(x - 0.8)
    reach = {net: y for net in nets}
    rows = [None] + list(range(ARRAY_ROWS)) + [None]
    row_y = y
    for row in rows:
        rail = row_y
        diff_y = rail + TAP_WIDTH + 0.65
        diff_top = diff_y + 4.0
        tap(canvas, x, rail, right, rail + TAP_WIDTH, "n", metal=False)
        canvas.box(LI, x, rail + 0.085, right, diff_y - 0.15)
        canvas.cuts(MCON, CUT, MCON_PITCH, x + 0.2, rail + 0.085, right - 0.2, rail + 0.255)
        canvas.box(MET1, vdd_x - STRIP_METAL / 2, rail - 0.05, right, rail + 0.39)
        canvas.box(PSDM, x - IMPLANT, diff_y - IMPLANT, right + IMPLANT, diff_top + IMPLANT)
        row_nets = sorted({pattern[(row, c)] for c in range(2 * ARRAY_ISLANDS)} - {None}, key=nets.index) if row is not None else []
        channel = Channel(canvas, diff_top + 1.0, [[net] for net in row_nets])
        for island in range(islands):
            ix = x + island * ISLAND_PITCH
            inner = row is not None and 0 < island < islands - 1
            slot_nets = [pattern[(row, 2 * (island - 1) + side)] if inner else None for side in (0, 1)]
            heads = ["top" if net else "bottom" for net in slot_nets]
            device = placed_mos(canvas, ix, diff_y, 2, 4.0, 1.0, "p", heads, bars=False)
            drains = (device.strips[0], device.strips[2])
            for sx, net in [(device.strips[1], None), *zip(drains, slot_nets)]:
                if net:
                    channel.pin(net, sx, diff_top - 0.5)
                else:
                    canvas.box(LI, sx - CUT / 2, diff_y - 0.3, sx + CUT / 2, diff_y + 0.2)
                    canvas.box(MET1, sx - STRIP_METAL / 2, rail + 0.2, sx + STRIP_METAL / 2, diff_y + 0.5)
        if row_nets:
            canvas.box(LI, x, diff_top + 0.16, vertical["pbias"] + 0.13, diff_top + 0.49)
            canvas.centered(MCON, vertical["pbias"], diff_top + 0.325, CUT, CUT)
            for net in row_nets:
                canvas.via1(vertical[net], channel.y[net])
                channel.extend(net, vertical[net])
                reach[net] = max(reach[net], channel.y[net])
            channel.draw()
            row_y = channel.top + 0.5
        else:
            row_y = diff_top + 0.5
    canvas.box(NWELL, vdd_x - 0.6, y - 0.4, right + 0.4, row_y)
    for net in nets:
        main.pin(net, vertical[net], y + 0.2)
        canvas.box(MET1, vertical[net] - STRIP_METAL / 2, y, vertical[net] + STRIP_METAL / 2, reach[net] + 0.16)
    main.pin("vdd", vdd_x, y + 0.2)
    canvas.box(MET1, vdd_x - STRIP_METAL / 2, y, vdd_x + STRIP_METAL / 2, row_y)


def main():
    canvas = Canvas("lna_core")
    core_top, centre, risers, starts = core(canvas)
    main_channel = device_row(canvas, ROW_X, core_top + 1.5, centre, risers, starts)
    pmos_array(canvas, ARRAY_X, main_channel.top + 0.8, main_channel)
    main_channel.draw(PORTS)
    library = gdstk.Library("lna_core", unit=1e-6, precision=1e-9)
    library.add(canvas.cell, *canvas.cell.dependencies(True))
    OUT.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(OUT)


if __name__ == "__main__":
    main()
