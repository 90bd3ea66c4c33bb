# ----------------------------------------------------------------------
# ttd_stage8.py   layout of the 8-section delay stage
# ----------------------------------------------------------------------
import argparse
import os

import klayout.db as db

# ---------------------------------------------------------------- layers
NWELL   = (64, 20)
DIFF    = (65, 20)
TAP     = (65, 44)
POLY    = (66, 20)
POLYRES = (66, 13)
LICON   = (66, 44)
LI      = (67, 20)
MCON    = (67, 44)
MET1    = (68, 20)
VIA1    = (68, 44)
MET2    = (69, 20)
VIA2    = (69, 44)
MET3    = (70, 20)
VIA3    = (70, 44)
MET4    = (71, 20)
RPM     = (86, 20)
CAPM    = (89, 44)
NSDM    = (93, 44)
PSDM    = (94, 20)
NPC     = (95, 20)
LABEL   = {1: (68, 5), 2: (69, 5), 3: (70, 5), 4: (71, 5)}
METAL   = {1: MET1, 2: MET2, 3: MET3, 4: MET4}

# ---------------------------------------------------------------- floorplan
PITCH      = 0.60     # channel track pitch
TRACK      = 0.37     # channel track width
SD_GAP     = 0.50     # diffusion to the next strip's gate column
GATE_LOW   = 0.40     # gate column to diffusion, lower row
GATE_HIGH  = 0.70     # upper row, so its met3 stubs keep 0.3 um apart
STUB_HIGH  = 0.70     # least stub pitch in the upper row
CAP_BUS    = 2.2      # capm edge to the first Cf bus

# ---------------------------------------------------------------- sizes
# One strip is one diffusion with a gate bar: (name, type, finger w, l,
# column nets, gate net). A device drawn in several strips or fingers is
# listed finger by finger in the schematic. Series nodes inside a strip
# (LOCAL) get no contact and no track.
def between(drains, source):
    """Drain columns with a shared source column between each two."""
    return [net for drain in drains for net in (drain, source)][:-1]


# loads: common centroid, the halves mirrored, the diode's two fingers at the ends
LOAD_HALF    = ["pa", "pb", "pb", "pa", "pa", "pb"]
LOAD_COLUMNS = between(["pd"] + LOAD_HALF + LOAD_HALF[::-1] + ["pd"], "vdd")
TRIM_DRAINS  = ["d1a", "d1b", "d2a", "d2b"]
TRIM_COLUMNS = ["vdd"] + between(TRIM_DRAINS + TRIM_DRAINS[::-1], "vdd") + ["vdd"]
SERIES_1     = ["s1a"] + [f"q1a{index}" for index in range(1, 8)] + ["vss"] + \
               [f"q1b{index}" for index in range(7, 0, -1)] + ["s1b"]
SERIES_S     = ["cms1", "ts1_1", "vss", "ts2_1", "cms2"]
LOCAL        = set(SERIES_1[1:8] + SERIES_1[9:16] + SERIES_S[1:2] + SERIES_S[3:4])

