#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# seltrim_array.py
# Draws the four-core array of Seltrim on SKY130
# ------------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent

# ------------------------------------------------------------------------------
# Layers (GDS number, datatype)
# ------------------------------------------------------------------------------
NWELL = (64, 20)
DIFF  = (65, 20)
TAP   = (65, 44)
POLY  = (66, 20)
LICON = (66, 44)
RPOLY = (66, 13)
LI    = (67, 20)
MCON  = (67, 44)
MET1  = (68, 20)
VIA1  = (68, 44)
MET2  = (69, 20)
VIA2  = (69, 44)
MET3  = (70, 20)
VIA3  = (70, 44)
MET4  = (71, 20)
CAPM  = (89, 44)
RPM   = (86, 20)
NSDM  = (93, 44)
PSDM  = (94, 20)
NPC   = (95, 20)
LVTN  = (125, 44)
BOUND = (235, 4)

LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}
PIN   = {MET1: (68, 16), MET2: (69, 16), MET3: (70, 16), MET4: (71, 16)}

# ------------------------------------------------------------------------------
# Drawing pitches, um
# ------------------------------------------------------------------------------
GRID     = 0.005
CONTACT  = 0.17     # licon and mcon
SD       = 0.31     # source or drain strip between gates
STRIP    = 0.26     # metal1 over a source or drain
PAD_GAP  = 0.35     # diffusion to gate contact pad
BAR_GAP  = 0.20     # diffusion to the poly bar joining the fingers
BAR      = 0.37
TRACK    = 0.40     # metal2 track width
LINE     = 0.40     # metal3 and metal4 lines
VIA1_END = 0.16     # half a via1 and its end enclosure


def snap(value):
    return round(value / GRID) * GRID


