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
# Routing channels
# ------------------------------------------------------------------------------
TRACK_GAP = 1.2      # pins of two nets that share a track
SLOT      = 1.0      # metal3 columns through the channels


class Channel:
    """Metal2 tracks with the pins dropped onto them.

    rows maps each net to the y of its track. A channel made without rows only
    records the pins, so that a first pass can plan the tracks.
    """

    def __init__(self, canvas, rows=None):
        self.canvas = canvas
        self.rows = rows
        self.pins = {}

    def y(self, net):
        return self.rows[net]

    def via1(self, net, x):
        self.pins.setdefault(net, []).append(x)
        if self.rows is not None:
            self.canvas.square(VIA1, x, self.rows[net], 0.15)

    def via2(self, net, x):
        self.pins.setdefault(net, []).append(x)
        if self.rows is not None:
            self.canvas.square(VIA2, x, self.rows[net], 0.20)
            self.canvas.square(MET3, x, self.rows[net], 0.50)

    def stub(self, net, x, y_from):
        """Metal1 from a device terminal at y_from onto the net's track."""
        if self.rows is not None:
            y = self.rows[net]
            end = y + (VIA1_END if y > y_from else -VIA1_END)
            self.canvas.box(MET1, x - STRIP / 2, y_from, x + STRIP / 2, end)
        self.via1(net, x)

    def draw(self):
        for net, xs in self.pins.items():
            y = self.rows[net]
            self.canvas.box(MET2, min(xs) - 0.2, y - TRACK / 2, max(xs) + 0.2, y + TRACK / 2)


def plan_tracks(pins, first=()):
    """Track index of each net. Nets whose pins keep TRACK_GAP apart share a track.

    The nets in first are placed before the rest, so they get the tracks
    nearest the devices.
    """
    spans = {net: (min(xs), max(xs)) for net, xs in pins.items()}
    order = [net for net in first if net in spans]
    order += sorted((net for net in spans if net not in order), key=lambda net: (spans[net], net))
    tracks = []
    index = {}
    for net in order:
        low, high = spans[net]
        for number, taken in enumerate(tracks):
            if all(high + TRACK_GAP <= a or b + TRACK_GAP <= low for a, b in taken):
                taken.append((low, high))
                index[net] = number
                break
        else:
            tracks.append([(low, high)])
            index[net] = len(tracks) - 1
    return index


class Columns:
    """x of the metal3 columns that cross the channels, kept SLOT apart."""

    def __init__(self):
        self.taken = []

    def take(self, x):
        for other in self.taken:
            if abs(x - other) < SLOT - 1e-6:
                raise ValueError(f"metal3 column at {x:.3f} is {abs(x - other):.3f} um from one at {other:.3f}")
        self.taken.append(x)
        return x

    def near(self, x):
        """The free column nearest x, on the grid."""
        for step in range(400):
            for candidate in (x + step * 0.05, x - step * 0.05):
                candidate = snap(candidate)
                if all(abs(candidate - other) >= SLOT for other in self.taken):
                    return self.take(candidate)
        raise ValueError(f"no free metal3 column near {x:.3f}")


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
def mosfet(canvas, channel, x0, edge, up, kind, w, l, nf, pins, light=()):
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
        net = source if n % 2 == 0 else drain
        for cy in cuts:
            canvas.square(LICON, sx, cy, CONTACT)
        canvas.box(LI, sx - CONTACT / 2, cuts[0] - 0.165, sx + CONTACT / 2, cuts[-1] + 0.165)
        start = cuts[-1] if up else cuts[0]

        # A strip in light carries its current on local interconnect and meets
        # metal1 at the channel end only, so it couples less to its neighbour.
        straps = vias if net not in light else [vias[-1] if up else vias[0]]
        for cy in straps:
            canvas.square(MCON, sx, cy, CONTACT)
        back = (straps[0] - 0.145) if up else (straps[-1] + 0.145)
        canvas.box(MET1, sx - STRIP / 2, back, sx + STRIP / 2, start)
        channel.stub(net, sx, start)

    return pad_x + BAR / 2 + 0.6


STRAP_DROP  = 0.8    # capacitor edge to the metal4 strap below it
SPUR_OFFSET = 0.8    # spur beside the bottom plate's lead
SWITCH_LEAD = 0.6    # switch drain to its capacitor's lead