AP_LOWER_IN = [
    ("xm1",  "n", 2.32, 1.2,  ["s1a", "d1a", "s1a"], "inp"),
    ("xm1",  "n", 2.32, 1.2,  ["s1b", "d1b", "s1b"], "inn"),
    ("xm1",  "n", 2.32, 1.2,  ["s1b", "d1b", "s1b"], "inn"),
    ("xm1",  "n", 2.32, 1.2,  ["s1a", "d1a", "s1a"], "inp"),
    ("xf1",  "n", 2.0,  0.15, ["fa", "vdd"], "inn"),
    ("xf1",  "n", 2.0,  0.15, ["vdd", "fb"], "inp"),
    ("xf1",  "n", 2.0,  0.15, ["fb", "vdd"], "inp"),
    ("xf1",  "n", 2.0,  0.15, ["vdd", "fa"], "inn"),
]
AP_LOWER_OUT = [
    ("xt",   "n", 2.0,  1.0,  ["vss", "s1a", "vss", "s1b", "vss", "s1b", "vss", "s1a", "vss",
                               "fa", "vss", "fb", "vss", "fb", "vss", "fa", "vss",
                               "s2a", "vss", "s2b", "vss", "s2b", "vss", "s2a", "vss", "nl"], "vtune"),
    ("xe1",  "n", 2.0,  1.0,  SERIES_1, "vtune"),
    ("xts",  "n", 2.0,  1.0,  SERIES_S, "vtune"),
    ("xnp",  "n", 1.0,  1.0,  ["vcasp", "vss"], "vtune"),
    ("xml",  "n", 2.25, 1.2,  ["nl", "vpl"], "vcm"),
    ("xn2",  "n", 1.0,  5.0,  ["vss", "n1"], "n1"),
    ("xn1",  "n", 1.0,  0.5,  ["n1", "vcasn"], "vcasn"),
    ("xs24", "n", 2.0,  3.0,  ["cms1", "vpb", "cms2"], "vcm"),
    ("xs1",  "n", 2.0,  3.0,  ["vdd", "cms1"], "outp"),
    ("xs3",  "n", 2.0,  3.0,  ["cms2", "vdd"], "outn"),
    ("xm2",  "n", 2.25, 1.2,  ["s2a", "d2a", "s2a"], "outp"),
    ("xm2",  "n", 2.25, 1.2,  ["s2b", "d2b", "s2b"], "outn"),
    ("xm2",  "n", 2.25, 1.2,  ["s2b", "d2b", "s2b"], "outn"),
    ("xm2",  "n", 2.25, 1.2,  ["s2a", "d2a", "s2a"], "outp"),
    ("xc",   "n", 4.0,  0.5,  ["d1a", "outn", "d2b"], "vcasn"),
    ("xc",   "n", 4.0,  0.5,  ["d2a", "outp", "d1b"], "vcasn"),
]
AP_UPPER_P = [
    ("xpn",  "p", 4.0,  2.0,  ["vcasn", "vdd"], "vpl"),
    ("xpp",  "p", 3.8,  4.0,  ["vdd", "vcasp"], "vcasp"),
    ("xpd",  "p", 4.6,  0.5,  ["vdd", "vpb", "vdd"], "vpb"),
    ("xk",   "p", 6.0,  0.5,  TRIM_COLUMNS, "vpb"),
    ("xqd",  "p", 5.6,  0.5,  ["pd", "vpl", "pd"], "vcasp"),
    ("xl",   "p", 9.0,  3.0,  LOAD_COLUMNS, "vpl"),
    ("xq",   "p", 8.4,  0.5,  ["pa", "outp", "pa", "outp", "pa", "outp"], "vcasp"),
    ("xq",   "p", 8.4,  0.5,  ["pb", "outn", "pb", "outn", "pb", "outn"], "vcasp"),
    ("xq",   "p", 8.4,  0.5,  ["outn", "pb", "outn", "pb", "outn", "pb"], "vcasp"),
    ("xq",   "p", 8.4,  0.5,  ["outp", "pa", "outp", "pa", "outp", "pa"], "vcasp"),
]
AP_LOWER  = AP_LOWER_IN + AP_LOWER_OUT
AP_RES    = [("s1a", "s1b", 9.5), ("s2a", "s2b", 10.0)]         # res_high_po w 0.69, left and right net, l
AP_CAPS   = [("outp", "fa",  10.2, 18.55), ("outn", "fb",  10.2, 18.55), ("outn", "fb", 10.2, 18.55),
             ("outp", "fa",  10.2, 18.55), ("outp", "vpb", 5.0,  5.0),  ("outn", "vpb", 5.0, 5.0)]
CAP_BUSES = ["outp", "fa", "vpb", "fb", "outn"]                  # from the bottom
SLOTS     = ["vdd", "vpb", "", "outn", "fb", "fa", "outp"]       # risers right of the upper row
RES_W     = 0.69
CAP_GAP   = 1.85                                                 # capm to the next unit's capm

SPDT_LOWER = [
    ("xna",  "n", 2.0,  0.15, ["com", "a"], "selb"),
    ("xnb",  "n", 2.0,  0.15, ["b", "com"], "sel"),
    ("xncb", "n", 1.0,  0.15, ["vcm", "b"], "selb"),
]
SPDT_UPPER = [
    ("xpa",  "p", 5.0,  0.15, ["a", "com", "a"], "sel"),
    ("xpb",  "p", 5.0,  0.15, ["b", "com", "b"], "selb"),
    ("xpcb", "p", 2.0,  0.15, ["b", "vcm"], "sel"),
]
INV_LOWER = [("xni", "n", 2.0, 0.15, ["vss", "selb"], "sel")]
INV_UPPER = [("xpi", "p", 4.0, 0.15, ["vdd", "selb"], "sel")]