class Canvas:
    """Shapes of one cell in um."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def layer(self, pair):
        return self.layout.layer(pair[0], pair[1])

    def box(self, pair, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        if x2 - x1 < GRID / 2 or y2 - y1 < GRID / 2:
            raise ValueError(f"empty box on {pair}: {x1} {y1} {x2} {y2}")
        self.cell.shapes(self.layer(pair)).insert(db.DBox(x1, y1, x2, y2))

    def square(self, pair, x, y, size):
        self.box(pair, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, pair, text, x, y):
        self.cell.shapes(self.layer(LABEL[pair])).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))


def contacts(low, high, size, space, margin):
    """Centres of a column of square cuts filling low..high with an end margin."""
    room = high - low - 2 * margin
    count = max(1, int((room + space) // (size + space) + 1e-9))
    used = count * size + (count - 1) * space
    first = low + (high - low - used) / 2 + size / 2
    return [first + n * (size + space) for n in range(count)]


def wire(canvas, layer, points, width=LINE):
    """Manhattan path through the points, square ends."""
    half = width / 2
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        if x1 != x2 and y1 != y2:
            raise ValueError(f"diagonal segment {x1, y1} to {x2, y2}")
        canvas.box(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def pin_label(canvas, layer, text, x, y):
    canvas.box(PIN[layer], x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    canvas.label(layer, text, x, y)


# ------------------------------------------------------------------------------
# Core floor plan, bottom to top
# ------------------------------------------------------------------------------
# The well tap, the p-channel row facing up, its tracks, the n-channel tracks,
# the n-channel row facing down, the substrate tap, the band switches facing
# up, their tracks, and two rows of capacitors.
RAIL_P      = 0.0
P_EDGE      = 17.0
N_EDGE      = 35.5
RAIL_N      = 47.5
SWITCH_EDGE = 56.5
CAP_ROW1    = 63.3
CAP_ROW2    = 72.8
LEFT, BOTTOM, RIGHT, TOP = -4.93, -1.0, 63.47, 81.3

# metal2 track of each net, two nets sharing a track where their pins keep apart
P_TRACKS = {"m": 18.8, "selb": 18.8, "a": 19.7, "spm": 19.7, "o": 20.6, "pm1": 20.6, "vdd": 21.5,
            "pbias": 22.4, "sel": 23.3, "pm0": 24.2, "spa": 24.2, "ref": 25.1, "spo": 26.0}
N_TRACKS = {"m": 34.1, "pbias": 34.1, "selb": 34.1, "a": 33.2, "snm": 33.2, "o": 32.3, "nm1": 32.3,
            "vss": 31.4, "ib": 30.5, "sel": 29.6, "nm0": 28.7, "sna": 28.7, "ref": 27.8, "sno": 26.9}
S_TRACKS = {"s0m": 57.9, "s1m": 57.9, "s2m": 57.9, "s0a": 57.9, "s1a": 57.9, "s2a": 57.9,
            "s0o": 57.9, "s1o": 57.9, "s2o": 57.9, "vss": 58.8, "b2": 59.7, "b1": 60.6, "b0": 61.5}

# name: drain, gate, source, w, l, fingers, kind, x
P_ROW = {
    "xpbias": ("pbias", "pbias", "vdd", 8,  1,    1, "p",     0.0),
    "xpsel":  ("selb",  "sel",   "vdd", 4,  0.15, 1, "p",     2.94),
    "xpsm":   ("spm",   "pbias", "vdd", 60, 0.5,  4, "p",     5.03),
    "xpen1":  ("pm1",   "selb",  "spm", 16, 0.15, 1, "p",     9.9),
    "xpen0":  ("pm0",   "sel",   "spm", 16, 0.15, 1, "p",    11.99),
    "xpin1":  ("m",     "ref",   "pm1", 14, 0.35, 1, "plvt", 17.02),
    "xpin0":  ("m",     "o",     "pm0", 14, 0.35, 1, "plvt", 19.31),
    "xpia":   ("a",     "m",     "spa", 14, 0.35, 1, "plvt", 21.6),
    "xpio":   ("o",     "a",     "spo", 14, 0.35, 1, "plvt", 23.89),
    "xpsa":   ("spa",   "pbias", "vdd", 60, 0.5,  4, "p",    26.18),
    "xpso":   ("spo",   "pbias", "vdd", 60, 0.5,  4, "p",    31.05),
}
N_ROW = {
    "xnbias": ("ib",    "ib",    "vss", 4,  1,    1, "n",     0.0),
    "xnpb":   ("pbias", "ib",    "vss", 4,  1,    1, "n",     2.94),
    "xnsel":  ("selb",  "sel",   "vss", 2,  0.15, 1, "n",     5.88),
    "xnsm":   ("snm",   "ib",    "vss", 30, 0.5,  4, "n",     7.97),
    "xnen1":  ("nm1",   "sel",   "snm", 11, 0.15, 1, "n",    12.84),
    "xnen0":  ("nm0",   "selb",  "snm", 11, 0.15, 1, "n",    14.93),
    "xnin1":  ("m",     "ref",   "nm1", 7,  0.3,  1, "n",    17.02),
    "xnin0":  ("m",     "o",     "nm0", 7,  0.3,  1, "n",    19.26),
    "xnia":   ("a",     "m",     "sna", 7,  0.3,  1, "n",    21.5),
    "xnio":   ("o",     "a",     "sno", 7,  0.3,  1, "n",    23.74),
    "xnsa":   ("sna",   "ib",    "vss", 30, 0.5,  4, "n",    25.98),
    "xnso":   ("sno",   "ib",    "vss", 30, 0.5,  4, "n",    30.85),
}

# The stage devices' sources, inside the starved current path, meet metal1
# at the track end only, so they couple less to the ring node beside them.
LIGHT = ("xpin1", "xpin0", "xpia", "xpio", "xnin1", "xnin0", "xnia", "xnio")

# band switch of each bit: gate track, width
SWITCH = {0: ("b0", 2), 1: ("b1", 4), 2: ("b2", 8)}

# Band banks: m left of the ring columns, o right of them, a above both.
# node, bit: capacitor x, y, side, and the x of its lead down to the switch
BANKS = {
    ("m", 0): (14.07,  CAP_ROW1, 3.75, 15.945),
    ("m", 1): (5.57,   CAP_ROW1, 5.3,   8.22),
    ("m", 2): (-3.93,  CAP_ROW1, 7.5,  -0.18),
    ("o", 0): (27.02,  CAP_ROW1, 3.75, 28.895),
    ("o", 1): (33.97,  CAP_ROW1, 5.3,  36.62),
    ("o", 2): (42.47,  CAP_ROW1, 7.5,  46.22),
    ("a", 2): (10.32,  CAP_ROW2, 7.5,  12.47),
    ("a", 1): (27.52,  CAP_ROW2, 5.3,  32.37),
    ("a", 0): (38.995, CAP_ROW2, 3.75, 40.87),
}
SWITCH_LEAD = 0.6    # switch drain to its capacitor's lead
STRAP_DROP  = 0.8    # capacitor edge to the metal4 strap below it
SPUR_OFFSET = 0.8    # spur beside the bottom plate's lead

# metal4 straps of the top plates: row, x from, x to
STRAPS = {"m": (CAP_ROW1, 0.42, 19.62), "o": (CAP_ROW1, 22.22, 47.22), "a": (CAP_ROW2, 14.67, 41.87)}

# metal3 columns up to the top edge: x, and the channels they drop into
RING = {"m": 19.42, "o": 22.42, "a": 25.42}
INNER = {"vdd": 51.97, "vss": 53.47, "ref": 54.97, "sel": 56.47,
         "b0": 57.97, "b1": 59.47, "b2": 60.97, "ib": 62.47}
RISERS = {"m": "pn", "o": "pn", "a": "pn", "vdd": "p", "vss": "n", "ref": "pn", "sel": "pn",
          "b0": "s", "b1": "s", "b2": "s", "ib": "n"}

# short metal3 columns joining the two rows' halves of a net
JUMPERS = {"pbias": 4.905, "selb": 6.995}


# ------------------------------------------------------------------------------
# Tracks and devices
# ------------------------------------------------------------------------------
class Tracks:
    """One channel's metal2 tracks. Each track spans the vias dropped on it."""

    def __init__(self, canvas, rows):
        self.canvas = canvas
        self.rows = rows
        self.pins = {}

    def y(self, net):
        if net not in self.rows:
            raise KeyError(f"net {net} has no track in this channel")
        return self.rows[net]

    def via1(self, net, x):
        self.canvas.square(VIA1, x, self.y(net), 0.15)
        self.pins.setdefault(net, []).append(x)

    def via2(self, net, x):
        self.canvas.square(VIA2, x, self.y(net), 0.20)
        self.canvas.square(MET3, x, self.y(net), 0.50)
        self.pins.setdefault(net, []).append(x)

    def stub(self, net, x, y_from):
        """Metal1 from a device terminal at y_from onto the net's track."""
        y = self.y(net)
        end = y + (VIA1_END if y > y_from else -VIA1_END)
        self.canvas.box(MET1, x - STRIP / 2, y_from, x + STRIP / 2, end)
        self.via1(net, x)

    def draw(self):
        for net, xs in self.pins.items():
            y = self.rows[net]
            self.canvas.box(MET2, min(xs) - 0.2, y - TRACK / 2, max(xs) + 0.2, y + TRACK / 2)


