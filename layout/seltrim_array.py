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
GRID        = 0.005
CONTACT     = 0.17     # licon and mcon
SD          = 0.31     # source or drain strip between gates
STRIP       = 0.26     # metal1 over a source or drain
PAD_GAP     = 0.35     # diffusion to gate contact pad
BAR_GAP     = 0.20     # diffusion to the poly bar joining the fingers
BAR         = 0.37
TRACK       = 0.40     # metal2 track width
TRACK_PITCH = 0.90
LINE        = 0.40     # metal3 and metal4 lines
PORT_PITCH  = 1.50
VIA1_END    = 0.16     # half a via1 and its end enclosure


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


# ------------------------------------------------------------------------------
# Routing channel
# ------------------------------------------------------------------------------
class Channel:
    """Metal2 tracks, one a net, with the pins dropped onto them."""

    def __init__(self, canvas, nets, y0):
        self.canvas = canvas
        self.y = {net: y0 + n * TRACK_PITCH for n, net in enumerate(nets)}
        self.span = {net: [] for net in nets}
        self.top = y0 + (len(nets) - 1) * TRACK_PITCH + TRACK / 2
        self.bottom = y0 - TRACK / 2

    def via1(self, net, x):
        self.canvas.square(VIA1, x, self.y[net], 0.15)
        self.span[net].append(x)

    def via2(self, net, x):
        self.canvas.square(VIA2, x, self.y[net], 0.20)
        self.canvas.square(MET3, x, self.y[net], 0.50)
        self.span[net].append(x)

    def stub(self, net, x, y_from):
        """Metal1 from a device terminal at y_from onto the net's track."""
        y = self.y[net]
        end = y + (VIA1_END if y > y_from else -VIA1_END)
        self.canvas.box(MET1, x - STRIP / 2, y_from, x + STRIP / 2, end)
        self.via1(net, x)

    def draw(self):
        for net, xs in self.span.items():
            if not xs:
                raise ValueError(f"track {net} has no pin")
            y = self.y[net]
            self.canvas.box(MET2, min(xs) - 0.2, y - TRACK / 2, max(xs) + 0.2, y + TRACK / 2)


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
def mosfet(canvas, channel, x0, edge, up, kind, w, l, nf, pins):
    """A FET with vertical fingers, its gate pad to the right, facing the channel.

    edge is the diffusion's edge next to the channel and up tells whether the
    channel lies above it. pins holds the drain, gate, source nets. Returns the
    x where the next device may start.
    """
    drain, gate, source = pins
    finger = w / nf
    face = 1 if up else -1
    far = edge - face * finger
    y_low, y_high = sorted((edge, far))
    width = nf * l + (nf + 1) * SD
    pitch = SD + l

    canvas.box(DIFF, x0, y_low, x0 + width, y_high)
    implant = NSDM if kind == "n" else PSDM
    canvas.box(implant, x0 - 0.125, y_low - 0.125, x0 + width + 0.125, y_high + 0.125)

    # fingers and the bar that joins them
    bar_near = edge + face * BAR_GAP
    bar_far = bar_near + face * BAR
    pad_x = x0 + width + PAD_GAP + BAR / 2
    for n in range(nf):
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
    channel.stub(gate, pad_x, bar_mid - face * 0.145)

    # sources and drains
    cuts = contacts(y_low, y_high, CONTACT, CONTACT, 0.06)
    vias = contacts(cuts[0] - CONTACT / 2, cuts[-1] + CONTACT / 2, CONTACT, 0.19, 0.0)
    for n in range(nf + 1):
        sx = x0 + SD / 2 + n * pitch
        for cy in cuts:
            canvas.square(LICON, sx, cy, CONTACT)
        for cy in vias:
            canvas.square(MCON, sx, cy, CONTACT)
        canvas.box(LI, sx - CONTACT / 2, cuts[0] - 0.165, sx + CONTACT / 2, cuts[-1] + 0.165)
        net = source if n % 2 == 0 else drain
        start = cuts[-1] if up else cuts[0]
        back = (cuts[0] - 0.145) if up else (cuts[-1] + 0.145)
        canvas.box(MET1, sx - STRIP / 2, back, sx + STRIP / 2, start)
        channel.stub(net, sx, start)

    return pad_x + BAR / 2 + 0.6