def um(value):
    return int(round(value * 1000))


class Sheet:
    """One cell being drawn, in um."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.layout.layer(*layer)).insert(
            db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, metal, x, y, text):
        self.cell.shapes(self.layout.layer(*LABEL[metal])).insert(db.Text(text, um(x), um(y)))

    def fill(self, layer, region):
        self.cell.shapes(self.layout.layer(*layer)).insert(region)

    # ------------------------------------------------------------ vias
    def via1(self, x, y):
        self.square(VIA1, x, y, 0.15)
        self.square(MET1, x, y, 0.32)
        self.square(MET2, x, y, 0.32)

    def via2(self, x, y):
        self.square(VIA2, x, y, 0.20)
        self.square(MET2, x, y, 0.37)
        self.square(MET3, x, y, 0.37)

    def via3(self, x, y):
        self.square(VIA3, x, y, 0.20)
        self.square(MET3, x, y, 0.38)
        self.square(MET4, x, y, 0.38)

    def stack(self, x, y, low, high):
        for level in range(low, high):
            (self.via1, self.via2, self.via3)[level - 1](x, y)

    def wire(self, metal, x1, y1, x2, y2, width):
        if x1 == x2:
            self.box(METAL[metal], x1 - width / 2, min(y1, y2), x1 + width / 2, max(y1, y2))
        else:
            self.box(METAL[metal], min(x1, x2), y1 - width / 2, max(x1, x2), y1 + width / 2)

    # ------------------------------------------------------------ contacts
    def contact_column(self, x, y1, y2, metal_to):
        """licon, li, mcon and met1 up a diffusion or tap column between y1 and y2."""
        count = int((y2 - y1 - 0.17) / 0.34 + 1e-6) + 1
        start = (y1 + y2) / 2 - (count - 1) * 0.34 / 2
        for index in range(count):
            self.square(LICON, x, start + index * 0.34, 0.17)
        li_low, li_high = start - 0.085 - 0.08, start + (count - 1) * 0.34 + 0.085 + 0.08
        self.box(LI, x - 0.085, li_low, x + 0.085, li_high)
        count = int((li_high - li_low - 0.17) / 0.36 + 1e-6) + 1
        start = (li_low + li_high) / 2 - (count - 1) * 0.36 / 2
        for index in range(count):
            self.square(MCON, x, start + index * 0.36, 0.17)
        low, high = start - 0.085 - 0.06, start + (count - 1) * 0.36 + 0.085 + 0.06
        self.box(MET1, x - 0.115, min(low, metal_to), x + 0.115, max(high, metal_to))

    def tap_strip(self, x1, x2, y, kind):
        """A tap 0.41 um high from y, with its met1 rail; kind n sits in nwell."""
        self.box(TAP, x1, y, x2, y + 0.41)
        self.box(NSDM if kind == "n" else PSDM, x1 - 0.125, y - 0.125, x2 + 0.125, y + 0.535)
        count = int((x2 - x1 - 0.24 - 0.17) / 0.34 + 1e-6) + 1
        start = (x1 + x2) / 2 - (count - 1) * 0.34 / 2
        for index in range(count):
            self.square(LICON, start + index * 0.34, y + 0.205, 0.17)
        self.box(LI, x1, y + 0.035, x2, y + 0.375)
        count = int((x2 - x1 - 0.3 - 0.17) / 0.36 + 1e-6) + 1
        start = (x1 + x2) / 2 - (count - 1) * 0.36 / 2
        for index in range(count):
            self.square(MCON, start + index * 0.36, y + 0.205, 0.17)
        self.box(MET1, x1, y - 0.1, x2, y + 0.51)

    # ------------------------------------------------------------ devices
    def strip(self, x, y, side, finger_w, length, columns, gate, gate_gap, sd, edge):
        """A MOS diffusion strip whose left gate column starts at x.

        side +1 puts the gate bar below the diffusion (bottom at y) and runs
        the met1 columns up to edge; side -1 mirrors it (top at y).
        Returns the right end and the terminals as (net, x).
        """
        fingers = len(columns) - 1
        pitch = length + sd
        left = x + gate_gap
        width = 0.29 + fingers * pitch
        bar_low = y if side > 0 else y - 0.33
        gate_y = bar_low + 0.165
        diff_low = bar_low + 0.33 + 0.15 if side > 0 else bar_low - 0.15 - finger_w
        diff_high = diff_low + finger_w
        self.box(DIFF, left, diff_low, left + width, diff_high)
        terminals = []
        for index, net in enumerate(columns):
            column_x = left + 0.145 + index * pitch
            if net not in LOCAL:
                self.contact_column(column_x, diff_low + 0.06, diff_high - 0.06, edge)
                terminals.append((net, column_x))
        far = diff_high + 0.13 if side > 0 else diff_low - 0.13
        for index in range(fingers):
            gate_x = left + 0.29 + index * pitch
            self.box(POLY, gate_x, bar_low if side > 0 else bar_low + 0.33, gate_x + length, far)
        gate_x = x + 0.115
        self.box(POLY, gate_x - 0.165, bar_low, left + 0.29 + (fingers - 1) * pitch + length, bar_low + 0.33)
        self.square(LICON, gate_x, gate_y, 0.17)
        self.box(NPC, gate_x - 0.185, gate_y - 0.185, gate_x + 0.185, gate_y + 0.185)
        self.box(LI, gate_x - 0.115, gate_y - 0.165, gate_x + 0.115, gate_y + 0.165)
        self.square(MCON, gate_x, gate_y, 0.17)
        self.box(MET1, gate_x - 0.115, gate_y - 0.145 * side, gate_x + 0.115, edge)
        terminals.append((gate, gate_x))
        return left + width, terminals, (left, diff_low, left + width, diff_high)

    def resistor(self, x, y, length):
        """A horizontal res_high_po from x, centred on y; returns its two terminal x."""
        head = 2.08
        total = head * 2 + length
        low, high = y - RES_W / 2, y + RES_W / 2
        self.box(POLY, x, low, x + total, high)
        self.box(POLYRES, x + head, low, x + head + length, high)
        self.box(NPC, x - 0.1, low - 0.1, x + total + 0.1, high + 0.1)
        ends = []
        for start in (x + 0.08, x + total - 0.08 - 2.0):
            self.box(LICON, start, y - 0.095, start + 2.0, y + 0.095)
            self.box(LI, start - 0.08, low, start + 2.08, high)
            count = 5
            first = start + 1.0 - (count - 1) * 0.36 / 2
            for index in range(count):
                self.square(MCON, first + index * 0.36, y, 0.17)
            self.box(MET1, start, y - 0.145, start + 2.0, y + 0.145)
            ends.append(start + 1.0)
        return ends

    def resistor_marks(self, x1, y1, x2, y2):
        """rpm and psdm over a group of resistors' poly box."""
        self.box(RPM, x1 - 0.3, y1 - 0.3, x2 + 0.3, y2 + 0.3)
        self.box(PSDM, x1 - 0.3, y1 - 0.3, x2 + 0.3, y2 + 0.3)

    def capacitor(self, x, y, width, length):
        """A cap_mim_m3_1 unit with its capm corner at x, y: met3 bottom plate, via3 field, met4 top plate."""
        self.box(CAPM, x, y, x + width, y + length)
        self.box(MET3, x - 0.3, y - 0.3, x + width + 0.3, y + length + 0.3)
        self.box(MET4, x + 0.2, y + 0.2, x + width - 0.2, y + length - 0.2)
        columns = int((width - 0.9 - 0.2) / 0.8) + 1
        rows = int((length - 0.9 - 0.2) / 0.8) + 1
        first_x = x + width / 2 - (columns - 1) * 0.4
        first_y = y + length / 2 - (rows - 1) * 0.4
        for column in range(columns):
            for row in range(rows):
                self.square(VIA3, first_x + column * 0.8, first_y + row * 0.8, 0.2)

    # ------------------------------------------------------------ implants and wells
    def implants(self, pdiff_boxes, ndiff_boxes):
        for boxes, layer in ((ndiff_boxes, NSDM), (pdiff_boxes, PSDM)):
            region = db.Region([db.Box(um(a), um(b), um(c), um(d)) for a, b, c, d in boxes])
            self.fill(layer, region.sized(um(0.125)).sized(um(0.4)).sized(um(-0.4)))

    def nwell(self, boxes):
        region = db.Region([db.Box(um(a), um(b), um(c), um(d)) for a, b, c, d in boxes])
        self.fill(NWELL, region.sized(um(0.2)).sized(um(0.7)).sized(um(-0.7)))


