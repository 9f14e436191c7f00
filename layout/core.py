import os
import sys
from collections import defaultdict

import pya

OUTPUT = "build/layout/pamlad_core.gds"

UNIT = 61.6
SERIES = {8: 54.10, 9: 59.77, 10: 62.62}
HIGH = (128, 32)
LOW = (64, 16)

RES_PITCH = 2.36
FINGER_PITCH = 0.51
PAIR_GAP = 0.6
PAIR_PITCH = 26.5
STUB = 0.26
TRACK = 0.3
WIDE = 1.2
SPACE = 0.4
MARGIN = 0.4
RING = 2.0
WIDE_NETS = {"VREFH", "VREFL", "s8", "s9", "s10"}

ACTIV, POLY, CONT, PSD = (1, 0), (5, 0), (6, 0), (14, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0), 7: (134, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0), 6: (133, 0)}
LABEL = {1: (8, 25), 3: (30, 25), 7: (134, 25)}
PIN = {1: (8, 2), 3: (30, 2), 7: (134, 2)}

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("pamlad_core")


# klayout exits 0 on sys.exit with a message, so errors exit with status 1 here
def fail(message):
    print(f"layout/core.py: {message}", file=sys.stderr)
    sys.exit(1)


library = pya.Library.library_by_name("SG13_dev", "sg13g2")
if library is None:
    fail("the SG13_dev library is not loaded; set KLAYOUT_PATH to the kit's klayout folder")
variants = set()


def nm(value):
    return int(round(value * 1000))


def rect(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*layer)).insert(
        pya.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))