def mimcap(canvas, channel, x0, y0, w, l, top_net, bottom_net):
    """cap_mim_m3_1 with its plates led down to the channel on metal4 and metal3."""
    canvas.box(CAPM, x0, y0, x0 + w, y0 + l)
    canvas.box(MET3, x0 - 0.2, y0 - 0.2, x0 + w + 0.2, y0 + l + 0.2)
    canvas.box(MET4, x0 + 0.2, y0 + 0.2, x0 + w - 0.2, y0 + l - 0.2)
    for cx in contacts(x0, x0 + w, 0.2, 0.2, 0.3):
        for cy in contacts(y0, y0 + l, 0.2, 0.2, 0.3):
            canvas.square(VIA3, cx, cy, 0.2)

    # top plate on metal4, bottom plate on metal3
    top_x = x0 + 0.2 + LINE / 2
    bottom_x = x0 + w - LINE / 2
    y_top = channel.y[top_net]
    canvas.box(MET4, top_x - LINE / 2, y_top - LINE / 2, top_x + LINE / 2, y0 + 0.4)
    canvas.square(VIA3, top_x, y_top, 0.2)
    channel.via2(top_net, top_x)
    y_bottom = channel.y[bottom_net]
    canvas.box(MET3, bottom_x - LINE / 2, y_bottom - LINE / 2, bottom_x + LINE / 2, y0)
    channel.via2(bottom_net, bottom_x)
    return x0 + w + 2.0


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


# ------------------------------------------------------------------------------
# Ring core
# ------------------------------------------------------------------------------
CORE_PORTS = ("ref", "sel", "b0", "b1", "b2", "ib", "m", "a", "o", "vdd", "vss")
OUTER_PINS = ("m", "a", "o")
LOWER_PINS = ("m", "a", "o")
INNER_PINS = ("vdd", "vss", "ref", "sel", "b0", "b1", "b2", "o", "ib")

# name, drain, gate, source, w, l, fingers, kind
NMOS = [
    ("xnbias", "ib",    "ib",   "vss", 4,    1,    1, "n"),
    ("xnpb",   "pbias", "ib",   "vss", 4,    1,    1, "n"),
    ("xnsm",   "snm",   "ib",   "vss", 30,   0.5,  4, "n"),
    ("xnsa",   "sna",   "ib",   "vss", 30,   0.5,  4, "n"),
    ("xnso",   "sno",   "ib",   "vss", 30,   0.5,  4, "n"),
    ("xnsel",  "selb",  "sel",  "vss", 0.42, 0.15, 1, "n"),
    ("xnin0",  "m",     "o",    "nm0", 7,    0.3,  1, "n"),
    ("xnen0",  "nm0",   "selb", "snm", 11,   0.15, 1, "n"),
    ("xnin1",  "m",     "ref",  "nm1", 7,    0.3,  1, "n"),
    ("xnen1",  "nm1",   "sel",  "snm", 11,   0.15, 1, "n"),
    ("xnia",   "a",     "m",    "sna", 7,    0.3,  1, "n"),
    ("xnio",   "o",     "a",    "sno", 7,    0.3,  1, "n"),
]
for node in ("m", "a", "o"):
    for bit, width in enumerate((2, 4, 8)):
        NMOS.append((f"xbank{node}.xs{bit}", f"s{bit}{node}", f"b{bit}", "vss", width, 0.15, 1, "n"))