# ---------------------------------------------------------------- rows and channel
LOWER_BAR  = 0.71                               # lower gate bars, above the vss tap at 0
LOWER_W    = max(strip[2] for strip in AP_LOWER + SPDT_LOWER + INV_LOWER)
UPPER_W    = max(strip[2] for strip in AP_UPPER_P + SPDT_UPPER + INV_UPPER)
LOWER_EDGE = LOWER_BAR + 0.48 + LOWER_W + 0.3   # met1 columns end here, stubs go on up
BOUNDARY   = 2.4                                # jogs and the vss tie at a block's left end


class Channel:
    """Horizontal met2 tracks, one for each net of a block, each as long as its taps."""

    def __init__(self, y0, names):
        self.rows = {name: y0 + index * PITCH for index, name in enumerate(names)}
        self.top = y0 + (len(names) - 1) * PITCH
        self.spans = {}
        self.vias = {}

    def via(self, block, net, x):
        self.vias.setdefault((block if net not in GLOBAL else None, net), []).append(x)

    def tap(self, block, net, x):
        key = (block if net not in GLOBAL or block == "previous" else None, net)
        low, high = self.spans.get(key, (x, x))
        self.spans[key] = (min(low, x), max(high, x))
        return self.rows[net]

    def draw(self, sheet):
        for (block, net), (low, high) in self.spans.items():
            sheet.wire(2, low - 0.2, self.rows[net], high + 0.2, self.rows[net], TRACK)

        # via1 pads of one net closer than met1 spacing are bridged
        for (block, net), places in self.vias.items():
            places = sorted(places)
            for left, right in zip(places, places[1:]):
                if right - left < 0.5:
                    sheet.wire(1, left, self.rows[net], right, self.rows[net], 0.32)


