import json
import os
import pya

output = os.environ.get("BRAMP_ARRAY_GDS", "build/layout/bramp_array.gds")
network_output = os.path.splitext(output)[0] + ".avdd.json"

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
VIA3 = layout.layer(49, 0)
METAL4 = layout.layer(50, 0)
METAL5 = layout.layer(67, 0)
TOP_METAL1 = layout.layer(126, 0)
TOP_METAL2 = layout.layer(134, 0)
NWELL = layout.layer(31, 0)
PSD = layout.layer(14, 0)
THICK_OX = layout.layer(44, 0)
PINS = {METAL1: (layout.layer(8, 2), layout.layer(8, 25)),
        METAL3: (layout.layer(30, 2), layout.layer(30, 25)),
        METAL4: (layout.layer(50, 2), layout.layer(50, 25))}
FILLER = {layer: layout.layer(number, 22) for layer, number in
          ((ACTIV, 1), (POLY, 5), (METAL1, 8), (METAL2, 10), (METAL3, 30), (METAL4, 50), (METAL5, 67),
           (TOP_METAL1, 126), (TOP_METAL2, 134))}


def box(layer, x0, y0, x1, y1):
    top.shapes(layer).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def label(layer, name, x0, y0, x1, y1):
    pin, text = PINS[layer]
    box(pin, x0, y0, x1, y1)
    top.shapes(text).insert(pya.DText(name, pya.DTrans((x0 + x1) / 2, (y0 + y1) / 2)))


via1_rows = {}


def via1(x, y):
    box(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    via1_rows.setdefault(round(y, 3), []).append(x)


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
TIE_TOP = 3.3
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
X_AVDD_RIGHT = X_DUMP + 1.5
X_EDGE = X_AVDD_RIGHT + 3.0
STRAP = 1.0
RIGHT_STRAP = 2.0
GRID_STRAP = 6.0
BUS = 4.0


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
avdd_sinks = []


def source_unit(name, fingers, x, row):
    y = row_y(row)
    contacts, gates, end, height = place(fingers * FINGER_W, SOURCE_L, fingers, x, y)
    finger_centres.setdefault(name, []).extend(((a + b) / 2, y) for a, b in gates)
    for k, xc in enumerate(contacts):
        if k % 2 == 0 or name is None:
            riser(xc, y, y + AVDD_Y)
            fed = (0 <= k - 1 < fingers) + (k < fingers)
            if name is not None and k % 2 == 0:
                avdd_sinks.append({"row": row, "x": round(xc, 3), "cell": name, "fingers": fed})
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

    # well tie, a strip under the tracks of every row, drawn 1 um tall for the diffusion density
    box(ACTIV, X_TAP, y + TIE_Y - 0.25, X_DUMP + 1.0, y + TIE_TOP)
    tie_points = [X_TAP + 0.3, X_TAIL + 1.75, X_OUT - 1.25]
    tie_points += [X_SLOT + (c + 1) * SLOT_PITCH + 4.34 for c in COLUMNS if row != 0 or c not in (3, 4)]
    for xt in tie_points:
        box(CONT, xt - 0.08, y + TIE_Y - 0.08, xt + 0.08, y + TIE_Y + 0.08)
        riser(xt, y + TIE_Y - 0.15, y + AVDD_Y)

    # avdd and vbp rails to their straps
    x_end = X_SLOT + len(COLUMNS) * SLOT_PITCH
    box(METAL2, X_AVDD, y + AVDD_Y - 0.3, X_AVDD_RIGHT + RIGHT_STRAP, y + AVDD_Y + 0.3)
    for dx in (0.25, 0.75):
        via2(X_AVDD + dx, y + AVDD_Y)
    for dx in (0.25, 0.75, 1.25, 1.75):
        via2(X_AVDD_RIGHT + dx, y + AVDD_Y)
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
for x, name in ((X_VBP, "vbp"), (X_VCP - 0.5, "vcp"), (X_OUT - 0.5, "out"), (X_DUMP - 0.5, "dump")):
    box(METAL3, x, y_bottom, x + STRAP, y_top)
    label(METAL3, name, x, y_top - 2.0, x + STRAP, y_top)

# avdd mesh
# Every row's rail is fed from both ends and from a Metal3 strap over each gap between grid columns,
# and every strap is joined to a Metal4 bus at the top and at the bottom, each bus carrying an avdd
# pin. Each part is recorded for layout/avdd_drop.py, the drop estimate.
network = {"wires": {}, "vias": [], "sinks": avdd_sinks, "pins": [], "row_y": {}}


def wire(key, layer, x0, y0, x1, y1):
    box(layer, x0, y0, x1, y1)
    network["wires"][key] = {"layer": {METAL2: "Metal2", METAL3: "Metal3", METAL4: "Metal4"}[layer],
                             "box": [round(v, 3) for v in (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))]}