def fet(canvas, tracks, device, edge, up, light=False):
    """A FET of the core, vertical fingers and gate pad to the right, facing its tracks."""
    drain, gate, source, w, l, fingers, kind, x0 = device
    finger = w / fingers
    face = 1 if up else -1
    far = edge - face * finger
    y_low, y_high = sorted((edge, far))
    width = fingers * l + (fingers + 1) * SD
    pitch = SD + l

    canvas.box(DIFF, x0, y_low, x0 + width, y_high)
    canvas.box(NSDM if kind == "n" else PSDM, x0 - 0.125, y_low - 0.125, x0 + width + 0.125, y_high + 0.125)

    # fingers and the bar that joins them
    bar_near = edge + face * BAR_GAP
    bar_far = bar_near + face * BAR
    pad_x = x0 + width + PAD_GAP + BAR / 2
    for n in range(fingers):
        gx = x0 + SD + n * pitch
        canvas.box(POLY, gx, far - face * 0.13, gx + l, bar_far)
        if kind == "plvt":
            canvas.box(LVTN, gx - 0.18, y_low - 0.18, gx + l + 0.18, y_high + 0.18)
    canvas.box(POLY, x0 + SD, bar_near, pad_x + BAR / 2, bar_far)

    # gate contact
    bar_mid = (bar_near + bar_far) / 2
    canvas.square(LICON, pad_x, bar_mid, CONTACT)
    canvas.square(NPC, pad_x, bar_mid, CONTACT + 0.2)
    canvas.box(LI, pad_x - CONTACT / 2, bar_mid - 0.165, pad_x + CONTACT / 2, bar_mid + 0.165)
    canvas.square(MCON, pad_x, bar_mid, CONTACT)
    tracks.stub(gate, pad_x, bar_mid - face * 0.145)

    # sources and drains
    cuts = contacts(y_low, y_high, CONTACT, CONTACT, 0.06)
    vias = contacts(cuts[0] - CONTACT / 2, cuts[-1] + CONTACT / 2, CONTACT, 0.19, 0.0)
    for n in range(fingers + 1):
        sx = x0 + SD / 2 + n * pitch
        net = source if n % 2 == 0 else drain
        for cy in cuts:
            canvas.square(LICON, sx, cy, CONTACT)
        canvas.box(LI, sx - CONTACT / 2, cuts[0] - 0.165, sx + CONTACT / 2, cuts[-1] + 0.165)
        start = cuts[-1] if up else cuts[0]
        straps = [vias[-1] if up else vias[0]] if light and net == source else vias
        for cy in straps:
            canvas.square(MCON, sx, cy, CONTACT)
        back = (straps[0] - 0.145) if up else (straps[-1] + 0.145)
        canvas.box(MET1, sx - STRIP / 2, back, sx + STRIP / 2, start)
        tracks.stub(net, sx, start)