class Block:
    """One section or switch pair: a lower nmos row, the channel and an upper row."""

    def __init__(self, layout, name, rows):
        self.sheet = Sheet(layout, name)
        self.channel = Channel(LOWER_EDGE + 0.6, rows)
        self.name = name
        self.upper_edge = self.channel.top + 0.7
        self.upper_bar = self.upper_edge + 0.45 + UPPER_W + 0.48
        self.top_tap = self.upper_bar + 0.3
        self.ndiff, self.pdiff, self.nwell = [], [], []
        self.alias = {}
        self.end = 0.0

    def down(self, net, x):
        """A lower-row met1 stub from the row edge up to the net's track."""
        y = self.channel.tap(self.name, net, x)
        self.sheet.wire(1, x, LOWER_EDGE - 0.2, x, y, 0.23)
        self.sheet.via1(x, y)
        self.channel.via(self.name, net, x)

    def up(self, net, x):
        """An upper-row stub: met1 column to met3 at the row edge, then down to the track."""
        y = self.channel.tap(self.name, self.alias.get(net, net), x)
        self.sheet.stack(x, self.upper_edge, 1, 3)
        self.sheet.wire(3, x, self.upper_edge, x, y, 0.34)
        self.sheet.via2(x, y)

    def row(self, x, strips, upper, dummy):
        """Strips from x with a dummy strip at each end."""
        first, last = strips[0], strips[-1]
        strips = [("dummy", first[1], first[2], first[3], [dummy, dummy], dummy)] + strips + \
                 [("dummy", last[1], last[2], last[3], [dummy, dummy], dummy)]
        for name, kind, finger_w, length, columns, gate in strips:
            if upper:
                sd = max(0.29, STUB_HIGH - length)
                x, terminals, box = self.sheet.strip(x, self.upper_bar, -1, finger_w, length, columns, gate,
                                                     GATE_HIGH, sd, self.upper_edge)
            else:
                x, terminals, box = self.sheet.strip(x, LOWER_BAR, 1, finger_w, length, columns, gate,
                                                     GATE_LOW, 0.29, LOWER_EDGE)
            for net, column_x in terminals:
                (self.up if upper else self.down)(net, column_x)
            (self.pdiff if kind == "p" else self.ndiff).append(box)
            x += SD_GAP
        self.end = max(self.end, x)
        return x

    def resistors(self, x, pairs):
        """Two res_high_po one above the other, offset so that every stub clears the other body."""
        y = LOWER_BAR + 0.48 + 0.5
        right = x
        for index, (left_net, right_net, length) in enumerate(pairs):
            start = x + 1.2 * index
            self.sheet.resistor(start, y + 2.0 * index, length)
            for net, stub_x in ((left_net, start + 0.4 + 0.9 * index),
                                (right_net, start + length + 2.5 + 1.2 * index)):
                self.sheet.wire(1, stub_x, y + 2.0 * index, stub_x, LOWER_EDGE, 0.23)
                self.down(net, stub_x)
            right = max(right, start + 2 * 2.08 + length)
        self.sheet.resistor_marks(x, y - RES_W / 2, right, y + 2.0 * (len(pairs) - 1) + RES_W / 2)
        self.end = max(self.end, right + 0.3 + 1.0)
        return right + 1.3

    def upper_tap(self, x1, x2, kind, net, tie_x):
        """The upper tap strip and its rail, tied down to the net's track at tie_x."""
        self.sheet.tap_strip(x1, x2, self.top_tap, kind)
        if kind == "n":
            self.nwell.append((x1, self.top_tap - 0.05, x2, self.top_tap + 0.46))
        rail_y = self.top_tap + 0.205
        self.sheet.wire(1, min(x1, tie_x - 0.3), rail_y, max(x2, tie_x + 0.3), rail_y, 0.61)
        self.sheet.stack(tie_x, rail_y, 1, 3)
        y = self.channel.tap(self.name, net, tie_x)
        self.sheet.wire(3, tie_x, rail_y, tie_x, y, 0.34)
        self.sheet.via2(tie_x, y)

    def finish(self, jogs=True):
        """Lower tap and rail, the vss tie, implants, well and the channel.

        Global tracks and the outgoing outp and outn rows run to both edges, so
        that blocks placed side by side join by abutment. The jogs at the left
        end carry the previous block's outputs over to this block's inputs.
        """
        x1 = self.end
        self.sheet.tap_strip(0.0, x1, 0.0, "p")
        self.sheet.wire(1, 0.0, 0.205, x1, 0.205, 0.61)
        tie_x = BOUNDARY - 0.6
        y = self.channel.tap(self.name, "vss", tie_x)
        self.sheet.wire(1, tie_x, 0.205, tie_x, y, 0.23)
        self.sheet.via1(tie_x, y)
        self.sheet.implants(self.pdiff, self.ndiff)
        self.sheet.nwell(self.pdiff + self.nwell)

        for net in self.channel.rows:
            if net and net in GLOBAL:
                self.channel.tap(self.name, net, 0.2)
                self.channel.tap(self.name, net, x1 - 0.2)
        for net in ("outp", "outn"):
            self.channel.tap(self.name, net, x1 - 0.2)
        if not jogs:
            for net in ("inp", "inn"):
                self.channel.tap(self.name, net, 0.2)
        else:
            for (source, target), jog_x in ((("outp", "inp"), 0.5), (("outn", "inn"), 1.1)):
                self.channel.tap("previous", source, 0.2)
                low = self.channel.tap("previous", source, jog_x)
                high = self.channel.tap(self.name, target, jog_x)
                self.sheet.via1(jog_x, low)
                self.sheet.via1(jog_x, high)
                self.sheet.wire(1, jog_x, low, jog_x, high, 0.23)
        self.channel.draw(self.sheet)
        self.sheet.width = x1