def via(level, x, y, size=0.19):
    rect(VIA[level], x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(level, text, x1, y1, x2, y2):
    rect(PIN[level], x1, y1, x2, y2)
    top.shapes(layout.layer(*LABEL[level])).insert(pya.Text(text, pya.Trans(pya.Point(nm((x1 + x2) / 2), nm((y1 + y2) / 2)))))


def place(name, params, x, y):
    variant = layout.add_pcell_variant(library, library.layout().pcell_id(name), params)
    variants.add(variant)
    top.insert(pya.CellInstArray(variant, pya.Trans(pya.Point(nm(x), nm(y)))))


# netlist

resistors = {"main": [], 8: [], 9: [], 10: []}
pairs = {"main": [], 8: [], 9: [], 10: [], "s8": [], "s9": [], "s10": []}


def unit(row, a, b, length=UNIT):
    resistors[row].append((a, b, length))


def leg(row, a, b, middle=None):
    middle = middle or f"{b}_mid"
    unit(row, a, middle)
    unit(row, middle, b)


def pair(row, out, high, gate):
    pairs[row].append((out, high, gate, gate + "b"))


# main ladder b1 to b7 and termination
leg("main", "n1", "tend")
pair("main", "tend", "VREFH", "term")
for bit in range(1, 8):
    leg("main", f"n{bit}", f"l{bit}")
    pair("main", f"l{bit}", "VREFH", f"b{bit}")
    unit("main", f"n{bit}", f"n{bit + 1}")
unit("main", "n8", "n9")
unit("main", "n9", "n10")

# trimmed branches: split termination, coded legs, upper sections, r_a
for k in (8, 9, 10):
    s = f"s{k}"
    for a, b in ((f"c{k}_1", f"fixed{k}a"), (f"fixed{k}a", f"fixed{k}b"), (f"fixed{k}b", f"fixed{k}c"), (f"fixed{k}c", "VREFL")):
        unit(k, a, b)
    for a, b in ((f"c{k}_1", f"split{k}a"), (f"split{k}a", f"split{k}b"), (f"split{k}b", f"split{k}c"), (f"split{k}c", f"hend{k}")):
        unit(k, a, b)
    pair(k, f"hend{k}", s, f"h{k}")
    for j in range(5):
        node = f"c{k}_{j + 1}"
        if j:
            unit(k, f"c{k}_{j}", node)
        leg(k, node, f"e{k}_{j}")
        pair(k, f"e{k}_{j}", s, f"t{k}_{j}")
    for section in range(6, k + 1):
        unit(k, f"c{k}_{section - 1}", f"c{k}_{section}")
        leg(k, f"c{k}_{section}", s, f"u{k}_{section}")
    unit("main", f"c{k}_{k}", f"n{k}", SERIES[k])
    for copy in range(8):
        pair(s, s, "VREFH", f"b{k}")

# main array order: each leg's two units mirrored about the centre, the
# series units spread across it, r_a of b8 to b10 in the middle
main = resistors["main"]
legs = [main[i:i + 2] for i in [0] + [2 + 3 * bit for bit in range(7)]]
singles = [main[4 + 3 * bit] for bit in range(7)] + main[23:25]
left, right = [], []
for index, (first, second) in enumerate(legs):
    left.append(first)
    right.append(second)
    (left if index % 2 else right).append(singles[index])
right += singles[len(legs):]
resistors["main"] = left + main[25:28] + right[::-1]

# rows from the top; the calibration ladders share the second array's rows
ROWS = [
    ("res", [("main", 0.0), (10, 76.0)]),
    ("res", [(8, 0.0), (9, 83.2)]),
    ("pairs", "main"), ("pairs", 8), ("pairs", "s8"),
    ("pairs", 9), ("pairs", "s9"), ("pairs", 10), ("pairs", "s10"),
]
ROW_SPAN = {"res": (-0.61, max(SERIES.values()) + 0.61), "pairs": (-1.9, 5.0)}
BAR = 8.0
SHEET = {6: 0.018, 7: 0.011}

pins = []
bodies = []
drains = []
columns = []


def resistor_row(row_index, group, x0):
    x, previous = x0 - RES_PITCH, UNIT
    for device in [None] + resistors[group] + [None]:
        a, b, length = device or ("VSS", "VSS", UNIT)

        # implants merge between equal units; the series resistors differ in
        # length, so they keep clear of their neighbours' salicide block
        x += RES_PITCH + 0.64 * (length != previous)
        previous = length
        bodies.append(("rppd", row_index, x, length))
        pins.append((a, x + 0.5, -0.28, row_index, False, 1))
        pins.append((b, x + 1.5, length + 0.28, row_index, True, 1))


def strip_x(x0, index):
    return x0 + 0.15 + FINGER_PITCH * index


def mos(row_index, x0, width, fingers, drain, source, gate):
    bodies.append(("nmos", row_index, x0, (width, fingers)))
    for index in (2, fingers - 2):
        pins.append((gate, strip_x(x0, index), 4.78, row_index, True, 1))
    for index in range(0, fingers + 1, 2):
        pins.append((source, strip_x(x0, index), 0.9, row_index, False, 2))
    for index in range(1, fingers, 4):
        pins.append((drain, strip_x(x0, index), 3.1, row_index, True, 2))
    return x0 + 0.3 + FINGER_PITCH * fingers


def pair_row(row_index, group):
    for slot, (out, high, gate, gateb) in enumerate(pairs[group]):
        x = slot * PAIR_PITCH
        low = mos(row_index, x, *HIGH, out, high, gate) + PAIR_GAP
        end = mos(row_index, low, *LOW, out, "VREFL", gateb)
        drains.append((row_index, strip_x(x, 1), strip_x(low, LOW[1] - 1)))
        columns.append((row_index, slot, high, out, (x + low - PAIR_GAP) / 2, (low + end) / 2))


for row_index, (kind, what) in enumerate(ROWS):
    if kind == "res":
        for group, x0 in what:
            resistor_row(row_index, group, x0)
    else:
        pair_row(row_index, what)

# the top of the substrate ring ties the dummies' track
for x in (1.0, 3.0):
    pins.append(("VSS", x, RING / 2, -1, False, 1))

# zones from the top: 3c and 3c + 1 are the upper and lower halves of channel c
# above row c, 3r + 2 lies over resistor row r. A pair pin's stub ends in the
# channel next to its row; a resistor's runs over its own row, where only
# metal2 stubs at distinct places cross the metal3 tracks.


def zone_of(row, up):
    if row >= 0 and ROWS[row][0] == "res":
        return 3 * row + 2
    return 3 * row + 1 if up else 3 * (row + 1)


groups = defaultdict(list)
for net, x, y, row, up, level in pins:
    groups[(zone_of(row, up), net)].append(x)

# one stack per pair column on each wide track
stacks = []
for row_index, slot, high, out, high_x, low_x in columns:
    below = zone_of(row_index, False)
    stacks.append((below, "VREFL", low_x, True))
    if high == "VREFH":
        stacks.append((below, "VREFH", high_x, True))
    if out.startswith("s"):
        stacks.append((zone_of(row_index, True), out, high_x, False))
        if any(abs(x - high_x) < 9 for x in groups.get((3 * row_index, out), [])):
            stacks.append((3 * row_index, out, high_x, False))

nets_groups = defaultdict(list)
for zone, net in groups:
    nets_groups[net].append(zone)
width_of = {net: (WIDE if net in WIDE_NETS else TRACK) for net in nets_groups}

# trunks on metal4 for nets that reach more than one zone
trunks = {}
taken = [(x, 1.2, zone, zone) for zone, _, x, _ in stacks]
for net, keys in sorted(nets_groups.items(), key=lambda item: -len(item[1])):
    if len(keys) < 2:
        continue
    xs = sorted(x for zone in keys for x in groups[(zone, net)])
    lo, hi = min(keys), max(keys)
    width = width_of[net]
    want = round(xs[len(xs) // 2] * 20) / 20
    for step in range(4000):
        x = want + (step + 1) // 2 * 0.1 * (1 if step % 2 else -1)
        if all(abs(x - other) >= (width + w) / 2 + SPACE or hi < a or lo > b for other, w, a, b in taken):
            break
    else:
        fail(f"no room for the trunk of {net}")
    taken.append((x, width, lo, hi))
    trunks[net] = x

# tracks on metal3, packed left to right within each zone
extra = defaultdict(list)
for zone, net, x, _ in stacks:
    extra[(zone, net)] += [x - 0.6, x + 0.6]
tracks = defaultdict(list)
for (zone, net), xs in groups.items():
    reach = width_of[net] / 2
    span = xs + extra[(zone, net)] + ([trunks[net] - reach, trunks[net] + reach] if net in trunks else [])
    tracks[zone].append((min(span) - 0.3, max(span) + 0.3, net))

levels, widths = {}, {}
for zone, items in tracks.items():
    ends = []
    for x1, x2, net in sorted(items):
        for index, (end, level_width) in enumerate(ends):
            if end + SPACE + 0.2 < x1:
                ends[index] = (x2, max(level_width, width_of[net]))
                levels[(zone, net)] = index
                break
        else:
            ends.append((x2, width_of[net]))
            levels[(zone, net)] = len(ends) - 1
    widths[zone] = [width for _, width in ends]

# heights from the bottom up, above a band for the high reference's bar
channel_y, row_y = {}, {}


def place_zone(zone, y):
    channel_y[zone] = []
    for width in widths.get(zone, []):
        channel_y[zone].append(y + width / 2)
        y += width + SPACE
    return y


y = place_zone(3 * len(ROWS), BAR + 3.5)
for row_index in range(len(ROWS) - 1, -1, -1):
    bottom, upper = ROW_SPAN[ROWS[row_index][0]]
    row_y[row_index] = y + MARGIN - bottom
    if place_zone(3 * row_index + 2, row_y[row_index] + 1.0) > row_y[row_index] + min(SERIES.values()) - 1.0:
        fail(f"the tracks over row {row_index} do not fit")
    y = row_y[row_index] + upper + MARGIN
    y = place_zone(3 * row_index + 1, y)
    y = place_zone(3 * row_index, y)
row_y[-1] = y + MARGIN
height = row_y[-1]


def track_y(zone, net):
    return channel_y[zone][levels[(zone, net)]]


# devices
for kind, row_index, x, params in bodies:
    if kind == "rppd":
        place("rppd", {"w": "2u", "l": f"{params:.2f}u", "b": 0}, x, row_y[row_index])
    else:
        width, fingers = params
        place("nmos", {"w": f"{width}u", "l": "0.13u", "ng": fingers}, x, row_y[row_index])

# a PCell whose code raised is left empty, and klayout goes on
empty = sorted({layout.cell(variant).name for variant in variants if layout.cell(variant).bbox().empty()})
if empty:
    fail(f"PCells drawn empty: {', '.join(empty)}")

# gate bars, source and drain straps
for kind, row_index, x0, params in bodies:
    if kind != "nmos":
        continue
    base = row_y[row_index]
    width, fingers = params
    first, last = x0 + 0.34, x0 + 0.34 + FINGER_PITCH * (fingers - 1) + 0.13
    for finger in range(fingers):
        fx = x0 + 0.34 + FINGER_PITCH * finger
        rect(POLY, fx, base + 4.1, fx + 0.13, base + 4.63)
        rect(CONT, fx - 0.015, base + 4.70, fx + 0.145, base + 4.86)
    rect(POLY, first - 0.1, base + 4.63, last + 0.1, base + 4.93)
    rect(METAL[1], first - 0.08, base + 4.65, last + 0.08, base + 4.91)
    for index in range(fingers + 1):
        sx = strip_x(x0, index)
        for vy in ((0.4, 0.9, 1.4) if index % 2 == 0 else (2.6, 3.1, 3.6)):
            rect(METAL[1], sx - 0.115, base + vy - 0.15, sx + 0.115, base + vy + 0.15)
            via(1, sx, base + vy)
    rect(METAL[2], strip_x(x0, 0) - 0.145, base + 0.2, strip_x(x0, fingers) + 0.145, base + 1.6)
for row_index, x1, x2 in drains:
    rect(METAL[2], x1 - 0.145, row_y[row_index] + 2.4, x2 + 0.145, row_y[row_index] + 3.8)

# stubs on metal2 from each pin to its track
for net, x, y0, row, up, level in pins:
    ty = track_y(zone_of(row, up), net)
    start = row_y[row] + y0
    if level == 1:
        via(1, x, start)
    edge = 0.145 if ty > start else -0.145
    rect(METAL[2], x - STUB / 2, start - edge, x + STUB / 2, ty + edge)
    via(2, x, ty)

for zone, items in tracks.items():
    for x1, x2, net in items:
        ty = track_y(zone, net)
        rect(METAL[3], x1, ty - width_of[net] / 2, x2, ty + width_of[net] / 2)

for net, x in trunks.items():
    ys = [track_y(zone, net) for zone in nets_groups[net]]
    width = width_of[net]
    rect(METAL[4], x - width / 2, min(ys) - 0.2, x + width / 2, max(ys) + 0.2)
    for ty in ys:
        for dx in ([0.0] if width < 1 else [-0.3, 0.3]):
            via(3, x + dx, ty)

# via stacks to topmetal1, and on to topmetal2 for the references
tops = defaultdict(list)
for zone, net, x, to_top in stacks:
    ty = track_y(zone, net)
    for dx in (-0.24, 0.24):
        for dy in (-0.24, 0.24):
            via(3, x + dx, ty + dy)
            via(4, x + dx, ty + dy)
    rect(METAL[4], x - 0.6, ty - 0.6, x + 0.6, ty + 0.6)
    rect(METAL[5], x - 0.75, ty - 0.75, x + 0.75, ty + 0.75)
    via(5, x, ty, 0.42)
    rect(METAL[6], x - 1.05, ty - 1.05, x + 1.05, ty + 1.05)
    if to_top:
        via(6, x, ty, 0.9)
    tops[(net, x)].append(ty)

# topmetal2 columns over the pairs: the high reference's joined by a bar below
# the pair rows, the low reference's by a bar over the first pair row. The
# columns of the two references interleave 13.14 um and 13.36 um apart and run
# side by side for 79 um, so TM2.bR (5 um beside a line over 5 um wide with
# more than 50 um of parallel run) sets their width: 8 um leaves 5.14 um.
COLUMN = 8.0
WIDE_SPACE = 5.0
pair_rows = [r for r, (kind, _) in enumerate(ROWS) if kind == "pairs"]
high_top = max(ty for (net, _), ys in tops.items() if net == "VREFH" for ty in ys) + 1.05
low_bar = row_y[pair_rows[0]] + 0.5
columns_tm2 = {"VREFH": [], "VREFL": []}
for (net, x), ys in tops.items():
    if net == "VREFH":
        columns_tm2[net].append((x, COLUMN, BAR - 0.5, max(ys) + 1.05))
    elif net == "VREFL":
        columns_tm2[net].append((x, COLUMN, min(ys) - 1.05, low_bar + BAR))
for x, width, y1, y2 in columns_tm2["VREFH"] + columns_tm2["VREFL"]:
    rect(METAL[7], x - width / 2, y1, x + width / 2, y2)
spines = sorted((x, width) for net in columns_tm2 for x, width, _, _ in columns_tm2[net])
gap = min(x2 - w2 / 2 - x1 - w1 / 2 for (x1, w1), (x2, w2) in zip(spines, spines[1:]))
if gap < WIDE_SPACE:
    fail(f"the reference columns on topmetal2 are {gap:.2f} um apart, under {WIDE_SPACE} um")
x_first = min(x - width / 2 for x, width in spines)
x_last = max(x + width / 2 for x, width in spines)
rect(METAL[7], x_first, 0.5, x_last, BAR)
rect(METAL[7], x_first, low_bar, x_last, low_bar + BAR)
if low_bar - high_top < 2.0:
    fail("the low reference's bar is too close to the high reference's columns")

# each source node's topmetal1 strap over its own row, as tall as the
# reference stacks beside it allow, with fingers up to its own stacks
straps = {}
for row_index, (kind, group) in enumerate(ROWS):
    if kind != "pairs" or not str(group).startswith("s"):
        continue
    below = [track_y(zone, net) + 1.05 for zone, net, _, up in stacks if up and zone == zone_of(row_index, False)]
    above = [track_y(zone, net) - 1.05 for zone, net, _, up in stacks if up and zone == 3 * row_index]
    y1, y2 = max(below) + 1.7, min(above) - 1.7
    xs = [x for (net, x) in tops if net == group]
    rect(METAL[6], min(xs) - 1.05, y1, max(xs) + 1.05, y2)
    for x in xs:
        rect(METAL[6], x - 1.05, y1, x + 1.05, max(tops[(group, x)]) + 1.05)
    straps[group] = (max(xs) - min(xs), y2 - y1)

# lumped rail resistance, half a bar or strap and the longest column
bar_half = SHEET[7] * (x_last - x_first) / 2 / (BAR - 0.5)
for net, spines in columns_tm2.items():
    column = max(SHEET[7] * (y2 - y1) / width for _, width, y1, y2 in spines)
    print(f"{net}: {bar_half:.3f} ohm half bar, {column:.3f} ohm column")
for net, (length, width) in straps.items():
    print(f"{net}: {SHEET[6] * length / 2 / width:.3f} ohm half strap, {width:.2f} um wide")

# substrate ring, and a ptap strip under each pair row
x_left = min([x1 for items in tracks.values() for x1, _, _ in items] + [-1.0, x_first]) - 1.0
x_right = max([x2 for items in tracks.values() for _, x2, _ in items] + [x_last]) + 1.0
x_right = max(x_right, max(x + (2.0 if kind == "rppd" else 0.3 + FINGER_PITCH * params[1])
                           for kind, _, x, params in bodies) + 1.0)
sides = [(x_left - RING, -RING, x_right + RING, 0), (x_left - RING, height, x_right + RING, height + RING),
         (x_left - RING, 0, x_left, height), (x_right, 0, x_right + RING, height)]
strips = [(x_left, row_y[r] - 1.7, x_right, row_y[r] - 0.9) for r in pair_rows]
for x1, y1, x2, y2 in sides + strips:
    rect(ACTIV, x1, y1, x2, y2)
    rect(PSD, x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
    rect(METAL[1], x1, y1 + 0.05 * (y2 - y1 < 1), x2, y2 - 0.05 * (y2 - y1 < 1))
for x1, y1, x2, y2 in sides[:2] + strips:
    cx = x1 + 0.3
    while cx + 0.46 < x2:
        rect(CONT, cx, (y1 + y2) / 2 - 0.08, cx + 0.16, (y1 + y2) / 2 + 0.08)
        cx += 0.5
for x1, _, x2, _ in sides[2:]:
    cy = 0.3
    while cy + 0.46 < height:
        rect(CONT, (x1 + x2) / 2 - 0.08, cy, (x1 + x2) / 2 + 0.08, cy + 0.16)
        cy += 0.5

# ports, labelled in the subcircuit's order
gates = [f"b{bit}" for bit in range(1, 11)] + ["term"]
for k in (8, 9, 10):
    gates += [f"t{k}_{j}" for j in range(5)] + [f"h{k}"]
label(7, "VREFH", x_first, 0.5, x_last, BAR)
label(7, "VREFL", x_first, low_bar, x_last, low_bar + BAR)
for port in ["n10"] + [name for gate in gates for name in (gate, gate + "b")]:
    zone = min(nets_groups[port])
    x1, x2, _ = next(item for item in tracks[zone] if item[2] == port)
    ty = track_y(zone, port)
    label(3, port, x1, ty - width_of[port] / 2, x2, ty + width_of[port] / 2)
label(1, "VSS", x_left - RING, -RING, x_left, 0)

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
box = top.dbbox()
print(f"pamlad_core: {box.width():.1f} x {box.height():.1f} um, {box.width() * box.height():.0f} um2, "
      f"{sum(kind == 'rppd' for kind, *_ in bodies)} rppd, {sum(kind == 'nmos' for kind, *_ in bodies)} nmos, {OUTPUT}")