def mim(canvas, x0, y0, side):
    """cap_mim_m3_1, bottom plate on metal3 and top plate on metal4."""
    canvas.box(CAPM, x0, y0, x0 + side, y0 + side)
    canvas.box(MET3, x0 - 0.2, y0 - 0.2, x0 + side + 0.2, y0 + side + 0.2)
    # The top plate is contacted by one short metal4 spur from the strap
    # below. Metal4 over the plate would add about 0.09 fF/um2 to the bottom
    # plate in Magic's extraction, which the plate itself screens in silicon.
    middle = x0 + side / 2 + SPUR_OFFSET
    canvas.box(MET4, middle - LINE / 2, y0 - STRAP_DROP - LINE / 2, middle + LINE / 2, y0 + 1.1)
    for cy in (y0 + 0.5, y0 + 0.9):
        canvas.square(VIA3, middle, cy, 0.2)


# ------------------------------------------------------------------------------
# Ring core
# ------------------------------------------------------------------------------
RING        = ("m", "a", "o")
INNER_PINS  = ("vdd", "vss", "ref", "sel", "b0", "b1", "b2", "ib")
CORE_PORTS  = ("ref", "sel", "b0", "b1", "b2", "ib", "m", "a", "o", "vdd", "vss")

# name: drain, gate, source, w, l, fingers, kind
DEVICES = {
    "xnbias": ("ib",    "ib",    "vss", 4,    1,    1, "n"),
    "xnpb":   ("pbias", "ib",    "vss", 4,    1,    1, "n"),
    "xnsm":   ("snm",   "ib",    "vss", 30,   0.5,  4, "n"),
    "xnsa":   ("sna",   "ib",    "vss", 30,   0.5,  4, "n"),
    "xnso":   ("sno",   "ib",    "vss", 30,   0.5,  4, "n"),
    "xnsel":  ("selb",  "sel",   "vss", 2,    0.15, 1, "n"),
    "xnin0":  ("m",     "o",     "nm0", 7,    0.3,  1, "n"),
    "xnen0":  ("nm0",   "selb",  "snm", 11,   0.15, 1, "n"),
    "xnin1":  ("m",     "ref",   "nm1", 7,    0.3,  1, "n"),
    "xnen1":  ("nm1",   "sel",   "snm", 11,   0.15, 1, "n"),
    "xnia":   ("a",     "m",     "sna", 7,    0.3,  1, "n"),
    "xnio":   ("o",     "a",     "sno", 7,    0.3,  1, "n"),
    "xpbias": ("pbias", "pbias", "vdd", 8,    1,    1, "p"),
    "xpsm":   ("spm",   "pbias", "vdd", 60,   0.5,  4, "p"),
    "xpsa":   ("spa",   "pbias", "vdd", 60,   0.5,  4, "p"),
    "xpso":   ("spo",   "pbias", "vdd", 60,   0.5,  4, "p"),
    "xpsel":  ("selb",  "sel",   "vdd", 4,    0.15, 1, "p"),
    "xpen0":  ("pm0",   "sel",   "spm", 16,   0.15, 1, "p"),
    "xpin0":  ("m",     "o",     "pm0", 14,   0.35, 1, "plvt"),
    "xpen1":  ("pm1",   "selb",  "spm", 16,   0.15, 1, "p"),
    "xpin1":  ("m",     "ref",   "pm1", 14,   0.35, 1, "plvt"),
    "xpia":   ("a",     "m",     "spa", 14,   0.35, 1, "plvt"),
    "xpio":   ("o",     "a",     "spo", 14,   0.35, 1, "plvt"),
}
for node in RING:
    for bit, width in enumerate((2, 4, 8)):
        DEVICES[f"xbank{node}.xs{bit}"] = (f"s{bit}{node}", f"b{bit}", "vss", width, 0.15, 1, "n")

# Each row has a left group, the ring stages in the middle, and a right group.
# The stage devices sit side by side in both rows, so the ring nets stay short.
# The band switches have a row of their own, each under its capacitor.
P_ROW = (("xpbias", "xpsel", "xpsm", "xpen1", "xpen0"),
         ("xpin1", "xpin0", "xpia", "xpio"),
         ("xpsa", "xpso"))
N_ROW = (("xnbias", "xnpb", "xnsel", "xnsm", "xnen1", "xnen0"),
         ("xnin1", "xnin0", "xnia", "xnio"),
         ("xnsa", "xnso"))