def cap_array(block, x, y, slot_x):
    """The MIM units in a row over one met2 bus per net, each bus reaching down at slot_x."""
    sheet = block.sheet
    bus_y = {net: y - CAP_BUS - (len(CAP_BUSES) - 1 - index) * PITCH for index, net in enumerate(CAP_BUSES)}
    spans = {net: [slot_x[net], slot_x[net]] for net in bus_y}
    left = x
    for top, bottom, width, length in AP_CAPS:
        sheet.capacitor(left, y, width, length)
        bottom_x, top_x = left + 2.0, left + width - 2.0
        sheet.wire(3, bottom_x, y - 0.3, bottom_x, bus_y[bottom], 0.5)
        sheet.via2(bottom_x, bus_y[bottom])
        sheet.wire(4, top_x, y + 0.2, top_x, bus_y[top], 0.5)
        sheet.stack(top_x, bus_y[top], 2, 4)
        sheet.square(MET3, top_x, bus_y[top], 0.52)
        for net, stub_x in ((bottom, bottom_x), (top, top_x)):
            spans[net] = [min(spans[net][0], stub_x), max(spans[net][1], stub_x)]
        left += width + CAP_GAP
    for net, (low, high) in spans.items():
        sheet.wire(2, low - 0.2, bus_y[net], high + 0.2, bus_y[net], TRACK)
        track_y = block.channel.tap(block.name, net, slot_x[net])
        sheet.via2(slot_x[net], bus_y[net])
        sheet.wire(3, slot_x[net], bus_y[net], slot_x[net], track_y, 0.34)
        sheet.via2(slot_x[net], track_y)
        if net in ALIAS:
            sheet.via2(slot_x[net], block.channel.tap(block.name, ALIAS[net], slot_x[net]))
    return left - CAP_GAP