def tap_rail(canvas, x1, x2, y, kind):
    """Substrate or well tap strip on metal1."""
    canvas.box(TAP, x1, y - 0.205, x2, y + 0.205)
    canvas.box(PSDM if kind == "p" else NSDM, x1 - 0.125, y - 0.33, x2 + 0.125, y + 0.33)
    canvas.box(LI, x1, y - 0.205, x2, y + 0.205)
    canvas.box(MET1, x1, y - 0.205, x2, y + 0.205)
    for cx in contacts(x1, x2, CONTACT, CONTACT, 0.12):
        canvas.square(LICON, cx, y, CONTACT)
    for cx in contacts(x1, x2, CONTACT, 0.19, 0.12):
        canvas.square(MCON, cx, y, CONTACT)


def mim(canvas, x0, y0, side):
    """cap_mim_m3_1, bottom plate on metal3 and top plate on metal4."""
    canvas.box(CAPM, x0, y0, x0 + side, y0 + side)
    canvas.box(MET3, x0 - 0.2, y0 - 0.2, x0 + side + 0.2, y0 + side + 0.2)

    # One short metal4 spur from the strap below contacts the top plate.
    # Metal4 over the plate would add about 0.09 fF/um2 to the bottom plate in
    # Magic's extraction, which the plate itself screens in silicon.
    spur = x0 + side / 2 + SPUR_OFFSET
    canvas.box(MET4, spur - LINE / 2, y0 - STRAP_DROP - LINE / 2, spur + LINE / 2, y0 + 1.1)
    for cy in (y0 + 0.5, y0 + 0.9):
        canvas.square(VIA3, spur, cy, 0.2)


