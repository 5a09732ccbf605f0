import os
import pya

output = os.environ.get("BRAMP_ARRAY_GDS", "build/layout/bramp_array.gds")

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("bramp_array")

ACTIV = layout.layer(1, 0)
POLY = layout.layer(5, 0)
CONT = layout.layer(6, 0)
METAL1 = layout.layer(8, 0)
VIA1 = layout.layer(19, 0)
METAL2 = layout.layer(10, 0)
VIA2 = layout.layer(29, 0)
METAL3 = layout.layer(30, 0)
NWELL = layout.layer(31, 0)
THICK_OX = layout.layer(44, 0)
PINS = {METAL1: (layout.layer(8, 2), layout.layer(8, 25)),
        METAL3: (layout.layer(30, 2), layout.layer(30, 25))}


def box(layer, x0, y0, x1, y1):
    top.shapes(layer).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def label(layer, name, x0, y0, x1, y1):
    pin, text = PINS[layer]
    box(pin, x0, y0, x1, y1)
    top.shapes(text).insert(pya.DText(name, pya.DTrans((x0 + x1) / 2, (y0 + y1) / 2)))


def via1(x, y):
    box(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def via2(x, y):
    box(VIA2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


# pcell variants, drawn one at a time and reused
devices = {}


def device(width, length, fingers):
    key = (width, length, fingers)
    if key not in devices:
        cell = layout.create_cell("pmosHV", "SG13_dev",
                                  {"w": f"{width:g}u", "l": f"{length:g}u", "ng": str(fingers)})
        contacts = sorted({round(s.bbox().center().x * layout.dbu, 3)
                           for s in cell.shapes(METAL1).each()})
        gates = sorted((round(s.bbox().left * layout.dbu, 3), round(s.bbox().right * layout.dbu, 3))
                       for s in cell.shapes(POLY).each())
        activ = cell.bbox_per_layer(ACTIV).to_dtype(layout.dbu)
        assert len(contacts) == fingers + 1 and len(gates) == fingers
        devices[key] = (cell, contacts, gates, activ.right, activ.top)
    return devices[key]


def place(width, length, fingers, x, y):
    cell, contacts, gates, end, height = device(width, length, fingers)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))
    return [x + c for c in contacts], [(x + a, x + b) for a, b in gates], x + end, height


# row geometry, relative to the bottom of a row's diffusion
TRACK_Y = [1.2 + 0.6 * i for i in range(8)]
AVDD_Y = 6.1
GATE_Y = -0.6
TIE_Y = 2.55
ROW_PITCH = 8.0
SLOT_PITCH = 35.0
UNIT_FINGERS = 4
SOURCE_L = 8.0
CASCODE_L = 1.0
SWITCH_L = 0.45
FINGER_W = 0.5

# cells: name, source fingers, switch width, switch line
cells = [(f"unary{k}", 32, 1.0, k) for k in range(31)]
cells += [(f"binary{k}", 2 ** k, 0.5 if k < 4 else 1.0, 31 + k) for k in range(5)]
fingers_of = {name: fingers for name, fingers, *_rest in cells}

# placement of the source units
# A unit at (column c, row r) has its twin at (7 - c, -r), so every cell's centroid is the array
# centre. Unary cells fill mirrored row pairs p and -p, two a pair, and the thermometer lines take
# the pairs in an order that keeps the running sum of p squared, less its mean, near zero.
units = {}
tail_row = {}
pairs = list(range(1, 17))
order = []
running = 0.0
mean = sum(p * p for p in pairs) / len(pairs)
while pairs:
    best = min(pairs, key=lambda p: abs(running + p * p - mean))
    pairs.remove(best)
    order.append(best)
    running += best * best - mean
positions = []
for p in order:
    positions.append((p, (0, 2, 4, 6)))
    if p != 16:
        positions.append((-p, (6, 4, 2, 0)))