def cap_span():
    return sum(width for _, _, width, _ in AP_CAPS) + CAP_GAP * (len(AP_CAPS) - 1)


def build_ap(layout, name, rows):
    """One unit section in its own cell.

    The inputs sit at the left end, where the previous section's outputs
    come in; every device on outp and outn sits at the right end, so that
    the output tracks stay short.
    """
    block = Block(layout, name, rows)
    block.alias = ALIAS
    x = block.row(BOUNDARY, AP_LOWER_IN, False, "vss")
    x = block.resistors(x + 0.5, AP_RES)
    lower_end = block.row(x, AP_LOWER_OUT, False, "vss")

    x = block.row(BOUNDARY, AP_UPPER_P, True, "vdd")
    slot = {net: x + 0.6 + 0.8 * index for index, net in enumerate(SLOTS) if net}
    block.upper_tap(BOUNDARY - 0.2, x - 0.3, "n", "vdd", slot["vdd"])

    cap_y = block.top_tap + 0.51 + 0.7 + (len(CAP_BUSES) - 1) * PITCH + CAP_BUS
    cap_x = slot["vdd"] - 1.0 - cap_span()
    cap_array(block, cap_x, cap_y, slot)
    block.end = max(block.end, lower_end, max(slot.values()) + 1.0)
    block.finish()
    return block.sheet


def spdt(strips, nets):
    """The switch's strips with its pins renamed to the stage's nets."""
    return [(name, kind, finger_w, length, [nets.get(net, net) for net in columns], nets.get(gate, gate))
            for name, kind, finger_w, length, columns, gate in strips]


def build_switches(layout, name, rows, entry):
    """The input or the output pair of switches, with the select inverter at the input."""
    block = Block(layout, name, rows)
    if entry:
        positive = {"com": "inp", "a": "rp", "b": "outp"}
        negative = {"com": "inn", "a": "rn", "b": "outn"}
    else:
        positive = {"com": "outp", "a": "inp", "b": "rp", "sel": "selb", "selb": "sel"}
        negative = {"com": "outn", "a": "inn", "b": "rn", "sel": "selb", "selb": "sel"}
    lower = spdt(SPDT_LOWER, positive) + spdt(SPDT_LOWER[::-1], negative)
    upper = spdt(SPDT_UPPER, positive) + spdt(SPDT_UPPER[::-1], negative)
    if entry:
        lower, upper = INV_LOWER + lower, INV_UPPER + upper
    x_lower = block.row(BOUNDARY, lower, False, "vss")
    x = block.row(BOUNDARY, upper, True, "vdd")
    block.upper_tap(BOUNDARY - 0.2, x - 0.3, "n", "vdd", x + 0.6)
    block.end = max(x_lower, x + 1.6)
    block.finish(jogs=not entry)
    return block.sheet