# ------------------------------------------------------------------------------
# Ring core
# ------------------------------------------------------------------------------
def draw_core(layout):
    canvas = Canvas(layout, "seltrim_core")
    lower = Tracks(canvas, P_TRACKS)
    upper = Tracks(canvas, N_TRACKS)
    bank = Tracks(canvas, S_TRACKS)

    # transistors, p-channel below the tracks and n-channel above
    for name, device in P_ROW.items():
        fet(canvas, lower, device, P_EDGE, True, name in LIGHT)
    for name, device in N_ROW.items():
        fet(canvas, upper, device, N_EDGE, False, name in LIGHT)

    # well tap, led to the vdd track
    tap_rail(canvas, -0.6, 36.92, RAIL_P, "n")
    lower.stub("vdd", 36.52, RAIL_P)
    canvas.box(NWELL, -1.0, RAIL_P - 0.6, 37.32, P_EDGE + 1.45)

    # The tall p-channel fingers reach 17 um from the well tap, so a second
    # tap on local interconnect runs above the gate bars.
    canvas.box(TAP, -0.6, P_EDGE + 0.95, 36.92, P_EDGE + 1.25)
    canvas.box(NSDM, -0.725, P_EDGE + 0.825, 37.045, P_EDGE + 1.375)
    canvas.box(LI, -0.6, P_EDGE + 0.95, 36.92, P_EDGE + 1.25)
    for cx in contacts(-0.6, 36.92, CONTACT, CONTACT, 0.12):
        canvas.square(LICON, cx, P_EDGE + 1.1, CONTACT)

    # substrate tap between the n-channel row and the switches, led both ways
    tap_rail(canvas, -2.595, 47.095, RAIL_N, "p")
    upper.stub("vss", -0.8, RAIL_N)
    bank.stub("vss", -2.195, RAIL_N)

    # Band banks. Each switch stands under its capacitor, its drain a short
    # metal3 lead below the bottom plate; bank a's leads drop through the
    # wide gaps in the row below.
    for (node, bit), (x0, y0, side, lead) in BANKS.items():
        net = f"s{bit}{node}"
        gate, w = SWITCH[bit]
        mim(canvas, x0, y0, side)
        start = lead - SWITCH_LEAD - (SD / 2 + SD + 0.15)
        fet(canvas, bank, (net, gate, "vss", w, 0.15, 1, "n", start), SWITCH_EDGE, True)
        canvas.box(MET3, lead - LINE / 2, bank.y(net), lead + LINE / 2, y0)
        bank.via2(net, lead)

    # top plates strapped on metal4 to their node's column
    for node, (y0, x1, x2) in STRAPS.items():
        y = y0 - STRAP_DROP
        canvas.box(MET4, x1, y - LINE / 2, x2, y + LINE / 2)
        canvas.square(VIA3, RING[node], y, 0.2)

    # ring nodes and the inner pins rise from the lowest channel they use
    channels = {"p": lower, "n": upper, "s": bank}
    for net, x in list(RING.items()) + list(INNER.items()):
        meets = [channels[key] for key in RISERS[net]]
        canvas.box(MET3, x - LINE / 2, meets[0].y(net), x + LINE / 2, TOP)
        for tracks in meets:
            tracks.via2(net, x)

    for net, x in JUMPERS.items():
        canvas.box(MET3, x - LINE / 2, lower.y(net), x + LINE / 2, upper.y(net))
        lower.via2(net, x)
        upper.via2(net, x)

    for tracks in (lower, upper, bank):
        tracks.draw()
    canvas.box(BOUND, LEFT, BOTTOM, RIGHT, TOP)
    return canvas, (lower, upper, bank)


def label_core(canvas):
    for port, x in list(RING.items()) + list(INNER.items()):
        pin_label(canvas, MET3, port, x, TOP - LINE / 2)


# ------------------------------------------------------------------------------
# Coupling resistor
# ------------------------------------------------------------------------------
def draw_resistor(layout):
    """res_high_po of 1.41 um along x, centred on the origin, heads led up to metal3.

    Returns the cell and the x of the two metal3 pads.
    """
    canvas = Canvas(layout, "seltrim_res")
    width = 1.41
    length = 3.15
    head = 2.08
    x1 = -length / 2
    x2 = length / 2
    x0 = x1 - head
    x3 = x2 + head
    y0 = -width / 2
    y1 = width / 2
    canvas.box(POLY, x0, y0, x3, y1)
    canvas.box(RPOLY, x1, y0, x2, y1)
    canvas.box(PSDM, x0 - 0.11, y0 - 0.11, x3 + 0.11, y1 + 0.11)
    canvas.box(NPC, x0 - 0.095, y0 - 0.095, x3 + 0.095, y1 + 0.095)
    canvas.box(RPM, x0 - 0.2, y0 - 0.2, x3 + 0.2, y1 + 0.2)

    # heads: two contact slots each, then metal1, metal2 and metal3
    pads = []
    for start, stop, outward in ((x0 + 0.08, x1, -1), (x2, x3 - 0.08, 1)):
        canvas.box(LICON, start, y0 + 0.255, stop, y0 + 0.445)
        canvas.box(LICON, start, y1 - 0.445, stop, y1 - 0.255)
        canvas.box(LI, start - 0.08, y0, stop + 0.08, y1)
        for cx in contacts(start - 0.08, stop + 0.08, CONTACT, 0.19, 0.08):
            for cy in contacts(y0, y1, CONTACT, 0.19, 0.08):
                canvas.square(MCON, cx, cy, CONTACT)
        canvas.box(MET1, start - 0.05, y0 + 0.05, stop + 0.05, y1 - 0.05)
        middle = (start + stop) / 2
        via1_x = middle - outward * 0.4
        via2_x = middle + outward * 0.4
        canvas.square(VIA1, via1_x, 0, 0.15)
        canvas.box(MET2, min(via1_x, via2_x) - 0.25, -0.25, max(via1_x, via2_x) + 0.25, 0.25)
        canvas.square(VIA2, via2_x, 0, 0.2)
        canvas.square(MET3, via2_x, 0, 0.5)
        pads.append(via2_x)
    return canvas, pads