for k, (p, columns) in enumerate(positions[:31]):
    name = f"unary{k}"
    row = abs(p)
    if p > 0:
        upper, lower = columns, tuple(7 - c for c in columns)
    else:
        upper, lower = tuple(7 - c for c in columns), columns
    for c in upper:
        units[(c, row)] = name
    for c in lower:
        units[(c, -row)] = name
    tail_row[name] = row if p > 0 else -row
for c in (0, 1, 6, 7):
    units[(c, 0)] = "binary4"
tail_row["binary4"] = -16
for c in (2, 5):
    units[(c, 0)] = "binary3"
for name in ("binary0", "binary1", "binary2", "binary3"):
    tail_row[name] = 0

ROWS = range(-17, 18)
COLUMNS = range(-1, 9)
X_AVDD = 0.0
X_VBP = 2.0
X_TAP = 4.0
X_SLOT = 8.0
X_CHANNEL = X_SLOT + len(COLUMNS) * SLOT_PITCH + 1.0
CHANNEL_PITCH = 0.6
channel = [name for name, *_rest in cells if name in tail_row and name not in
           ("binary0", "binary1", "binary2", "binary3")]
channel_x = {name: X_CHANNEL + 0.6 + CHANNEL_PITCH * i for i, name in enumerate(channel)}
X_TAIL = X_CHANNEL + 1.2 + CHANNEL_PITCH * len(channel)
X_VCP = X_TAIL + 0.5
X_TAIL_DEVICES = X_TAIL + 2.5
X_OUT = X_TAIL_DEVICES + 55.0
X_DUMP = X_OUT + 2.5
STRAP = 1.0


def row_y(row):
    return (row + 17) * ROW_PITCH + 1.0


# wiring collected per row: track segments and their taps
segments = {}


def tap(row, track, net, x):
    segments.setdefault((row, track, net), []).append(x)


def riser(x, y_bottom, y_top):
    box(METAL1, x - 0.15, y_bottom, x + 0.15, y_top + 0.145)
    via1(x, y_top)


def gate_bar(gates, y, extend_to=None):
    left, right = gates[0][0], gates[-1][1]
    for a, b in gates:
        box(POLY, a, y - 0.4, b, y - 0.18)
    box(POLY, left, y - 0.8, right, y - 0.4)
    for a, b in gates:
        middle = (a + b) / 2
        box(CONT, middle - 0.08, y - 0.68, middle + 0.08, y - 0.52)
    box(METAL1, left, y + GATE_Y - 0.13, extend_to if extend_to else right, y + GATE_Y + 0.13)


finger_centres = {}


def source_unit(name, fingers, x, row):
    y = row_y(row)
    contacts, gates, end, height = place(fingers * FINGER_W, SOURCE_L, fingers, x, y)
    finger_centres.setdefault(name, []).extend(((a + b) / 2, y) for a, b in gates)
    for k, xc in enumerate(contacts):
        if k % 2 == 0 or name is None:
            riser(xc, y, y + AVDD_Y)
        else:
            riser(xc, y, y + TRACK_Y[track_of(row, name)])
            tap(row, track_of(row, name), name, xc)
    if name is None:
        # dummy gates are tied off to avdd
        gate_bar(gates, y, extend_to=end + 0.65)
        box(METAL1, end + 0.35, y + GATE_Y - 0.13, end + 0.65, y + AVDD_Y + 0.145)
        via1(end + 0.5, y + AVDD_Y)
    else:
        gate_bar(gates, y)
        for a, b in gates:
            via1(a + 2.0, y + GATE_Y)
    return end


# tracks: the cells of a row in order of appearance, then tail, out and dump
row_tracks = {}


def track_of(row, name):
    names = row_tracks.setdefault(row, [])
    if name not in names:
        names.append(name)
        assert len(names) <= 5
    return names.index(name)


TAIL_TRACK, OUT_TRACK, DUMP_TRACK = 5, 6, 7