# Channel rows from the bottom. The section's inputs and outputs take the
# rows next to the lower row, where most of their gates are; the upper
# row's output drains meet on a track of their own at the top, and the Cf
# slot joins both. An output row's neighbours are input rows, whose tracks
# lie at the other end of the section. The reference wires run the whole
# stage, so each has an empty row on both sides and only quiet rails as
# neighbours. "" is an empty row.
SIGNAL   = ["outp", "inp", "", "inn", "outn", "", ""]
GLOBAL   = ["sel", "selb", "vdd", "", "rp", "", "vss", "", "rn", "", "vcm", "vtune"]
AP_NETS  = ["vcasn", "n1", "s1a", "d1a", "s1b", "d1b", "nl", "s2a", "d2a", "s2b", "d2b", "cms1",
            "vpl", "cms2", "pd", "vcasp", "pa", "pb", "vpb", "", "outn_up", "fb", "fa", "outp_up", ""]
ALIAS    = {"outp": "outp_up", "outn": "outn_up"}   # upper-row taps of the outputs
PORTS    = ["inp", "inn", "outp", "outn", "sel", "vcm", "vtune", "vdd", "vss"]


def label_ports(sheet, rows, nets, left, right):
    for net in nets:
        sheet.label(2, left if net in ("inp", "inn") else right, rows[net], net)


def draw_ap(layout):
    rows = SIGNAL + ["vdd", "vss", "vcm", "vtune"] + AP_NETS
    sheet = build_ap(layout, "ttd_ap", rows)
    channel = Channel(LOWER_EDGE + 0.6, rows)
    label_ports(sheet, channel.rows, ["vdd", "vss", "vcm", "vtune", "inp", "inn", "outp", "outn"], 1.1,
                sheet.width - 0.2)
    return sheet


def draw_stage(layout):
    rows = SIGNAL + GLOBAL + AP_NETS
    stage = Sheet(layout, "ttd_stage8")
    parts = [build_switches(layout, "ttd_stage8_in", rows, True)]
    section = build_ap(layout, "ttd_ap", rows)
    parts += [section] * 8
    parts.append(build_switches(layout, "ttd_stage8_out", rows, False))
    x = 0.0
    for part in parts:
        stage.cell.insert(db.CellInstArray(part.cell.cell_index(), db.Trans(um(x), 0)))
        x += part.width
    channel = Channel(LOWER_EDGE + 0.6, rows)
    label_ports(stage, channel.rows, PORTS, 0.2, x - 0.2)
    return stage


def picture(gds, path):
    """A PNG of the whole stage over one section drawn six times larger."""
    import klayout.lay as lay
    layout = db.Layout()
    layout.read(gds)
    stage = layout.cell("ttd_stage8")
    section = layout.cell("ttd_ap")
    sheet = layout.create_cell("picture")
    sheet.insert(db.CellInstArray(stage.cell_index(), db.Trans()))
    drop = stage.bbox().bottom - um(20.0) - section.bbox().top * 6
    sheet.insert(db.CellInstArray(section.cell_index(), db.ICplxTrans(6.0, 0, False, 0, drop)))
    scratch = os.path.join(os.path.dirname(gds), "picture.gds")
    layout.write(scratch, db.SaveLayoutOptions())

    view = lay.LayoutView()
    view.load_layout(scratch, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.select_cell(layout.cell("picture").cell_index(), 0)
    view.set_config("text-visible", "false")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(path, 1600, 720)
    os.remove(scratch)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", nargs="?", default="build/gds")
    parser.add_argument("--picture", help="write a PNG of the stage here")
    args = parser.parse_args()
    os.makedirs(args.folder, exist_ok=True)

    section = db.Layout()
    section.dbu = 0.001
    draw_ap(section)
    section.write(os.path.join(args.folder, "ttd_ap.gds"))

    stage = db.Layout()
    stage.dbu = 0.001
    draw_stage(stage)
    gds = os.path.join(args.folder, "ttd_stage8.gds")
    stage.write(gds)
    if args.picture:
        picture(gds, args.picture)


if __name__ == "__main__":
    main()
