"""DTC layout: the MIM unit array with its switches, the ramp mirror, steering, clear and hold logic and the threshold stage."""
import sys
from pathlib import Path

import gdstk

# sky130 layers (GDS layer, datatype)
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
LVTN = (125, 44)
PIN = {MET1: (68, 16), MET2: (69, 16), MET3: (70, 16), MET4: (71, 16)}
TEXT = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}

cell = gdstk.Cell("dtc")


def snap(value):
    return round(value / 0.005) * 0.005


def rect(layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def square(layer, x, y, size):
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def pin(layer, x0, y0, x1, y1, name):
    pin_layer = PIN[layer]
    rect(pin_layer, x0, y0, x1, y1)
    centre = (snap((x0 + x1) / 2), snap((y0 + y1) / 2))
    cell.add(gdstk.Label(name, centre, layer=pin_layer[0], texttype=pin_layer[1]))
    cell.add(gdstk.Label(name, centre, layer=TEXT[layer][0], texttype=TEXT[layer][1]))


# cuts with their pads (via1 pads are long along x, so stubs and tracks both enclose them)
def via1(x, y):
    square(VIA1, x, y, 0.15)
    rect(MET1, x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    rect(MET2, x - 0.16, y - 0.13, x + 0.16, y + 0.13)


def via2(x, y):
    square(VIA2, x, y, 0.2)
    rect(MET2, x - 0.185, y - 0.14, x + 0.185, y + 0.14)
    rect(MET3, x - 0.165, y - 0.165, x + 0.165, y + 0.165)


def via3(x, y):
    square(VIA3, x, y, 0.2)
    square(MET3, x, y, 0.5)
    rect(MET4, x - 0.165, y - 0.165, x + 0.165, y + 0.165)


# unit array
# Every tile is the same drawing: one 1.6 x 1.6 um MIM over its bit switch and clear switch, so
# each plate carries the same junction and wiring capacitance and the groups keep their 1/n.
# Only the top plate's strap (ramp above, vss below) and the gate's via to its code line differ.
PITCH_X, PITCH_Y = 4.6, 5.8
COLUMNS, ROWS = 12, 8
LINE_Y = [0.55 + 0.36 * line for line in range(10)] + [4.22]   # c0..c9, then clear 0.29 um from c9
CLEAR_LINE = 10
CAP_X, CAP_Y = 2.15, 2.2                               # capm's lower left corner in the tile
RAMP_BUS = (4.85, 5.3)
VSS_BUS = (0.5, 1.3)
TAP_Y = (5.64, 6.05)
RAIL_Y = (5.665, 6.025)
STRIP_Y = (0.55, 0.85)                                  # plate strips on met3
STRIP_X = (0.5, 0.8)
SHIELD_Y = (5.3, 5.6)                                  # vss shield on met3, 1.5 um clear of the MIM (capm.11)
SHIELD_X, SHIELD_VIA_Y = 3.0, 5.45
CODE_SPINE_X = [-0.8 - 0.7 * line for line in range(10)] + [-8.2]
VSS_SPINE_X = -8.9
RAMP_SPINE_X = COLUMNS * PITCH_X + 0.9


def tile_switches(x, y, bit):
    # diffusion: source, bit gate (l = 0.2), plate, clear gate (l = 0.15), source
    rect(DIFF, x + 0.60, y + 4.95, x + 1.81, y + 5.37)
    rect(NSDM, x + 0.475, y + 4.825, x + 1.935, y + 5.495)
    rect(POLY, x + 0.89, y + 4.265, x + 1.09, y + 5.50)
    rect(POLY, x + 0.285, y + 4.265, x + 1.09, y + 4.535)
    rect(POLY, x + 1.37, y + 4.265, x + 1.52, y + 5.50)
    rect(POLY, x + 1.37, y + 4.265, x + 2.165, y + 4.535)
    for gate_x in (0.45, 2.0):
        square(LICON, x + gate_x, y + 4.40, 0.17)
        square(NPC, x + gate_x, y + 4.40, 0.37)
        rect(LI, x + gate_x - 0.085, y + 4.235, x + gate_x + 0.085, y + 4.565)
        square(MCON, x + gate_x, y + 4.40, 0.17)

    # sources up to the tap row and the vss rail
    for source_x in (0.745, 1.665):
        square(LICON, x + source_x, y + 5.16, 0.17)
        square(LICON, x + source_x, y + 5.845, 0.17)
        rect(LI, x + source_x - 0.085, y + 4.995, x + source_x + 0.085, y + 6.01)
        square(MCON, x + source_x, y + 5.845, 0.17)

    # plate: drain up through met2 to the met3 tab
    square(LICON, x + 1.23, y + 5.16, 0.17)
    rect(LI, x + 1.145, y + 4.535, x + 1.315, y + 5.325)
    square(MCON, x + 1.23, y + 4.70, 0.17)
    rect(MET1, x + 1.07, y + 4.54, x + 1.39, y + 4.86)
    square(VIA1, x + 1.23, y + 4.70, 0.15)
    rect(MET2, x + 1.07, y + 4.50, x + 1.89, y + 4.90)
    square(VIA2, x + 1.65, y + 4.70, 0.2)

    # gate stubs down to the code line and the clear line
    for gate_x, line in ((0.45, bit), (2.0, CLEAR_LINE)):
        line_y = y + LINE_Y[line]
        rect(MET1, x + gate_x - 0.13, line_y - 0.16, x + gate_x + 0.13, y + 4.56)
        via1(x + gate_x, line_y)


def tile_capacitor(x, y, top):
    cx0, cy0 = x + CAP_X, y + CAP_Y
    rect(CAPM, cx0, cy0, cx0 + 1.6, cy0 + 1.6)
    rect(MET3, cx0 - 0.14, cy0 - 0.14, cx0 + 1.74, cy0 + 1.74)
    rect(MET3, x + 1.48, y + 3.5, x + 2.3, y + 4.87)
    for dx in (-0.5, 0, 0.5):
        for dy in (-0.5, 0, 0.5):
            square(VIA3, cx0 + 0.8 + dx, cy0 + 0.8 + dy, 0.2)
    rect(MET4, cx0 + 0.1, cy0 + 0.1, cx0 + 1.5, cy0 + 1.5)
    if top == "ramp":
        rect(MET4, x + 2.65, cy0 + 1.5, x + 3.25, y + RAMP_BUS[0])
    else:
        rect(MET4, x + 2.65, y + VSS_BUS[1], x + 3.25, cy0 + 0.1)


# Set of every tile, top row first: 9 to 5 are c9 to c5, a to e the groups of c0 to c4 with
# the group's one ramp-facing tile in capitals, and . an empty tile. Every ramp-facing tile is
# in the top three rows, which alone carry ramp buses, and each set is one connected region,
# so its plates join by abutment.
ARRAY_MAP = """
8 8 8 8 8 8 8 8 9 9 9 9
9 9 9 9 9 9 9 9 9 9 9 9
A 7 7 7 7 5 D B 6 6 C E
a a a a a a d b b b c e
a a a a a a d b b b c .
a a a a a a d b b b c .
a a a a a a . b b b c c
a a a a a a a b b b c c
"""
SYMBOLS = {"9": 9, "8": 8, "7": 7, "6": 6, "5": 5, "a": 0, "b": 1, "c": 2, "d": 3, "e": 4}


def unit_order():
    """Set of every tile: (column, row) -> (top plate net, bit), or absent for an empty tile."""
    rows = [line.split() for line in ARRAY_MAP.strip().splitlines()]
    assert len(rows) == ROWS and all(len(row) == COLUMNS for row in rows)
    order = {}
    for index, symbols in enumerate(rows):
        row = ROWS - 1 - index
        for column, symbol in enumerate(symbols):
            if symbol == ".":
                continue
            bit = SYMBOLS[symbol.lower()]
            facing = "ramp" if bit >= 5 or symbol.isupper() else "vss"
            order[(column, row)] = (facing, bit)
    return order


def ramp_rows(order):
    return sorted({row for (_, row), (top, _) in order.items() if top == "ramp"})


def tile_plate_strips(x, y, column, row, order):
    # A strip ends 0.15 um short of a tile edge whose neighbour is another set, which leaves
    # the 0.3 um met3 gap. Every tile draws the same strips, so every plate carries the same
    # wire capacitance and the bit weights stay in ratio.
    bit = order[(column, row)][1]

    def trim(neighbour):
        return 0.0 if order.get(neighbour, (None, None))[1] == bit else 0.15

    left, right = trim((column - 1, row)), trim((column + 1, row))
    below, above = trim((column, row - 1)), trim((column, row + 1))
    shielded = above and (column, row + 1) in order
    if shielded:
        above = PITCH_Y - SHIELD_Y[0] + 0.3
    rect(MET3, x + left, y + STRIP_Y[0], x + PITCH_X - right, y + STRIP_Y[1])
    rect(MET3, x + STRIP_X[0], y + below, x + STRIP_X[1], y + PITCH_Y - above)
    rect(MET3, x + 2.2, y + STRIP_Y[0], x + 2.5, y + CAP_Y)

    # Every tile carries a vss shield on met3 along its top edge. Where the set above differs,
    # the shield spans the tile and the strip stops short of it, because the plates of two sets
    # coupled across that edge by 0.13 fF a tile and the coupling changed with the code.
    rect(MET3, x + (0 if shielded else STRIP_X[1] + 0.3), y + SHIELD_Y[0], x + PITCH_X, y + SHIELD_Y[1])
    via2(x + SHIELD_X, y + SHIELD_VIA_Y)
    via1(x + SHIELD_X, y + SHIELD_VIA_Y)
    rect(MET1, x + SHIELD_X - 0.13, y + SHIELD_VIA_Y, x + SHIELD_X + 0.13, y + RAIL_Y[0] + 0.1)


def draw_array(track_y):
    order = unit_order()
    width, height = COLUMNS * PITCH_X, ROWS * PITCH_Y
    for (column, row), (top, bit) in order.items():
        x, y = column * PITCH_X, row * PITCH_Y
        tile_switches(x, y, bit)
        tile_capacitor(x, y, top)
        tile_plate_strips(x, y, column, row, order)

    for row in range(ROWS):
        y = row * PITCH_Y
        # code and clear lines, ramp bus, tap row and vss rail
        for line, line_y in enumerate(LINE_Y):
            spine_x = CODE_SPINE_X[line]
            rect(MET2, spine_x, y + line_y - 0.07, width, y + line_y + 0.07)
            via2(spine_x, y + line_y)
        if row in ramp_rows(order):
            rect(MET4, 0, y + RAMP_BUS[0], RAMP_SPINE_X + 0.3, y + RAMP_BUS[1])
        rect(TAP, 0, y + TAP_Y[0], width, y + TAP_Y[1])
        # the implant encloses the tap by 0.125 um at its ends too (psd.5a); it butts the
        # switches' nsdm below
        rect(PSDM, -0.125, y + 5.495, width + 0.125, y + 6.175)
        rect(MET1, 0, y + RAIL_Y[0], width, y + RAIL_Y[1])
        for column in range(COLUMNS):
            x = column * PITCH_X
            for tap_x in (2.6, 3.5):
                square(LICON, x + tap_x, y + 5.845, 0.17)
                rect(LI, x + tap_x - 0.085, y + 5.68, x + tap_x + 0.085, y + 6.01)
                square(MCON, x + tap_x, y + 5.845, 0.17)
            if (column, row) not in order:
                for source_x in (0.745, 1.665):
                    square(LICON, x + source_x, y + 5.845, 0.17)
                    rect(LI, x + source_x - 0.085, y + 5.68, x + source_x + 0.085, y + 6.01)
                    square(MCON, x + source_x, y + 5.845, 0.17)

    # vss buses on met4 under every row's plates, and each rail tied at the vss spine
    # The buses keep 1 um from the ramp buses: at 0.3 um the two met4 lines gave the ramp
    # 55 fF of side capacitance to vss. Each bus covers its row's plate strip, which takes part
    # of the ramp bus below off the strips of the two top rows.
    for row in range(ROWS):
        y = row * PITCH_Y
        rect(MET4, VSS_SPINE_X - 0.3, y + VSS_BUS[0], width, y + VSS_BUS[1])
        rect(MET1, VSS_SPINE_X - 0.16, y + RAIL_Y[0], 0, y + RAIL_Y[1])
        rail_y = y + (RAIL_Y[0] + RAIL_Y[1]) / 2
        square(VIA1, VSS_SPINE_X, rail_y, 0.15)
        via2(VSS_SPINE_X, rail_y)
        via3(VSS_SPINE_X, rail_y)

    # spines: code lines and clear on met3 at the left, vss and ramp on met4 at either side
    for line, spine_x in enumerate(CODE_SPINE_X):
        bottom = track_y["clear"] - 0.165 if line == CLEAR_LINE else LINE_Y[0] - 0.3
        rect(MET3, spine_x - 0.15, bottom, spine_x + 0.15, (ROWS - 1) * PITCH_Y + LINE_Y[line] + 0.165)
        if line != CLEAR_LINE:
            pin(MET3, spine_x - 0.15, bottom, spine_x + 0.15, bottom + 0.6, f"c{line}")
    rect(MET4, VSS_SPINE_X - 0.3, track_y["vss"] - 0.3, VSS_SPINE_X + 0.3, height - PITCH_Y + RAIL_Y[1] + 0.1)
    rect(MET4, RAMP_SPINE_X - 0.3, track_y["ramp"] - 0.3, RAMP_SPINE_X + 0.3, (ROWS - 1) * PITCH_Y + RAMP_BUS[1])


# periphery
# Pfets sit above a routing channel and nfets below it, each device on its own diffusion. Every
# terminal runs on a met1 stub into the channel, where each net has one met2 track.
class Device:
    def __init__(self, name, kind, gate, columns, width, length, lvt=False):
        self.name, self.kind, self.gate, self.columns = name, kind, gate, columns
        self.width, self.length, self.lvt = width, length, lvt

    def pitch(self):
        return 0.31 + self.length

    def right(self, x0):
        return x0 + (len(self.columns) - 1) * self.pitch() + 0.31

    def gate_x(self, x0):
        return self.right(x0) - 0.155 + 0.46

    def terminals(self, x0):
        columns = [(x0 + 0.155 + index * self.pitch(), net) for index, net in enumerate(self.columns)]
        return columns + [(self.gate_x(x0), self.gate)]

    def end(self, x0):
        return self.gate_x(x0) + 0.5


class Tap:
    def __init__(self, kind, width=1.0):
        self.kind, self.width = kind, width
        self.name = "tap"

    def terminals(self, x0):
        return [(x0 + 0.205, "vdd" if self.kind == "n" else "vss")]

    def end(self, x0):
        return x0 + 0.91


# groups left to right, each with its pfets over its nfets
GROUPS = [
    ([Tap("n"),
      Device("xpsrc", "p", "gate", ["vdd", "src"] * 8 + ["vdd"], 5, 1, lvt=True),
      Device("xpref", "p", "iref", ["vdd", "iref", "vdd"], 5, 1, lvt=True),
      Device("xpshort", "p", "pre_b", ["iref", "gate"], 0.42, 0.35, lvt=True),
      Device("xppre", "p", "pre", ["vdd", "pre_b"], 0.84, 0.15)],
     [Tap("p"),
      Device("xnpre", "n", "pre", ["vss", "pre_b"], 0.42, 0.15)]),
    ([Tap("n"),
      Device("xpcla", "p", "fired_b", ["vdd", "clear_p", "vdd"], 4, 0.15),
      Device("xpcl", "p", "in", ["clear_p", "clear", "clear_p"], 4, 0.15),
      Device("xpfo", "p", "out", ["vdd", "fired_p"], 0.84, 0.15),
      Device("xpfc", "p", "clear", ["fired_p", "fired_b"], 0.84, 0.15)],
     [Tap("p"),
      Device("xncl", "n", "in", ["vss", "clear"], 4, 0.15),
      Device("xncla", "n", "fired_b", ["vss", "clear"], 0.42, 0.15),
      Device("xnfo", "n", "out", ["vss", "fired_b"], 0.42, 0.15),
      Device("xnfc", "n", "clear", ["vss", "fired_b"], 0.42, 0.15)]),
    ([Tap("n"),
      Device("xpfa", "p", "in", ["vdd", "feed"], 1, 0.15),
      Device("xpfb", "p", "out", ["vdd", "feed"], 1, 0.15),
      Device("xpfi", "p", "feed", ["vdd", "feed_b"], 1, 0.15),
      Device("xpdump", "p", "feed", ["src", "vss"], 4, 0.15),
      Device("xpfeed", "p", "feed_b", ["src", "ramp"], 4, 0.15)],
     [Tap("p"),
      Device("xnfa", "n", "in", ["feed", "feedn"], 1, 0.15),
      Device("xnfb", "n", "out", ["feedn", "vss"], 1, 0.15),
      Device("xnfi", "n", "feed", ["vss", "feed_b"], 0.5, 0.15)]),
    ([Tap("n"),
      Device("xph1", "p", "clear", ["vdd", "hold1"], 0.84, 0.15),
      Device("xph2", "p", "hold1", ["vdd", "hold2"], 0.84, 0.15),
      Device("xph3", "p", "hold2", ["vdd", "hold3"], 0.84, 0.15),
      Device("xph4", "p", "hold3", ["vdd", "hold"], 2, 0.15)],
     [Tap("p"),
      Device("xnh1", "n", "clear", ["vss", "hold1"], 0.42, 0.15),
      Device("xnh2", "n", "hold1", ["vss", "hold2"], 0.42, 0.15),
      Device("xnh3", "n", "hold2", ["vss", "hold3"], 0.42, 0.15),
      Device("xnh4", "n", "hold3", ["vss", "hold"], 1, 0.15),
      Device("xnhold", "n", "hold", ["vss", "ramp"], 4, 0.15)]),
    ([Tap("n"),
      Device("xp1", "p", "ramp", ["vdd", "sense1", "vdd"], 3, 0.15),
      Device("xp2", "p", "sense1", ["vdd", "sense2"], 0.84, 0.15),
      Device("xp3", "p", "sense2", ["vdd", "sense3"], 2, 0.15),
      Device("xp4", "p", "sense3", ["vdd", "out", "vdd"], 4, 0.15),
      Tap("n")],
     [Tap("p"),
      Device("xn1", "n", "ramp", ["vss", "sense1"], 3, 0.15),
      Device("xn2", "n", "sense1", ["vss", "sense2"], 0.42, 0.15),
      Device("xn3", "n", "sense2", ["vss", "sense3"], 1, 0.15),
      Device("xn4", "n", "sense3", ["vss", "out"], 4, 0.15),
      Tap("p")]),
]

P_EDGE = -6.2            # pfets' diffusion bottom; they grow upwards, under the array
STUB_START = 0.85        # mcon row beyond the gate bar
PORTS = ["vdd", "vss", "in", "iref", "out", "pre"]


def draw_device(item, x0, edge, toward):
    """Draw a device or tap from x0 with its diffusion edge at `edge`, the channel lying `toward` (+1 up, -1 down)."""
    far = edge - toward * item.width
    mcon_y = edge + toward * STUB_START
    middle = edge - toward * item.width / 2
    if isinstance(item, Tap):
        rect(TAP, x0, far, x0 + 0.41, edge)
        rect(PSDM if item.kind == "p" else NSDM, x0 - 0.125, far - toward * 0.125, x0 + 0.535, edge + toward * 0.125)
        contacts = [item.terminals(x0)[0][0]]
        count = max(1, int((item.width - 0.41) / 0.34 + 1e-9) + 1)
    else:
        right = item.right(x0)
        rect(DIFF, x0, far, right, edge)
        rect(NSDM if item.kind == "n" else PSDM, x0 - 0.125, far - toward * 0.125, right + 0.125, edge + toward * 0.125)
        if item.lvt:
            rect(LVTN, x0 - 0.18, far - toward * 0.18, right + 0.18, edge + toward * 0.18)

        # fingers and the gate bar on the channel side
        gate_x = item.gate_x(x0)
        bar = (edge + toward * 0.2, edge + toward * 0.5)
        for finger in range(len(item.columns) - 1):
            left = x0 + 0.31 + finger * item.pitch()
            rect(POLY, left, far - toward * 0.13, left + item.length, bar[1])
        rect(POLY, x0 + 0.31, bar[0], gate_x + 0.165, bar[1])
        contact_y = edge + toward * 0.35
        square(LICON, gate_x, contact_y, 0.17)
        square(NPC, gate_x, contact_y, 0.37)
        rect(LI, gate_x - 0.085, contact_y - toward * 0.165, gate_x + 0.085, mcon_y + toward * 0.085)
        square(MCON, gate_x, mcon_y, 0.17)
        contacts = [x for x, _ in item.terminals(x0)[:-1]]
        count = max(1, int((item.width - 0.29) / 0.34 + 1e-9) + 1)

    # source, drain and tap columns, each up to the mcon row over the gate bar
    span = (count - 1) * 0.34
    for x in contacts:
        for index in range(count):
            square(LICON, x, middle - span / 2 + index * 0.34, 0.17)
        rect(LI, x - 0.085, middle - toward * (span / 2 + 0.165), x + 0.085, mcon_y + toward * 0.085)
        square(MCON, x, mcon_y, 0.17)


def place(items, x):
    placed = []
    for item in items:
        placed.append((item, x))
        x = item.end(x)
    return placed, x


def place_clear(items, x, above):
    """Place nfets so that no signal stub of theirs runs within reach of a pfet's stub."""
    placed = []
    for item in items:
        while any(abs(tx - px) < 0.45 for tx, net in item.terminals(x) if net != "vss" for px in above):
            x = snap(x + 0.05)
        placed.append((item, x))
        x = item.end(x)
    return placed, x


def tracks(intervals):
    """Track of each net: vdd on top, vss at the bottom, the rest packed by left edges."""
    order = sorted((left, right, net) for net, (left, right) in intervals.items() if net not in ("vdd", "vss"))
    ends = []
    assigned = {}
    for left, right, net in order:
        for index, end in enumerate(ends):
            if left - 0.16 >= end + 0.16 + 0.14:
                ends[index] = right
                assigned[net] = index
                break
        else:
            ends.append(right)
            assigned[net] = len(ends) - 1
    return assigned, len(ends)


def draw_periphery():
    placed_p, placed_n = [], []
    x = 0.0
    for p_items, n_items in GROUPS:
        p_placed, p_end = place(p_items, x)
        above = [tx for item, x0 in p_placed for tx, net in item.terminals(x0) if net != "vdd"]
        n_placed, n_end = place_clear(n_items, x, above)
        placed_p += p_placed
        placed_n += n_placed
        x = max(p_end, n_end)

    # each net's span, with the spines that drop into the channel
    terminals = []
    for row, placed in (("p", placed_p), ("n", placed_n)):
        for item, x0 in placed:
            terminals += [(x, net, row) for x, net in item.terminals(x0)]
    reach = [(CODE_SPINE_X[CLEAR_LINE], "clear"), (VSS_SPINE_X, "vss"), (RAMP_SPINE_X, "ramp"),
             (IREF_SPINE_X, "iref"), (GATE_SPINE_X, "gate"), (FILTER_X + 1.0, "vdd")]
    intervals = {}
    for x, net, *_ in terminals + reach:
        left, right_end = intervals.get(net, (x, x))
        intervals[net] = (min(left, x), max(right_end, x))
    assigned, count = tracks(intervals)

    # track heights, from the pfets down
    top = P_EDGE - STUB_START - 0.6
    track_y = {"vdd": top}
    for net, index in assigned.items():
        track_y[net] = top - 0.6 - index * 0.42
    track_y["vss"] = top - 0.6 - (count - 1) * 0.42 - 0.6
    n_edge = track_y["vss"] - 0.6 - STUB_START

    for item, x0 in placed_p:
        draw_device(item, x0, P_EDGE, -1)
    for item, x0 in placed_n:
        draw_device(item, x0, n_edge, +1)
    nwell_right = placed_p[-1][1] + 0.41 + 0.2
    rect(NWELL, -0.4, P_EDGE - 0.2, nwell_right, P_EDGE + 5.2)

    for net, (left, right_end) in intervals.items():
        half = 0.3 if net in ("vdd", "vss") else 0.13
        rect(MET2, left - 0.16, track_y[net] - half, right_end + 0.16, track_y[net] + half)
    for x, net, row in terminals:
        start = P_EDGE - STUB_START + 0.145 if row == "p" else n_edge + STUB_START - 0.145
        rect(MET1, x - 0.13, start, x + 0.13, track_y[net])
        via1(x, track_y[net])
    via2(CODE_SPINE_X[CLEAR_LINE], track_y["clear"])
    for x, net in ((VSS_SPINE_X, "vss"), (RAMP_SPINE_X, "ramp"), (GATE_SPINE_X, "gate")):
        via2(x, track_y[net])
        via3(x, track_y[net])
    via2(IREF_SPINE_X, track_y["iref"])
    via2(FILTER_X + 1.0, track_y["vdd"])

    for net in PORTS:
        left, right_end = intervals[net]
        half = 0.3 if net in ("vdd", "vss") else 0.13
        pin(MET2, left - 0.16, track_y[net] - half, min(right_end + 0.16, left + 1.0), track_y[net] + half, net)
    return track_y


# mirror gate filter
# Eight xhigh_po units lie above the array, folded so both ends of the chain are at the right.
# The 5 pF MIM is four 25 um plates right of the array, its top plate on the gate.
IREF_SPINE_X = RAMP_SPINE_X + 1.3
GATE_SPINE_X = RAMP_SPINE_X + 2.5
FILTER_X = RAMP_SPINE_X + 5.0
FILTER_Y = -5.5
FILTER_PLATE, FILTER_GAP = 25.0, 1.2
RESISTOR_PITCH, RESISTOR_LENGTH, RESISTOR_WIDTH = 0.83, 70.0, 0.35
URPM = (79, 20)
POLYRES = (66, 13)


def draw_resistor(x0, y0):
    x1 = x0 + RESISTOR_LENGTH + 4.16
    rect(POLY, x0, y0, x1, y0 + RESISTOR_WIDTH)
    rect(POLYRES, x0 + 2.08, y0, x1 - 2.08, y0 + RESISTOR_WIDTH)
    rect(NPC, x0 - 0.095, y0 - 0.095, x1 + 0.095, y0 + RESISTOR_WIDTH + 0.095)
    for left in (x0, x1 - 2.16):
        rect(LICON, left + 0.08, y0 + 0.08, left + 2.08, y0 + 0.27)
        rect(LI, left, y0, left + 2.16, y0 + RESISTOR_WIDTH)
    return x1


def draw_filter(track_y, array_top):
    # resistor chain: unit 0's right end is iref, unit 7's is gate
    y_first = array_top + 1.4
    x0 = 0.0
    ys = [y_first + index * RESISTOR_PITCH for index in range(8)]
    for y in ys:
        x1 = draw_resistor(x0, y)
    rect(PSDM, x0 - 0.11, y_first - 0.11, x1 + 0.11, ys[-1] + RESISTOR_WIDTH + 0.11)
    rect(URPM, x0 - 0.46, y_first - 0.2, x1 + 0.46, ys[-1] + RESISTOR_WIDTH + 0.2)
    for index in range(1, 8):
        left = x0 if index % 2 else x1 - 0.6
        rect(LI, left, ys[index - 1], left + 0.6, ys[index] + RESISTOR_WIDTH)

    # iref end down a met3 spine, gate end up to the plate's met4
    end_x = x1 - 1.0
    iref_y = ys[0] + RESISTOR_WIDTH / 2
    square(MCON, end_x, iref_y, 0.17)
    via1(end_x, iref_y)
    rect(MET2, IREF_SPINE_X - 0.16, iref_y - 0.13, end_x + 0.16, iref_y + 0.13)
    via2(IREF_SPINE_X, iref_y)
    rect(MET3, IREF_SPINE_X - 0.15, track_y["iref"] - 0.165, IREF_SPINE_X + 0.15, iref_y + 0.165)
    gate_y = ys[7] + RESISTOR_WIDTH / 2
    square(MCON, end_x, gate_y, 0.17)
    via1(end_x, gate_y)
    via2(end_x, gate_y)
    via3(end_x, gate_y)

    # the 5 pF plates, bottom plate on vdd
    size = 2 * FILTER_PLATE + FILTER_GAP
    rect(MET3, FILTER_X - 0.14, FILTER_Y - 0.14, FILTER_X + size + 0.14, FILTER_Y + size + 0.14)
    for column in range(2):
        for row in range(2):
            px = FILTER_X + column * (FILTER_PLATE + FILTER_GAP)
            py = FILTER_Y + row * (FILTER_PLATE + FILTER_GAP)
            rect(CAPM, px, py, px + FILTER_PLATE, py + FILTER_PLATE)
            steps = int((FILTER_PLATE - 1.0) / 1.0) + 1
            for i in range(steps):
                for j in range(steps):
                    square(VIA3, px + 0.5 + i * 1.0, py + 0.5 + j * 1.0, 0.2)
    rect(MET4, FILTER_X + 0.1, FILTER_Y + 0.1, FILTER_X + size - 0.1, FILTER_Y + size - 0.1)
    rect(MET4, end_x - 0.3, FILTER_Y + size - 0.5, end_x + 0.3, gate_y + 0.165)
    rect(MET3, FILTER_X + 0.7, track_y["vdd"] - 0.165, FILTER_X + 1.3, FILTER_Y)
    rect(MET4, GATE_SPINE_X - 0.3, track_y["gate"] - 0.3, GATE_SPINE_X + 0.3, FILTER_Y + 1.0)
    rect(MET4, GATE_SPINE_X - 0.3, FILTER_Y + 0.4, FILTER_X + 0.5, FILTER_Y + 1.0)


def main():
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/dtc.gds")
    out.parent.mkdir(parents=True, exist_ok=True)
    track_y = draw_periphery()
    draw_array(track_y)
    draw_filter(track_y, ROWS * PITCH_Y + 0.4)
    library = gdstk.Library("dtc", unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(out)


if __name__ == "__main__":
    main()
