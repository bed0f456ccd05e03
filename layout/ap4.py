import collections
import math
import os
import sys

import klayout.db as db

# SIZES
# Total width, length and fingers of every device as design/*.sp gives them at ap4's k values.
DEVICES = {
    "header": ("pmos", 1159.0, 0.5, 232),  # rail XH, units=115.9
    "decap": ("nmos", 60.0, 72.0, 6),  # rail XD
    "gx_p": ("pmos", 20.68, 0.13, 11), "gx_n": ("nmos", 10.35, 0.25, 5),
    "gm1_p": ("pmos", 97.92, 0.13, 51), "gm1_n": ("nmos", 48.88, 0.25, 26),
    "gqa_p": ("pmos", 0.31, 0.13, 1), "gqa_n": ("nmos", 0.15, 0.25, 1),
    "gqb_p": ("pmos", 1.16, 0.13, 1), "gqb_n": ("nmos", 0.58, 0.25, 1),
    "gm3_p": ("pmos", 50.18, 0.13, 26), "gm3_n": ("nmos", 25.09, 0.25, 13),
    "gl0_p": ("pmos", 42.78, 0.13, 23), "gl0_n": ("nmos", 21.34, 0.25, 11),
    "gl1_p": ("pmos", 40.92, 0.13, 22), "gl1_n": ("nmos", 20.46, 0.25, 11),
    "gld_p": ("pmos", 32.81, 0.13, 17), "gld_n": ("nmos", 16.38, 0.25, 9),
    "s1_p": ("pmos", 57.6, 0.13, 30), "s1_n": ("nmos", 28.8, 0.25, 15),
    "ld_p": ("pmos", 48.0, 0.13, 25), "ld_n": ("nmos", 24.05, 0.25, 13),
    "r_p": ("pmos", 24.05, 0.13, 13), "r_n": ("nmos", 12.0, 0.25, 6),
    "s2_p": ("pmos", 24.05, 0.13, 13), "s2_n": ("nmos", 12.0, 0.25, 6),
    "trim": ("nmos", 34.19, 0.5, 13),
    "lead1": ("nmos", 20.7, 1.0, 6), "lead2": ("nmos", 20.7, 1.0, 6),
    "rm": ("rppd", 0.5, 100.0, 1),
}
# Gate, source and drain nets. In gm_pos, t, r and m are its own nodes.
NETS = {
    "header": ("vbp", "vdd", "h"), "decap": ("h", "vss", "vss"),
    "gx_p": ("x", "h", "x"), "gx_n": ("x", "vss", "x"),
    "gm1_p": ("x", "h", "a"), "gm1_n": ("x", "vss", "a"),
    "gqa_p": ("a", "h", "a"), "gqa_n": ("a", "vss", "a"),
    "gqb_p": ("b", "h", "b"), "gqb_n": ("b", "vss", "b"),
    "gm3_p": ("b", "h", "a"), "gm3_n": ("b", "vss", "a"),
    "gl0_p": ("in", "h", "out"), "gl0_n": ("in", "vss", "out"),
    "gl1_p": ("a", "h", "out"), "gl1_n": ("a", "vss", "out"),
    "gld_p": ("out", "h", "out"), "gld_n": ("out", "vss", "out"),
    "s1_p": ("a", "h", "t"), "s1_n": ("a", "vss", "t"),
    "ld_p": ("t", "h", "t"), "ld_n": ("t", "vss", "t"),
    "r_p": ("r", "h", "r"), "r_n": ("r", "vss", "r"),
    "s2_p": ("t", "h", "b"), "s2_n": ("t", "vss", "b"),
    "trim": ("vtl", "r", "t"),
    "lead1": ("m", "a", "a"), "lead2": ("m", "b", "b"),
    "rm": (None, "m", "h"),
}
# MIM unit arrays: the schematic's w and l, and the number of units that replace it. C_A and C_B share
# one unit, so their ratio is a count ratio.
MIM = {"ca": (5.903, 5.903, 1), "cb": (5.909, 5.909, 1), "chp": (14.264, 14.264, 9)}