SWITCHES = [f"s{bit}{node}" for node in RING for bit in range(3)]

CAP_SIDES = (3.75, 5.3, 7.5)   # bits 0, 1, 2
CAP_GAP   = 2.0
CAP_EDGE  = 1.6                # capacitor edge to a metal3 column beside it (capm.11)
RING_SLOT  = 2.4               # first stage device to the column of m
RING_PITCH = 3.0
JUMPED    = ("pbias", "selb")  # nets of both rows joined by a short column


class Pins:
    """Pin columns of the core: x of each pillar, and the cell's edges."""

    def __init__(self, ring, inner, left, right, bottom, top):
        self.ring = ring
        self.inner = inner
        self.left = left
        self.right = right
        self.bottom = bottom
        self.top = top


def place_row(canvas, channel, groups, edge, up, ring_start=None):
    """Devices of one row, left to right. Returns the end of each group.

    The stage devices' sources, inside the starved current path, get light
    straps. Their drains, the ring nodes, keep full metal1.
    """
    ends = []
    x = 0.0
    for number, group in enumerate(groups):
        if number == 1 and ring_start is not None:
            x = ring_start
        for name in group:
            drain, gate, source, w, l, nf, kind = DEVICES[name]
            light = (source,) if number == 1 else ()
            x = mosfet(canvas, channel, x, edge, up, kind, w, l, nf, (drain, gate, source), light)
        ends.append(x)
    return ends


def row_widths(groups):
    widths = []
    for group in groups:
        total = 0.0
        for name in group:
            _, _, _, w, l, nf, _ = DEVICES[name]
            total += nf * l + (nf + 1) * SD + PAD_GAP + BAR + 0.6
        widths.append(total)
    return widths