def via_group(kind, lower, upper, points):
    for x, y in points:
        box(kind, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    xs = [x for x, _ in points]
    ys = [y for _, y in points]
    network["vias"].append({"layer": {VIA2: "Via2", VIA3: "Via3"}[kind], "lower": lower, "upper": upper,
                            "count": len(points), "x": round(sum(xs) / len(xs), 3),
                            "y": round(sum(ys) / len(ys), 3)})


gap = SLOT_PITCH - unit_length
strap_x = {"left": (X_AVDD, X_AVDD + STRAP), "right": (X_AVDD_RIGHT, X_AVDD_RIGHT + RIGHT_STRAP)}
for k in range(1, len(COLUMNS)):
    middle = X_SLOT + k * SLOT_PITCH - gap / 2
    strap_x[f"grid{k}"] = (middle - GRID_STRAP / 2, middle + GRID_STRAP / 2)
bus_y = {"bottom": (y_bottom, y_bottom + BUS), "top": (y_top - BUS, y_top)}
for name, (a, b) in strap_x.items():
    box(METAL3, a, y_bottom, b, y_top)
    network["wires"][name] = {"layer": "Metal3", "box": [round(a, 3), round(y_bottom, 3), round(b, 3), round(y_top, 3)]}
for row in ROWS:
    y = row_y(row) + AVDD_Y
    network["row_y"][row] = round(y, 3)
    network["wires"][f"rail{row}"] = {"layer": "Metal2", "box": [X_AVDD, round(y - 0.3, 3),
                                                                 round(X_AVDD_RIGHT + RIGHT_STRAP, 3), round(y + 0.3, 3)]}
    network["vias"].append({"layer": "Via2", "lower": f"rail{row}", "upper": "left", "count": 2,
                            "x": X_AVDD + 0.5, "y": round(y, 3)})
    network["vias"].append({"layer": "Via2", "lower": f"rail{row}", "upper": "right", "count": 4,
                            "x": round(X_AVDD_RIGHT + 1.0, 3), "y": round(y, 3)})
    for name, (a, b) in strap_x.items():
        if name.startswith("grid"):
            # no Via2 on a riser's Via1
            points = [(a + 0.25 + 0.5 * i, y) for i in range(int(GRID_STRAP / 0.5))]
            points = [(x, y) for x, y in points if all(abs(x - v) > 0.45 for v in via1_rows.get(round(y, 3), []))]
            via_group(VIA2, f"rail{row}", name, points)
for side, (a, b) in bus_y.items():
    wire(side, METAL4, X_AVDD, a, X_AVDD_RIGHT + RIGHT_STRAP, b)
    label(METAL4, "avdd", X_AVDD, a, X_AVDD_RIGHT + RIGHT_STRAP, b)
    network["pins"].append(side)
    for name, (left, right) in strap_x.items():
        points = [(x, y) for x in [left + 0.25 + 0.5 * i for i in range(int((right - left) / 0.5))]
                  for y in [a + 0.25 + 0.5 * j for j in range(int(BUS / 0.5))]]
        via_group(VIA3, name, side, points)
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
box(NWELL, X_AVDD - 1.0, y_bottom, X_EDGE, y_top)
box(THICK_OX, X_AVDD - 1.0, y_bottom, X_EDGE, y_top)

# fill
# Tiles on a lattice of the grid's pitch, centred on the array centre and cut back from the drawn
# shapes by the kit's filler spacings, so every unit and its twin see the same diffusion and poly
# fill. Metal1 and Metal2 fill stay 0.3 um outside the devices' implant. Magic does not extract
# the filler layers.
def region(layer):
    return pya.Region(top.begin_shapes_rec(layer)).merged()


def microns(value):
    return int(round(value / layout.dbu))


def lattice(pitch_x, pitch_y, tile_x, tile_y, offset_x=0.0, offset_y=0.0):
    tiles = pya.Region()
    centre_y = row_y(0)
    k_range = range(int((X_AVDD - 2 - centre_x) / pitch_x) - 1, int((X_EDGE + 2 - centre_x) / pitch_x) + 2)
    j_range = range(int((y_bottom - 2 - centre_y) / pitch_y) - 1, int((y_top + 2 - centre_y) / pitch_y) + 2)
    for k in k_range:
        for j in j_range:
            x = centre_x + offset_x + k * pitch_x
            y = centre_y + offset_y + j * pitch_y
            corners = [round(v / 0.005) * 0.005 for v in (x - tile_x / 2, y - tile_y / 2, x + tile_x / 2, y + tile_y / 2)]
            tiles.insert(pya.DBox(*corners).to_itype(layout.dbu))
    return tiles


def fill(layer, allowed, tiles, min_width):
    shapes = (allowed & tiles).sized(-microns(min_width / 2)).sized(microns(min_width / 2)) & allowed
    top.shapes(FILLER[layer]).insert(shapes)
    return shapes


block = pya.Region(pya.DBox(X_AVDD - 1.0, y_bottom, X_EDGE, y_top).to_itype(layout.dbu))
well_inside = block.sized(-microns(1.1))
devices_keepout = region(PSD).sized(microns(0.3))
front = region(ACTIV) + region(POLY) + region(CONT) + region(PSD)
poly_fill = fill(POLY, well_inside - front.sized(microns(1.1)),
                 lattice(SLOT_PITCH, ROW_PITCH, 1.4, 1.4, SLOT_PITCH / 2, 5.0), 0.7)
activ_allowed = (well_inside - region(ACTIV).sized(microns(0.42))
                 - (region(CONT) + region(POLY) + poly_fill).sized(microns(1.1)))
fill(ACTIV, activ_allowed, lattice(5.0, ROW_PITCH, 4.4, 7.0), 1.0)

# the layers above the avdd buses stay clear for the vias that reach the pins
metal_inside = block.sized(-microns(0.5))
buses = pya.Region()
for a, b in bus_y.values():
    buses.insert(pya.DBox(X_AVDD, a, X_AVDD_RIGHT + RIGHT_STRAP, b).to_itype(layout.dbu))
for layer, tile_x, tile_y, keepout in ((METAL1, 4.4, 2.065, devices_keepout), (METAL2, 4.0, 2.065, devices_keepout),
                                       (METAL3, 3.0, 1.465, None), (METAL4, 3.6, 1.8, None),
                                       (METAL5, 3.6, 1.8, buses.sized(microns(1.0)))):
    allowed = metal_inside - region(layer).sized(microns(0.42))
    if keepout is not None:
        allowed -= keepout
    fill(layer, allowed, lattice(5.0, ROW_PITCH / 3, tile_x, tile_y), 1.0)
for layer in (TOP_METAL1, TOP_METAL2):
    fill(layer, block.sized(-microns(3.0)) - buses.sized(microns(3.0)),
         lattice(SLOT_PITCH / 4, ROW_PITCH, 5.0, 5.0), 4.99)

os.makedirs(os.path.dirname(output), exist_ok=True)
layout.write(output)
with open(network_output, "w") as handle:
    json.dump(network, handle, indent=1)
bbox = top.dbbox()
print(f"bramp_array: {bbox.width():.1f} um by {bbox.height():.1f} um, {len(devices)} device variants")