# ROW ORDER
# A device named n times in the rows is split into n pieces of near equal fingers. Gm2's output
# stage (s2) and Gm3 sit in ABBA order, and each damping diode sits inside the transconductor whose
# ratio to it sets the zero or the corner. Devices on a and b sit nearest the spines, so that their
# tracks stay short.
P_ROW = ["gl0_p", "gld_p", "r_p", "ld_p", "s1_p", "gl1_p", "s2_p", "gm3_p", "gm3_p", "s2_p",
         "gm1_p", "gqa_p", "gm1_p", "gx_p", "gqb_p", "gx_p"]
N_ROW = ["gl0_n", "gld_n", "r_n", "trim", "ld_n", "s1_n", "gl1_n", "s2_n", "gm3_n", "gm3_n", "s2_n",
         "gm1_n", "gqa_n", "gm1_n", "gx_n", "gqb_n", "gx_n", "lead1", "lead2"]
HEADER_ROWS = [["header"], ["header"]]  # stacked, so the header is no wider than the signal rows
DECAP_ROWS = [["decap"], ["decap"], ["decap"]]
AB_COLUMNS = "AB"
AB_DUMMIES = set()  # (column, row) sites left as dummies inside the array
AB_ROWS = 1


# LAYERS
L = {"activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "nwell": (31, 0),
     "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
     "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0),
     "topvia1": (125, 0), "tm1": (126, 0), "topvia2": (133, 0), "tm2": (134, 0)}
METALS = ["m1", "m2", "m3", "m4", "m5"]
VIAS = ["via1", "via2", "via3", "via4"]

SLOT = 0.5  # pitch of the vertical Metal3 drops; the rows below and above a channel take alternate slots
TRACK = 1.2  # pitch of the Metal4 tracks in a channel, wide to keep coupling down
SPINE = 1.0  # pitch of the Metal5 spines
GAP = 0.8  # between pieces in a row

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("ap4")
layers = {name: layout.layer(*spec) for name, spec in L.items()}


def snap(value):
    return round(value / 0.005) * 0.005


def box(layer, x1, y1, x2, y2):
    top.shapes(layers[layer]).insert(db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))


def square(layer, x, y, size):
    x, y = snap(x), snap(y)
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(layer, text, x, y, port=True):
    number, _ = L[layer]
    purpose = 2 if port else 25
    index = layout.layer(number, purpose)
    if port:
        top.shapes(index).insert(db.DBox(snap(x - 0.1), snap(y - 0.1), snap(x + 0.1), snap(y + 0.1)))
    top.shapes(index).insert(db.DText(text, db.DTrans(snap(x), snap(y))))


def stack(x, y, low, high):
    for index in range(METALS.index(low), METALS.index(high)):
        square(METALS[index], x, y, 0.4)
        square(VIAS[index], x, y, 0.19)
        square(METALS[index + 1], x, y, 0.4)


def pcell(name, params, x, y, rotation=0):
    cell = layout.create_cell(name, "SG13_dev", params)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(rotation, False, db.DVector(snap(x), snap(y)))))
    return cell


def shapes_of(cell, layer):
    found = {}
    for shape in cell.each_shape(layers[layer]):
        found[(shape.dbbox().left, shape.dbbox().bottom)] = shape.dbbox()
    return sorted(found.values(), key=lambda b: b.left)


# CHANNELS AND DROPS
class Channel:
    def __init__(self, name, nets, y0, used=None):
        self.name = name
        self.tracks = {net: snap(y0 + 0.3 + TRACK * i) for i, net in enumerate(nets)}
        self.top = y0 + 0.3 + TRACK * len(nets)
        self.bottom = y0
        self.used = set() if used is None else used  # slots taken, shared by channels whose drops cross
        self.spans = {}

    def drop(self, net, x_low, x_high, y_from, parity=0):
        first = math.ceil((x_low + 0.2) / SLOT)
        last = math.floor((x_high - 0.2) / SLOT)
        for slot in range(first, last + 1):
            if slot not in self.used and slot % 2 == parity:
                self.used.add(slot)
                x = slot * SLOT
                y = self.tracks[net]
                y_from = snap(y_from)
                square("via2", x, y_from, 0.19)
                box("m3", x - 0.145, min(y, y_from) - 0.145, x + 0.145, max(y, y_from) + 0.145)
                square("via3", x, y, 0.19)
                low, high = self.spans.get(net, (x, x))
                self.spans[net] = (min(low, x), max(high, x))
                return x
        raise RuntimeError(f"no free slot on {net} in channel {self.name} between {x_low} and {x_high}")