# ------------------------------------------------------------------------------
# Array
# ------------------------------------------------------------------------------
QUADRANT     = 125.0    # core centres at (+-125, +-125)
JOG          = {"m": -10.0, "o": 0.0, "a": 10.0}   # runs across moved apart
JOG_LEVEL    = 1.5
TAP_LEVEL    = 12.0
BESIDE_LEVEL = {"m": 20.0, "o": 32.0, "a": 44.0}
B_LEVELS     = {"vdd": -12.0, "vss": -8.0, "b0": -4.0, "b1": 0.0, "b2": 4.0, "sel": 8.0}
TAP_WIRE     = 50.0
IB1_WIRE     = 20.0


def across(canvas, resistor, pads, x, low, high):
    """Straight metal3 run to the core across the tile's middle, its resistor standing in it there."""
    canvas.cell.insert(db.DCellInstArray(resistor.cell.cell_index(),
                                         db.DTrans(1, False, db.DVector(snap(x), 0))))
    heads = sorted(pads)
    wire(canvas, MET3, [(x, low), (x, heads[0])])
    wire(canvas, MET3, [(x, heads[1]), (x, high)])


def beside(canvas, resistor, pads, near, far, y):
    """Metal4 run to the core beside, its resistor lying in it at the tile's middle."""
    canvas.cell.insert(db.DCellInstArray(resistor.cell.cell_index(),
                                         db.DTrans(0, False, db.DVector(0, snap(y)))))
    heads = sorted(pads)
    near_head, far_head = (heads[0], heads[1]) if far > near else (heads[1], heads[0])
    wire(canvas, MET4, [(near, y), (near_head, y)])
    wire(canvas, MET4, [(far_head, y), (far, y)])
    for x in (near, near_head, far_head, far):
        canvas.square(VIA3, x, y, 0.2)