def place_core(layout, p_index=None, n_index=None, s_index=None):
    """The core's shapes. Without track indices the channels only record pins."""
    canvas = Canvas(layout, "seltrim_core")
    p_count = max(p_index.values()) + 1 if p_index else 1
    n_count = max(n_index.values()) + 1 if n_index else 1
    s_count = max(s_index.values()) + 1 if s_index else 1

    # heights, from the well tap at the bottom to the capacitors at the top
    p_finger = max(w / nf for _, _, _, w, l, nf, kind in DEVICES.values() if kind != "n")
    n_finger = max(DEVICES[name][3] / DEVICES[name][5] for group in N_ROW for name in group)
    s_finger = max(DEVICES[f"xbank{node}.xs{bit}"][3] for node in RING for bit in range(3))
    rail_p = 0.0
    pmos_edge = rail_p + 1.0 + p_finger
    p_base = pmos_edge + 1.6 + TRACK / 2
    n_base = p_base + (p_count - 1 + n_count) * TRACK_PITCH
    nmos_edge = n_base + TRACK / 2 + 1.2
    rail_n = nmos_edge + n_finger + 1.0
    switch_edge = rail_n + 1.0 + s_finger
    s_base = switch_edge + 1.2 + TRACK / 2
    row1 = s_base + (s_count - 1) * TRACK_PITCH + TRACK / 2 + CAP_EDGE
    row2 = row1 + max(CAP_SIDES) + CAP_GAP
    top = row2 + max(CAP_SIDES) + 1.0
    bottom = rail_p - 1.0

    p_rows = n_rows = s_rows = None
    if p_index is not None:
        p_rows = {net: p_base + number * TRACK_PITCH for net, number in p_index.items()}
        n_rows = {net: n_base - number * TRACK_PITCH for net, number in n_index.items()}
        s_rows = {net: s_base + number * TRACK_PITCH for net, number in s_index.items()}
    upper = Channel(canvas, n_rows)
    lower = Channel(canvas, p_rows)
    bank = Channel(canvas, s_rows)

    # transistors, p-channel below the channels and n-channel above
    ring_start = snap(max(row_widths(P_ROW)[0], row_widths(N_ROW)[0]))
    p_ends = place_row(canvas, lower, P_ROW, pmos_edge, True, ring_start)
    n_ends = place_row(canvas, upper, N_ROW, nmos_edge, False, ring_start)
    p_end = p_ends[-1]
    n_end = n_ends[-1]

    # taps, each rail led to its supply track
    tap_rail(canvas, -0.6, p_end + 1.0, rail_p, "n")
    lower.stub("vdd", p_end + 0.6, rail_p)
    canvas.box(NWELL, -1.0, rail_p - 0.6, p_end + 1.4, pmos_edge + 1.45)
    upper.stub("vss", -0.8, rail_n)

    # The tall p-channel fingers reach 17 um from the well tap, so a second
    # tap on local interconnect runs above the gate bars.
    canvas.box(TAP, -0.6, pmos_edge + 0.95, p_end + 1.0, pmos_edge + 1.25)
    canvas.box(NSDM, -0.725, pmos_edge + 0.825, p_end + 1.125, pmos_edge + 1.375)
    canvas.box(LI, -0.6, pmos_edge + 0.95, p_end + 1.0, pmos_edge + 1.25)
    for cx in contacts(-0.6, p_end + 1.0, CONTACT, CONTACT, 0.12):
        canvas.square(LICON, cx, pmos_edge + 1.1, CONTACT)

    # Columns over the stages: m, o and a, each rising from its track to the
    # top edge, RING_PITCH apart so that they couple little.
    columns = Columns()
    first = ring_start + RING_SLOT
    ring = {node: columns.take(snap(first + n * RING_PITCH)) for n, node in enumerate(("m", "o", "a"))}
    gap_left = ring["m"] - CAP_EDGE
    gap_right = ring["a"] + CAP_EDGE

    # Band banks: m left of the columns, o right of them, a above both. Each of
    # bank a's capacitors drops its lead through a wide gap in the row below.
    wide = 2 * CAP_EDGE
    caps = []
    x = gap_left
    for bit in range(3):
        x -= CAP_SIDES[bit]
        caps.append(("m", bit, x, row1, CAP_SIDES[bit]))
        x -= wide if bit == 0 else CAP_GAP
    x = gap_right
    for bit in range(3):
        caps.append(("o", bit, x, row1, CAP_SIDES[bit]))
        x += CAP_SIDES[bit] + wide
    drops = {2: gap_left - CAP_SIDES[0] - CAP_EDGE,
             1: gap_right + CAP_SIDES[0] + CAP_EDGE,
             0: gap_right + CAP_SIDES[0] + CAP_SIDES[1] + wide + CAP_EDGE}
    caps.append(("a", 2, gap_left - CAP_SIDES[2], row2, CAP_SIDES[2]))
    caps.append(("a", 1, snap(drops[1] + 0.45 - CAP_SIDES[1]), row2, CAP_SIDES[1]))
    caps.append(("a", 0, snap(drops[0] - CAP_SIDES[0] / 2), row2, CAP_SIDES[0]))
    for node, bit, x0, y0, side in caps:
        mim(canvas, x0, y0, side)

    # Each switch stands under its capacitor, its drain a short metal3 lead
    # below the bottom plate. Bank a's leads drop through the row below.
    ends = []
    for node, bit, x0, y0, side in caps:
        net = f"s{bit}{node}"
        lead = columns.take(snap(drops[bit] if node == "a" else x0 + side / 2))
        drain, gate, source, w, l, nf, kind = DEVICES[f"xbank{node}.xs{bit}"]
        start = snap(lead - SWITCH_LEAD - (SD / 2 + SD + l))
        ends.append((start, mosfet(canvas, bank, start, switch_edge, True, kind, w, l, nf, (drain, gate, source))))
        if s_rows is not None:
            canvas.box(MET3, lead - LINE / 2, s_rows[net], lead + LINE / 2, y0)
        bank.via2(net, lead)
    ends.sort()
    for (_, end), (start, _) in zip(ends, ends[1:]):
        if start < end:
            raise ValueError(f"band switches overlap at {start:.3f} um")

    # one substrate tap between the n-channel row and the switches
    tap_left = min(-1.2, ends[0][0] - 1.2)
    tap_rail(canvas, tap_left, max(n_end, ends[-1][1]), rail_n, "p")
    bank.stub("vss", tap_left + 0.4, rail_n)

    # top plates strapped on metal4 to their node's column
    def spur(cap):
        return cap[2] + cap[4] / 2 + SPUR_OFFSET

    straps = {"m": (row1, spur(caps[2]) - 0.2, ring["m"] + 0.2),
              "o": (row1, ring["o"] - 0.2, spur(caps[5]) + 0.2),
              "a": (row2, spur(caps[6]) - 0.2, spur(caps[8]) + 0.2)}
    for node, (y0, x1, x2) in straps.items():
        y = y0 - STRAP_DROP
        canvas.box(MET4, x1, y - LINE / 2, x2, y + LINE / 2)
        canvas.square(VIA3, ring[node], y, 0.2)

    # inner pins to the right of everything
    right_start = max(n_end, p_end + 1.4, ends[-1][1], max(x0 + side for _, _, x0, _, side in caps)) + 2.0
    inner = {port: columns.take(snap(right_start + n * PORT_PITCH)) for n, port in enumerate(INNER_PINS)}

    # ring nodes and the inner pins rise from the lowest channel they use
    risers = dict(ring)
    risers.update(inner)
    for net, x in risers.items():
        if net in ("b0", "b1", "b2"):
            low = bank
        else:
            low = lower if net in DEVICE_NETS["p"] or net == "vdd" else upper
        if n_rows is not None:
            canvas.box(MET3, x - LINE / 2, low.y(net), x + LINE / 2, top)
        low.via2(net, x)
        if low is lower and net in DEVICE_NETS["n"]:
            upper.via2(net, x)

    # short columns join the two rows' halves of the bias and select nets
    for net in JUMPED:
        x = columns.near(min(upper.pins[net]) + 0.5)
        if n_rows is not None:
            canvas.box(MET3, x - LINE / 2, p_rows[net], x + LINE / 2, n_rows[net])
        lower.via2(net, x)
        upper.via2(net, x)

    if n_rows is not None:
        lower.draw()
        upper.draw()
        bank.draw()
    left = min(-1.5, caps[2][2] - 1.0, tap_left - 0.5)
    right = max(inner.values()) + 1.0
    canvas.box(BOUND, left, bottom, right, top)
    return canvas, Pins(ring, inner, left, right, bottom, top), lower, upper, bank