# TRANSISTOR PIECES
def piece(device, fingers, x, y, channel, drops=1, parity=0, rail=None):
    kind, width, length, total = DEVICES[device]
    finger = round(width / total / 0.01) * 0.01
    cell = layout.create_cell(kind, "SG13_dev", {"w": f"{finger * fingers:.3f}u", "l": f"{length}u", "ng": fingers})
    gate, source, drain = NETS[device]
    strips = shapes_of(cell, "m1")
    gates = shapes_of(cell, "gatpoly")
    height = max(finger, max(b.top for b in shapes_of(cell, "activ")))  # the kit widens contact ends below 0.3 um
    bar_left = gates[0].left - 0.1
    bar_right = gates[-1].right + 0.1
    left_end = min(0.0, bar_left) - 0.1
    right_end = max(max(s.right for s in strips), bar_right) + 0.1
    if right_end - left_end < 6 * SLOT * drops + 0.4:
        grow = (6 * SLOT * drops + 0.4 - (right_end - left_end)) / 2
        left_end -= grow
        right_end += grow
    x = snap(x - left_end)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, snap(y)))))

    # gate bar
    box("gatpoly", x + bar_left, y + height + 0.10, x + bar_right, y + height + 0.56)
    for g in gates:
        count = max(1, int((g.width() - 0.16) / 0.5) + 1)
        for i in range(count):
            cx = (g.left + g.right) / 2 + (i - (count - 1) / 2) * 0.5
            box("cont", x + cx - 0.08, y + height + 0.30, x + cx + 0.08, y + height + 0.46)
    widen = max(0.0, 0.36 - (bar_right - bar_left)) / 2  # Metal1 area on a single short gate
    box("m1", x + bar_left - widen, y + height + 0.25, x + bar_right + widen, y + height + 0.51)

    # straps
    # Fingers under about 1 um move the drain strap down and the source strap below the device,
    # which keeps the Metal2 straps apart.
    levels = {"g": snap(height + 0.38)}
    levels["d"] = snap(min(0.75 * height, levels["g"] - 0.52))
    levels["s"] = snap(min(0.25 * height, levels["d"] - 0.52))
    for level in levels.values():
        box("m2", x + left_end, y + level - 0.145, x + right_end, y + level + 0.145)
    for g in gates:
        square("via1", x + (g.left + g.right) / 2, y + levels["g"], 0.19)
    for i, strip in enumerate(strips):
        cx = (strip.left + strip.right) / 2
        level = levels["s"] if i % 2 == 0 else levels["d"]
        low, high = level - 0.145, level + 0.145
        if low < strip.bottom:
            high = max(high, strip.bottom + 0.2)
        if strip.height() < 0.45:
            low = min(low, high - 0.45)  # Metal1 area
        box("m1", x + cx - 0.105, y + low, x + cx + 0.105, y + high)
        square("via1", x + cx, y + level, 0.19)

    # drops
    span = (right_end - left_end) / drops
    for k in range(drops):
        for key, net in (("g", gate), ("s", source), ("d", drain)):
            target = rail if rail is not None and net in rail.tracks else channel
            target.drop(net, x + left_end + k * span, x + left_end + (k + 1) * span, y + levels[key], parity)
    return x + right_end + GAP, finger


def split(rows):
    named = collections.Counter(device for devices in rows for device in devices)
    seen = collections.Counter()
    pieces = []
    for devices in rows:
        pieces.append([])
        for device in devices:
            total = DEVICES[device][3]
            fingers = total // named[device] + (1 if seen[device] < total % named[device] else 0)
            assert fingers > 0, f"{device} has fewer fingers than pieces"
            seen[device] += 1
            pieces[-1].append((device, fingers))
    return pieces


def row(pieces, x0, y, channel, drops=1, parity=0, rail=None):
    x = x0
    height = 0.0
    for device, fingers in pieces:
        x, finger = piece(device, fingers, x, y, channel, drops, parity, rail)
        height = max(height, finger)
    return x - GAP, height


def tap(kind, x1, x2, y):
    pcell(kind, {"w": "1u", "l": f"{snap(x2 - x1):.3f}u"}, x2, y, rotation=1)


# FLOORPLAN
# From the bottom: decoupling rows, channel 0, lead resistor, vss rail, NMOS row, channel 1,
# PMOS row, h rail, channel 2 and two header rows. Metal3 drops reach the Metal4 tracks of a row's own channel, and
# Metal5 spines on the right join a net's tracks, taps and MIM feeds.
X0 = 1.0
spine_points = {}