PMOS = [
    ("xpbias", "pbias", "pbias", "vdd", 8,    1,    1, "p"),
    ("xpsm",   "spm",   "pbias", "vdd", 60,   0.5,  4, "p"),
    ("xpsa",   "spa",   "pbias", "vdd", 60,   0.5,  4, "p"),
    ("xpso",   "spo",   "pbias", "vdd", 60,   0.5,  4, "p"),
    ("xpsel",  "selb",  "sel",   "vdd", 0.84, 0.15, 1, "p"),
    ("xpen0",  "pm0",   "sel",   "spm", 16,   0.15, 1, "p"),
    ("xpin0",  "m",     "o",     "pm0", 14,   0.35, 1, "plvt"),
    ("xpen1",  "pm1",   "selb",  "spm", 16,   0.15, 1, "p"),
    ("xpin1",  "m",     "ref",   "pm1", 14,   0.35, 1, "plvt"),
    ("xpia",   "a",     "m",     "spa", 14,   0.35, 1, "plvt"),
    ("xpio",   "o",     "a",     "spo", 14,   0.35, 1, "plvt"),
]

# node, bit, side in um
MIMS = [(node, bit, side) for node in ("m", "a", "o") for bit, side in enumerate((3.75, 5.3, 7.5))]


def core_nets():
    nets = list(CORE_PORTS)
    for device in NMOS + PMOS:
        for net in (device[1], device[2], device[3]):
            if net not in nets:
                nets.append(net)
    return nets


def draw_core(layout):
    canvas = Canvas(layout, "seltrim_core")
    nets = core_nets()
    channel = Channel(canvas, nets, 0.0)
    nmos_edge = channel.bottom - 1.2
    pmos_edge = channel.top + 1.6

    # transistors, n-channel left and p-channel right
    x = 0.0
    for name, drain, gate, source, w, l, nf, kind in NMOS:
        x = mosfet(canvas, channel, x, nmos_edge, True, kind, w, l, nf, (drain, gate, source))
    nmos_end = x
    nmos_low = nmos_edge - max(device[4] / device[6] for device in NMOS)
    x += 1.5
    pmos_start = x
    for name, drain, gate, source, w, l, nf, kind in PMOS:
        x = mosfet(canvas, channel, x, pmos_edge, False, kind, w, l, nf, (drain, gate, source))
    pmos_end = x
    pmos_high = pmos_edge + max(device[4] / device[6] for device in PMOS)

    # taps, each rail led to its supply track
    rail_n = nmos_low - 1.0
    tap_rail(canvas, -1.2, nmos_end, rail_n, "p")
    channel.stub("vss", -0.8, rail_n)
    rail_p = pmos_high + 1.0
    tap_rail(canvas, pmos_start - 0.6, pmos_end + 1.0, rail_p, "n")
    channel.stub("vdd", pmos_end + 0.6, rail_p)
    canvas.box(NWELL, pmos_start - 1.0, pmos_edge - 1.45, pmos_end + 1.4, rail_p + 0.6)

    # The tall p-channel fingers are over 15 um from the top rail, so a second
    # well tap on local interconnect runs under the gate bars.
    canvas.box(TAP, pmos_start - 0.6, pmos_edge - 1.25, pmos_end + 1.0, pmos_edge - 0.95)
    canvas.box(NSDM, pmos_start - 0.725, pmos_edge - 1.375, pmos_end + 1.125, pmos_edge - 0.825)
    canvas.box(LI, pmos_start - 0.6, pmos_edge - 1.25, pmos_end + 1.0, pmos_edge - 0.95)
    for cx in contacts(pmos_start - 0.6, pmos_end + 1.0, CONTACT, CONTACT, 0.12):
        canvas.square(LICON, cx, pmos_edge - 1.1, CONTACT)

    # band banks above the p-channel row
    x = 0.0
    cap_y = rail_p + 3.0
    for node, bit, side in MIMS:
        x = mimcap(canvas, channel, x, cap_y, side, side, node, f"s{bit}{node}")
    cap_top = cap_y + max(side for *_, side in MIMS)

    # Ring nodes leave at the top of the outer side for the neighbour across
    # the tile's middle, and at the bottom of the inner side for the one beside.
    # The rest leave at the top of the inner side.
    bottom = rail_n - 2.0
    top = cap_top + 1.0
    outer = {}
    for n, port in enumerate(OUTER_PINS):
        px = -2.5 - n * PORT_PITCH
        canvas.box(MET3, px - LINE / 2, channel.y[port], px + LINE / 2, top)
        channel.via2(port, px)
        outer[port] = px
    inner_start = max(pmos_end, x) + 2.0
    lower = {}
    for n, port in enumerate(LOWER_PINS):
        px = inner_start + n * PORT_PITCH
        canvas.box(MET3, px - LINE / 2, bottom, px + LINE / 2, channel.y[port])
        channel.via2(port, px)
        lower[port] = px
    inner = {}
    for n, port in enumerate(INNER_PINS, start=len(LOWER_PINS)):
        px = inner_start + n * PORT_PITCH
        canvas.box(MET3, px - LINE / 2, channel.y[port], px + LINE / 2, top)
        channel.via2(port, px)
        inner[port] = px
    channel.draw()
    left = -2.5 - len(OUTER_PINS) * PORT_PITCH
    right = max(inner.values()) + 1.0
    canvas.box(BOUND, left, bottom, right, top)
    return canvas, Pins(outer, lower, inner, bottom, top)