# source array
for row in ROWS:
    y = row_y(row)
    for column in COLUMNS:
        x = X_SLOT + (column + 1) * SLOT_PITCH
        if row == 0 and column in (3, 4):
            continue
        source_unit(units.get((column, row)), UNIT_FINGERS, x, row)

    # well tie, a strip under the tracks of every row
    box(ACTIV, X_TAP, y + TIE_Y - 0.25, X_DUMP + 1.0, y + TIE_Y + 0.25)
    tie_points = [X_TAP + 0.3, X_TAIL + 1.75, X_OUT - 1.25]
    tie_points += [X_SLOT + (c + 1) * SLOT_PITCH + 4.34 for c in COLUMNS if row != 0 or c not in (3, 4)]
    for xt in tie_points:
        box(CONT, xt - 0.08, y + TIE_Y - 0.08, xt + 0.08, y + TIE_Y + 0.08)
        riser(xt, y + TIE_Y - 0.15, y + AVDD_Y)

    # avdd and vbp rails to their straps
    x_end = X_SLOT + len(COLUMNS) * SLOT_PITCH
    box(METAL2, X_AVDD, y + AVDD_Y - 0.3, X_DUMP + 1.0, y + AVDD_Y + 0.3)
    for dx in (0.25, 0.75):
        via2(X_AVDD + dx, y + AVDD_Y)
    if abs(row) < 17:
        box(METAL2, X_VBP, y + GATE_Y - 0.15, x_end, y + GATE_Y + 0.15)
        for dx in (0.25, 0.75):
            via2(X_VBP + dx, y + GATE_Y)

# the two centre slots: 4, 2, 1, 2 and 4 lsb fingers about the array centre
unit_length = device(UNIT_FINGERS * FINGER_W, SOURCE_L, UNIT_FINGERS)[3]
x_left = X_SLOT + 4 * SLOT_PITCH
x_right = X_SLOT + 5 * SLOT_PITCH + unit_length
centre_units = [("binary2", 2), ("binary1", 1), ("binary0", 1), ("binary1", 1), ("binary2", 2)]
lengths = [device(f * FINGER_W, SOURCE_L, f)[3] for _name, f in centre_units]
gap = round((x_right - x_left - sum(lengths)) / (len(lengths) - 1), 3)
x = x_left
for (name, fingers), length in zip(centre_units, lengths):
    source_unit(name, fingers, x, 0)
    x += length + gap

# every cell's source fingers share the array centre
centre_x = X_SLOT + 4.5 * SLOT_PITCH + unit_length / 2
for name, *_rest in cells:
    points = finger_centres[name]
    assert len(points) == fingers_of[name]
    mean_x = sum(p[0] for p in points) / len(points)
    mean_y = sum(p[1] for p in points) / len(points)
    assert abs(mean_x - centre_x) < 0.01 and abs(mean_y - row_y(0)) < 0.01, (name, mean_x, mean_y)

# tails: cascode and switch pair of each cell, at the end of its row
tails = {}
for name, fingers, switch_w, line in cells:
    tails.setdefault(tail_row[name], []).append((name, fingers, switch_w, line))
for row, group in tails.items():
    y = row_y(row)
    x = X_TAIL_DEVICES
    vcp_right = None
    for name, fingers, switch_w, line in sorted(group, key=lambda g: -g[1]):
        contacts, gates, end, height = place(fingers * FINGER_W, CASCODE_L, fingers, x, y)
        for k, xc in enumerate(contacts):
            if k % 2 == 0:
                riser(xc, y, y + TRACK_Y[track_of(row, name)])
                tap(row, track_of(row, name), name, xc)
            else:
                riser(xc, y, y + TRACK_Y[TAIL_TRACK])
                tap(row, TAIL_TRACK, "tail" + name, xc)
        gate_bar(gates, y, extend_to=gates[-1][1] + 0.45)
        for a, b in gates[:-1][::4]:
            via1(b + 0.19, y + GATE_Y)
        via1(gates[-1][1] + 0.25, y + GATE_Y)
        vcp_right = gates[-1][1] + 0.45
        x = end + 1.5
        for port, track in ((f"sw{line}", OUT_TRACK), (f"swb{line}", DUMP_TRACK)):
            contacts, gates, end, height = place(switch_w, SWITCH_L, 1, x, y)
            riser(contacts[0], y, y + TRACK_Y[TAIL_TRACK])
            tap(row, TAIL_TRACK, "tail" + name, contacts[0])
            riser(contacts[1], y, y + TRACK_Y[track])
            tap(row, track, "out" if track == OUT_TRACK else "dump", contacts[1])
            gate_bar(gates, y)
            a, b = gates[0]
            label(METAL1, port, a, y + GATE_Y - 0.13, b, y + GATE_Y + 0.13)
            x = end + 1.5
        x += 0.5
    assert x < X_OUT - 1.0
    box(METAL2, X_VCP - 0.5, y + GATE_Y - 0.15, vcp_right, y + GATE_Y + 0.15)
    via2(X_VCP, y + GATE_Y)
    tap(row, OUT_TRACK, "out", X_OUT)
    tap(row, DUMP_TRACK, "dump", X_DUMP)