def reach(net, y):
    spine_points.setdefault(net, []).append(y)


rows = split(DECAP_ROWS + [N_ROW, P_ROW] + HEADER_ROWS)
decap_pieces = rows[:len(DECAP_ROWS)]
n_pieces, p_pieces = rows[len(DECAP_ROWS):len(DECAP_ROWS) + 2]
header_pieces = rows[len(DECAP_ROWS) + 2:]
taps = []
y = 0.0
decap_ys = []
for pieces in decap_pieces:
    taps.append(("ptap1", "vss", y))
    y += 2.0
    decap_ys.append(y)
    kind, width, length, total = DEVICES["decap"]
    y += width / total + 0.56 + 1.0
taps.append(("ptap1", "vss", y))
y += 2.0
ch0 = Channel("0", ["vss", "h", "m"], y)
for pieces, row_y in zip(decap_pieces, decap_ys):
    decap_right, _ = row(pieces, X0, row_y, ch0)

# lead resistor
kind, width, length, total = DEVICES["rm"]
resistor_y = ch0.top + 1.2
resistor_x = X0 + 2.0 + length + 0.43
pcell("rppd", {"w": f"{width}u", "l": f"{length}u", "b": "0"}, resistor_x, resistor_y, rotation=1)
for net, head_x in ((NETS["rm"][1], resistor_x - length - 0.28), (NETS["rm"][2], resistor_x + 0.28)):
    head_y = resistor_y + 0.25
    square("via1", head_x, head_y, 0.19)
    x = ch0.drop(net, head_x - 6.0, head_x + 6.0, head_y)
    box("m2", min(x, head_x) - 0.2, head_y - 0.2, max(x, head_x) + 0.2, head_y + 0.2)
y = resistor_y + 0.7 + 1.0
taps.append(("ptap1", "vss", y))

# Sources reach rails on the far side of their rows, so that channel 1 carries signals only.
# a and b lie between quiet tracks.
slots = set()
vss_rail = Channel("1s", ["vss"], y + 1.4, slots)
n_y = vss_rail.top + 0.8
ch1_y = n_y + max(DEVICES[device][1] / DEVICES[device][3] for device in N_ROW) + 0.56 + 1.0
ch1 = Channel("1", ["a", "vtl", "b", "r", "t", "m", "x", "in", "out"], ch1_y, slots)
p_y = ch1.top + 1.2
p_height = max(DEVICES[device][1] / DEVICES[device][3] for device in P_ROW)
h_rail = Channel("1h", ["h"], p_y + p_height + 0.56 + 0.6, slots)
n_right, _ = row(n_pieces, X0, n_y, ch1, rail=vss_rail)
p_right, _ = row(p_pieces, X0, p_y, ch1, parity=1, rail=h_rail)
ntap_y = h_rail.top + 0.8
taps.append(("ntap1", "h", ntap_y))
box("nwell", X0 - 0.6, p_y - 0.6, p_right + 0.6, ntap_y + 1.4)
ch2 = Channel("2", ["h", "vbp", "vdd"], ntap_y + 3.0)
header_y = ch2.top + 1.2
header_right = 0.0
for pieces in header_pieces:
    row_right, header_height = row(pieces, X0, header_y, ch2, drops=8)  # half the rail current a row
    header_right = max(header_right, row_right)
    header_y += header_height + 0.56 + 1.0
vdd_tap_y = header_y
taps.append(("ntap1", "vdd", vdd_tap_y))
box("nwell", X0 - 0.6, ch2.top + 0.6, header_right + 0.6, vdd_tap_y + 1.4)
right = max(decap_right, n_right, p_right, header_right, resistor_x + 1.0)

# spines
SPINES = ["vss", "h", "vdd", "vbp", "vtl", "in", "out", "x", "a", "b", "m"]
spine_x = {net: snap(right + 3.0 + SPINE * i) for i, net in enumerate(SPINES)}

# taps
for kind, net, tap_y in taps:
    tap(kind, X0, right, tap_y)
    box("m1", right - 0.5, tap_y + 0.3, spine_x[net] + 0.2, tap_y + 0.7)
    stack(spine_x[net], tap_y + 0.5, "m1", "m5")
    reach(net, tap_y + 0.5)