def draw_array(layout, core):
    canvas = Canvas(layout, "seltrim_array")
    resistor, pads = draw_resistor(layout)
    x0 = -QUADRANT - (LEFT + RIGHT) / 2
    y0 = -QUADRANT - (BOTTOM + TOP) / 2

    # cores: 1 as drawn, 2 mirrored in x, 3 turned, 4 mirrored in y
    for rotation, mirror, dx, dy in ((0, False, x0, y0), (2, True, -x0, y0),
                                     (2, False, -x0, -y0), (0, True, x0, -y0)):
        canvas.cell.insert(db.DCellInstArray(core.cell.cell_index(),
                                             db.DTrans(rotation, mirror, db.DVector(snap(dx), snap(dy)))))

    def left_x(px):
        return snap(x0 + px)

    def right_x(px):
        return snap(-x0 - px)

    # top edge of the lower cores, which the upper ones mirror
    middle_edge = snap(y0 + TOP)

    # Ring nodes leave the top edge. Each run across moves aside first, so the
    # three runs keep 10 um apart, and a metal4 run to the core beside leaves
    # from it at its own level.
    for node in ("m", "o", "a"):
        px = RING[node]
        for x_of, cores in ((left_x, (1, 4)), (right_x, (2, 3))):
            x = x_of(px)
            run = x_of(px + JOG[node])
            for core_number, y_edge, face in ((cores[0], middle_edge, 1), (cores[1], -middle_edge, -1)):
                jog = y_edge + face * JOG_LEVEL
                wire(canvas, MET3, [(x, y_edge), (x, jog), (run, jog)])
                if node != "o":
                    canvas.label(MET3, f"{node}{core_number}", x, y_edge + face * 0.75)
            across(canvas, resistor, pads, run, middle_edge + JOG_LEVEL, -middle_edge - JOG_LEVEL)
        level = BESIDE_LEVEL[node]
        beside(canvas, resistor, pads, left_x(px + JOG[node]), right_x(px + JOG[node]), middle_edge + level)
        beside(canvas, resistor, pads, right_x(px + JOG[node]), left_x(px + JOG[node]), -middle_edge - level)

    # taps to the output buffers, inwards on metal4
    px = RING["o"]
    for x, y, step, name in ((left_x(px), middle_edge + TAP_LEVEL, 1, "o1"),
                             (right_x(px), middle_edge + TAP_LEVEL, -1, "o2"),
                             (right_x(px), -middle_edge - TAP_LEVEL, -1, "o3"),
                             (left_x(px), -middle_edge - TAP_LEVEL, 1, "o4")):
        wire(canvas, MET4, [(x, y), (x + step * TAP_WIRE, y)])
        canvas.square(VIA3, x, y, 0.2)
        pin_label(canvas, MET4, name, x + step * TAP_WIRE, y)

    # band bus, hold and supplies: metal3 columns joined by metal2 runs
    for net, level in B_LEVELS.items():
        xl = left_x(INNER[net])
        xr = right_x(INNER[net])
        wire(canvas, MET3, [(xr, middle_edge), (xr, -middle_edge)])
        if net == "sel":
            wire(canvas, MET3, [(xl, -middle_edge), (xl, level)])
            wire(canvas, MET3, [(xl, middle_edge), (xl, middle_edge + 3.0)])
            pin_label(canvas, MET3, "sel", xl, middle_edge + 3.0)
        else:
            wire(canvas, MET3, [(xl, middle_edge), (xl, -middle_edge)])
        wire(canvas, MET2, [(xl, level), (xr, level)])
        canvas.square(VIA2, xl, level, 0.2)
        canvas.square(VIA2, xr, level, 0.2)
        pin_label(canvas, MET2, "hold" if net == "sel" else net, 0.0, level)

    # core 1 takes the reference, the others tie it to ground at the pin
    xl = left_x(INNER["ref"])
    wire(canvas, MET3, [(xl, middle_edge), (xl, middle_edge + 3.0)])
    pin_label(canvas, MET3, "ref", xl, middle_edge + 3.0)
    for x_vss, x_ref, y in ((right_x(INNER["vss"]), right_x(INNER["ref"]), middle_edge - 0.2),
                            (right_x(INNER["vss"]), right_x(INNER["ref"]), -middle_edge + 0.2),
                            (left_x(INNER["vss"]), left_x(INNER["ref"]), -middle_edge + 0.2)):
        wire(canvas, MET3, [(x_vss, y), (x_ref, y)])

    # bias wires from the V-to-I beside core 1
    xl = left_x(INNER["ib"])
    xr = right_x(INNER["ib"])
    wire(canvas, MET3, [(xl, middle_edge), (xl, middle_edge + IB1_WIRE)])
    pin_label(canvas, MET3, "ib1", xl, middle_edge + IB1_WIRE)
    wire(canvas, MET3, [(xl + 6.0, middle_edge + 5.0), (xr, middle_edge + 5.0), (xr, middle_edge)])
    pin_label(canvas, MET3, "ib2", xl + 6.0, middle_edge + 5.0)
    wire(canvas, MET3, [(xl + 9.0, middle_edge + 8.0), (xr - 3.0, middle_edge + 8.0),
                        (xr - 3.0, -middle_edge - 3.0), (xr, -middle_edge - 3.0), (xr, -middle_edge)])
    pin_label(canvas, MET3, "ib3", xl + 9.0, middle_edge + 8.0)
    wire(canvas, MET3, [(xl + 3.0, middle_edge + 2.0), (xl + 3.0, -middle_edge - 3.0),
                        (xl, -middle_edge - 3.0), (xl, -middle_edge)])
    pin_label(canvas, MET3, "ib4", xl + 3.0, middle_edge + 2.0)
    return canvas


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def options(argv):
    parser = argparse.ArgumentParser(description="Write the array's GDS.")
    parser.add_argument("--core", action="store_true", help="write the core alone, its ports labelled")
    parser.add_argument("--out", type=Path, default=ROOT / "build/layout/seltrim_array.gds")
    return parser.parse_args(argv)


def main(argv=None):
    args = options(argv)
    layout = db.Layout()
    layout.dbu = 0.001
    core, _ = draw_core(layout)
    if args.core:
        label_core(core)
    else:
        draw_array(layout, core)
    args.out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(args.out))
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