# the channel joins each cell's rows
for name, x in channel_x.items():
    rows = sorted({r for (c, r), n in units.items() if n == name} | {tail_row[name]})
    for row in rows:
        tap(row, track_of(row, name), name, x)
        via2(x, row_y(row) + TRACK_Y[track_of(row, name)])
    box(METAL3, x - 0.15, row_y(rows[0]) + TRACK_Y[track_of(rows[0], name)] - 0.15,
        x + 0.15, row_y(rows[-1]) + TRACK_Y[track_of(rows[-1], name)] + 0.15)

# tracks
for (row, track, net), xs in segments.items():
    y = row_y(row) + TRACK_Y[track]
    box(METAL2, min(xs) - 0.15, y - 0.15, max(xs) + 0.15, y + 0.15)
spans = {}
for (row, track, net), xs in segments.items():
    for other, (a, b) in spans.get((row, track), {}).items():
        assert max(xs) < a - 0.5 or min(xs) > b + 0.5, (row, track, net, other)
    spans.setdefault((row, track), {})[net] = (min(xs), max(xs))

# straps and their vias
y_bottom = row_y(ROWS[0]) - 1.0
y_top = row_y(ROWS[-1]) + AVDD_Y + 0.3
for x, name in ((X_AVDD, "avdd"), (X_VBP, "vbp"), (X_VCP - 0.5, "vcp"), (X_OUT - 0.5, "out"),
                (X_DUMP - 0.5, "dump")):
    box(METAL3, x, y_bottom, x + STRAP, y_top)
    label(METAL3, name, x, y_top - 2.0, x + STRAP, y_top)
for row in ROWS:
    if row in tails:
        y = row_y(row)
        via2(X_OUT, y + TRACK_Y[OUT_TRACK])
        via2(X_DUMP, y + TRACK_Y[DUMP_TRACK])

# more contacts on the tie strips, wherever the risers leave room, to keep every part of a strip
# within 6 um of a contact
metal1 = pya.Region(top.begin_shapes_rec(METAL1))
for row in ROWS:
    y = row_y(row) + TIE_Y
    x = X_TAP + 4.0
    while x < X_DUMP:
        pad = pya.DBox(x - 0.13, y - 0.18, x + 0.13, y + 0.18)
        keepout = pya.Region(pad.enlarged(0.2, 0.2).to_itype(layout.dbu))
        if (keepout & metal1).is_empty():
            box(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
            box(METAL1, pad.left, pad.bottom, pad.right, pad.top)
            x += 4.0
        else:
            x += 0.1

# one well and one thick-oxide region over the array
box(NWELL, X_AVDD - 1.0, y_bottom, X_DUMP + 2.0, y_top)
box(THICK_OX, X_AVDD - 1.0, y_bottom, X_DUMP + 2.0, y_top)

os.makedirs(os.path.dirname(output), exist_ok=True)
layout.write(output)
bbox = top.dbbox()
print(f"bramp_array: {bbox.width():.1f} um by {bbox.height():.1f} um, {len(devices)} device variants")