# tracks
for channel in (ch0, vss_rail, ch1, h_rail, ch2):
    for net, (low, high) in channel.spans.items():
        track_y = channel.tracks[net]
        if net in spine_x:
            high = spine_x[net]
            square("via4", high, track_y, 0.19)
            reach(net, track_y)
        box("m4", low - 0.15, track_y - 0.15, high + 0.15, track_y + 0.15)
        label("m4", net, low, track_y, port=False)

# MIM ARRAYS
# Every unit has a ring of dummies around its array. Dummy plates are both tied to vss.
PITCH = 7.0  # a C_hp unit over 5 um brings its x sheet within Metal5 spacing of the dummies
mim_x = snap(spine_x[SPINES[-1]] + 9.0)


def unit(size, cx, cy):
    pcell("cmim", {"w": f"{size}u", "l": f"{size}u"}, cx - size / 2, cy - size / 2)


def ring(size, columns, rows, cx, cy):
    sites = [(i, j) for i in range(-1, columns + 1) for j in range(-1, rows + 1)
             if i in (-1, columns) or j in (-1, rows)]
    for i, j in sites:
        unit(size, cx(i), cy(j))
    for i in range(-1, columns):
        for j in (-1, rows):
            box("tm1", cx(i), cy(j) - 1.0, cx(i + 1), cy(j) + 1.0)
    for j in range(-1, rows):
        for i in (-1, columns):
            box("tm1", cx(i) - 1.0, cy(j), cx(i) + 1.0, cy(j + 1))
    tab_x = cx(-1) - size / 2 - 1.8
    box("tm1", tab_x - 1.2, cy(0) - 1.0, cx(-1), cy(0) + 1.0)
    square("topvia1", tab_x, cy(0), 0.42)
    return cx(-1) - size / 2 - 3.6


def tm1_feed(net, feed_y, x_end):
    square("topvia1", spine_x[net], feed_y, 0.42)
    square("m5", spine_x[net], feed_y, 0.62)
    box("tm1", spine_x[net] - 1.0, feed_y - 1.0, x_end + 1.0, feed_y + 1.0)
    reach(net, feed_y)


def m4_feed(net, feed_y, x_end):
    for channel in (ch0, vss_rail, ch1, h_rail, ch2):
        assert not channel.bottom - 0.5 < feed_y < channel.top + 0.5, f"feed {net} crosses channel {channel.name}"
    square("via4", spine_x[net], feed_y, 0.19)
    box("m4", spine_x[net] - 0.15, feed_y - 0.15, x_end + 0.15, feed_y + 0.15)
    square("via4", x_end, feed_y, 0.19)
    reach(net, feed_y)


def down_stub(x, y_from, y_to, land=True):
    # land: a TopMetal1 feed ends under (x, y_to); a stub without one is joined by a TopMetal2 strap
    square("topvia2", x, y_from, 0.9)
    box("tm2", x - 1.0, min(y_from, y_to) - 1.0, x + 1.0, max(y_from, y_to) + 1.0)
    if land:
        square("topvia2", x, y_to, 0.9)


def unit_side(*names):
    area = sum(MIM[name][0] * MIM[name][1] for name in names)
    side = snap(math.sqrt(area / sum(MIM[name][2] for name in names)))
    for name in names:
        w, l, count = MIM[name]
        assert abs(count * side * side / (w * l) - 1) < 0.005, f"{name} units miss its area"
    return side


# input high-pass: top plates on in, bottom plates on x
size = unit_side("chp")
count = MIM["chp"][2]
hp_cx = lambda i: mim_x + PITCH * (i + 1)
hp_cy = lambda j: 9.0 + PITCH * (j + 1)
for i in range(count):
    unit(size, hp_cx(i), hp_cy(0))