DEVICE_NETS = {"p": set(), "n": set()}
for drain, gate, source, *_, kind in DEVICES.values():
    DEVICE_NETS["n" if kind == "n" else "p"].update((drain, gate, source))


def draw_core(layout):
    """Two passes: the first finds where each net has pins, the second draws."""
    scratch = db.Layout()
    scratch.dbu = layout.dbu
    _, _, lower, upper, bank = place_core(scratch)
    p_index = plan_tracks(lower.pins, RING)
    n_index = plan_tracks(upper.pins, RING)
    s_index = plan_tracks(bank.pins, SWITCHES)
    canvas, pins, _, _, _ = place_core(layout, p_index, n_index, s_index)
    return canvas, pins


def label_core(canvas, pins):
    for port, px in list(pins.ring.items()) + list(pins.inner.items()):
        pin_label(canvas, MET3, port, px, pins.top - LINE / 2)


def pin_label(canvas, layer, text, x, y):
    canvas.box(PIN[layer], x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    canvas.label(layer, text, x, y)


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


def wire(canvas, layer, points, width=LINE):
    """Manhattan path through the points, square ends."""
    half = width / 2
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        if x1 != x2 and y1 != y2:
            raise ValueError(f"diagonal segment {x1, y1} to {x2, y2}")
        canvas.box(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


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


def draw_array(layout, core, pins):
    canvas = Canvas(layout, "seltrim_array")
    resistor, pads = draw_resistor(layout)
    x0 = -QUADRANT - (pins.left + pins.right) / 2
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

    # top edge of the lower cores, which the upper ones mirror
    middle_edge = snap(y0 + pins.top)

    # Ring nodes leave the top edge. Each run across moves aside first, so the
    # three runs keep 10 um apart, and a metal4 run to the core beside leaves
    # from it at its own level.
    for node in ("m", "o", "a"):
        px = pins.ring[node]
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
    px = pins.ring["o"]
    for x, y, step, name in ((left_x(px), middle_edge + TAP_LEVEL, 1, "o1"),
                             (right_x(px), middle_edge + TAP_LEVEL, -1, "o2"),
                             (right_x(px), -middle_edge - TAP_LEVEL, -1, "o3"),
                             (left_x(px), -middle_edge - TAP_LEVEL, 1, "o4")):
        wire(canvas, MET4, [(x, y), (x + step * TAP_WIRE, y)])
        canvas.square(VIA3, x, y, 0.2)
        pin_label(canvas, MET4, name, x + step * TAP_WIRE, y)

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