class Pins:
    """Pin columns of the core: x of each pillar, and the cell's bottom and top."""

    def __init__(self, outer, lower, inner, bottom, top):
        self.outer = outer
        self.lower = lower
        self.inner = inner
        self.bottom = bottom
        self.top = top


def label_core(canvas, pins):
    for port, px in pins.outer.items():
        pin_label(canvas, MET3, port, px, pins.top - LINE / 2)
    for port, px in pins.inner.items():
        if port not in pins.outer:
            pin_label(canvas, MET3, port, px, pins.top - LINE / 2)


def pin_label(canvas, layer, text, x, y):
    canvas.box(PIN[layer], x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    canvas.label(layer, text, x, y)


# ------------------------------------------------------------------------------
# Array
# ------------------------------------------------------------------------------
QUADRANT  = 125.0    # core centres at (+-125, +-125)
STAGGER   = 9.0      # resistors of one pin column, so their implants keep apart
RUN_DROP  = 4.0      # core edge to the first run beside
RUN_PITCH = 3.0      # runs beside, so the resistors in them keep apart
RUN_LEAD  = 3.0      # pin column to the resistor in its run
B_LEVELS  = {"vdd": -12.0, "vss": -8.0, "b0": -4.0, "b1": 0.0, "b2": 4.0, "sel": 8.0}
TAP_WIRE  = 50.0
IB1_WIRE  = 20.0


def wire(canvas, layer, points, width=LINE):
    """Manhattan path through the points, square ends."""
    half = width / 2
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        if x1 != x2 and y1 != y2:
            raise ValueError(f"diagonal segment {x1, y1} to {x2, y2}")
        canvas.box(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def across(canvas, resistor, pads, x, edge, far_edge, sign, index):
    """Ring pin, its resistor standing in the column, and the straight run to the far core.

    sign is +1 when the run leaves the near edge upwards.
    """
    centre = edge + sign * (2.0 + 3.855 + STAGGER * index)
    canvas.cell.insert(db.DCellInstArray(resistor.cell.cell_index(),
                                         db.DTrans(1, False, db.DVector(snap(x), snap(centre)))))
    heads = sorted(centre + pad for pad in pads)
    near_head, far_head = (heads[0], heads[1]) if sign > 0 else (heads[1], heads[0])
    wire(canvas, MET3, [(x, edge), (x, near_head)])
    wire(canvas, MET3, [(x, far_head), (x, far_edge)])


def beside(canvas, resistor, pads, near, far, edge, sign, depth):
    """Ring pin, a short drop, and a run to the core beside with its resistor lying in it.

    sign is +1 when the drop leaves the edge upwards. depth orders the nested
    runs, 0 for the pins nearest the tile's middle.
    """
    run = edge + sign * (RUN_DROP + RUN_PITCH * depth)
    step = 1.0 if far > near else -1.0
    centre = near + step * (RUN_LEAD + 3.855)
    canvas.cell.insert(db.DCellInstArray(resistor.cell.cell_index(),
                                         db.DTrans(0, False, db.DVector(snap(centre), snap(run)))))
    heads = sorted(centre + pad for pad in pads)
    near_head, far_head = (heads[0], heads[1]) if step > 0 else (heads[1], heads[0])
    wire(canvas, MET3, [(near, edge), (near, run), (near_head, run)])
    wire(canvas, MET3, [(far_head, run), (far, run), (far, edge)])


def draw_array(layout, core, pins):
    canvas = Canvas(layout, "seltrim_array")
    resistor, pads = draw_resistor(layout)
    left = min(pins.outer.values()) - 0.5
    right = max(pins.inner.values()) + 0.5
    x0 = -QUADRANT - (left + right) / 2
    y0 = -QUADRANT - (pins.bottom + pins.top) / 2

    # cores: 1 as drawn, 2 mirrored in x, 3 turned, 4 mirrored in y
    for rotation, mirror, dx, dy in ((0, False, x0, y0), (2, True, -x0, y0),
                                     (2, False, -x0, -y0), (0, True, x0, -y0)):
        canvas.cell.insert(db.DCellInstArray(core.cell.cell_index(),
                                             db.DTrans(rotation, mirror, db.DVector(snap(dx), snap(dy)))))

    def left_x(px):
        return snap(x0 + px)

    def right_x(px):
        return snap(-x0 - px)

    # edges of the lower cores, which the upper ones mirror
    bottom_edge = snap(y0 + pins.bottom)
    middle_edge = snap(y0 + pins.top)

    # coupling resistors and wires, each resistor at the first core of its pair
    for index, node in enumerate(OUTER_PINS):
        px = pins.outer[node]
        across(canvas, resistor, pads, right_x(px), middle_edge, -middle_edge, 1, index)
        across(canvas, resistor, pads, left_x(px), -middle_edge, middle_edge, -1, index)
    nearest = sorted(LOWER_PINS, key=lambda node: -pins.lower[node])
    for depth, node in enumerate(nearest):
        px = pins.lower[node]
        beside(canvas, resistor, pads, left_x(px), right_x(px), bottom_edge, -1, depth)
        beside(canvas, resistor, pads, right_x(px), left_x(px), -bottom_edge, 1, depth)

    # band bus, hold and supplies: metal3 columns joined by metal2 runs
    for net, level in B_LEVELS.items():
        xl = left_x(pins.inner[net])
        xr = right_x(pins.inner[net])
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
    xl = left_x(pins.inner["ref"])
    wire(canvas, MET3, [(xl, middle_edge), (xl, middle_edge + 3.0)])
    pin_label(canvas, MET3, "ref", xl, middle_edge + 3.0)
    for x_vss, x_ref, y in ((right_x(pins.inner["vss"]), right_x(pins.inner["ref"]), middle_edge - 0.2),
                            (right_x(pins.inner["vss"]), right_x(pins.inner["ref"]), -middle_edge + 0.2),
                            (left_x(pins.inner["vss"]), left_x(pins.inner["ref"]), -middle_edge + 0.2)):
        wire(canvas, MET3, [(x_vss, y), (x_ref, y)])

    # taps to the output buffers
    for x, edge, sign, name in ((left_x(pins.inner["o"]), middle_edge, 1, "o1"),
                                (right_x(pins.inner["o"]), middle_edge, 1, "o2"),
                                (right_x(pins.inner["o"]), -middle_edge, -1, "o3"),
                                (left_x(pins.inner["o"]), -middle_edge, -1, "o4")):
        wire(canvas, MET3, [(x, edge), (x, edge + sign * TAP_WIRE)])
        pin_label(canvas, MET3, name, x, edge + sign * TAP_WIRE)

    # bias wires from the V-to-I beside core 1
    xl = left_x(pins.inner["ib"])
    xr = right_x(pins.inner["ib"])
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
    core, pins = draw_core(layout)
    if args.core:
        label_core(core, pins)
    else:
        draw_array(layout, core, pins)
    args.out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(args.out))
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