box("tm1", hp_cx(0), hp_cy(0) - 1.0, hp_cx(count - 1), hp_cy(0) + 1.0)
inner = (hp_cx(0) - size / 2 - 0.6, hp_cy(0) - size / 2 - 0.6, hp_cx(count - 1) + size / 2 + 0.6, hp_cy(0) + size / 2 + 0.6)
box("m5", *inner)
outer_left = ring(size, count, 1, hp_cx, hp_cy)
outer = db.DBox(snap(outer_left), hp_cy(-1) - size / 2 - 0.6, hp_cx(count) + size / 2 + 0.6, hp_cy(1) + size / 2 + 0.6)
hole = db.DBox(inner[0] - 0.7, inner[1] - 0.7, inner[2] + 0.7, inner[3] + 0.7)
snapped = lambda b: db.Box(*[round(v / layout.dbu / 5) * 5 for v in (b.left, b.bottom, b.right, b.top)])
sheet = db.Region(snapped(outer)) - db.Region(snapped(hole))
top.shapes(layers["m5"]).insert(sheet)
in_y = hp_cy(-1) - PITCH
down_stub(hp_cx(count // 2), hp_cy(0), in_y)
tm1_feed("in", in_y, hp_cx(count // 2))
m4_feed("x", hp_cy(0), inner[0] + 0.3)
m4_feed("vss", hp_cy(-1), outer_left + 1.0)

# resonator capacitors: one vss sheet under C_A, C_B and their dummies
size = unit_side("ca", "cb")
assert AB_COLUMNS.count("A") * AB_ROWS - sum(AB_COLUMNS[i] == "A" for i, _ in AB_DUMMIES) == MIM["ca"][2]
assert AB_COLUMNS.count("B") * AB_ROWS - sum(AB_COLUMNS[i] == "B" for i, _ in AB_DUMMIES) == MIM["cb"][2]
ab_cx = lambda i: mim_x + PITCH * (i + 1)
ab_cy = lambda j: hp_cy(1) + 2 * PITCH + PITCH * (j + 1)
columns = {"A": [], "B": []}
for i, name in enumerate(AB_COLUMNS):
    rows = [j for j in range(AB_ROWS) if (i, j) not in AB_DUMMIES]
    for j in range(AB_ROWS):
        unit(size, ab_cx(i), ab_cy(j))
    if len(rows) > 1:
        box("tm1", ab_cx(i) - 1.0, ab_cy(rows[0]), ab_cx(i) + 1.0, ab_cy(rows[-1]))
    columns[name].append((i, rows))
for i, j in AB_DUMMIES:
    edge = -1 if j == 0 else AB_ROWS
    box("tm1", ab_cx(i) - 1.0, ab_cy(min(j, edge)), ab_cx(i) + 1.0, ab_cy(max(j, edge)))
left = ring(size, len(AB_COLUMNS), AB_ROWS, ab_cx, ab_cy)
box("m5", left, ab_cy(-1) - size / 2 - 0.6, ab_cx(len(AB_COLUMNS)) + size / 2 + 0.6, ab_cy(AB_ROWS) + size / 2 + 0.6)
a_y = ab_cy(-1) - PITCH
b_y = ab_cy(AB_ROWS) + PITCH
for i, rows in columns["A"]:
    down_stub(ab_cx(i), ab_cy(rows[0]), a_y, land=False)
for i, rows in columns["B"]:
    down_stub(ab_cx(i), ab_cy(rows[-1]), b_y, land=False)
a_cols = [i for i, _ in columns["A"]]
b_cols = [i for i, _ in columns["B"]]
box("tm2", ab_cx(0) - 1.0, a_y - 1.0, ab_cx(max(a_cols)) + 1.0, a_y + 1.0)
box("tm2", ab_cx(0) - 1.0, b_y - 1.0, ab_cx(max(b_cols)) + 1.0, b_y + 1.0)
square("topvia2", ab_cx(0), a_y, 0.9)
square("topvia2", ab_cx(0), b_y, 0.9)
tm1_feed("a", a_y, ab_cx(0))
tm1_feed("b", b_y, ab_cx(0))
for candidate in [ab_cy(j) + d for j in range(AB_ROWS) for d in (0.0, 3.5)]:
    try:
        m4_feed("vss", candidate, left + 1.0)
        break
    except AssertionError:
        continue

# SPINES AND PORTS
for net, points in spine_points.items():
    x = spine_x[net]
    box("m5", x - 0.2, min(points) - 0.35, x + 0.2, max(points) + 0.35)
for net in ("in", "out", "vbp", "vtl", "vdd", "vss"):
    label("m5", net, spine_x[net], max(spine_points[net]))
for net in ("a", "b", "x", "h"):
    label("m5", net, spine_x[net], max(spine_points[net]), port=False)

out = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("AP4_GDS", "build/gds/ap4.gds")
os.makedirs(os.path.dirname(out), exist_ok=True)
layout.write(out)
