"""Static avdd drop in the drawn array and what it does to the transfer.

Reads the avdd network that layout/bramp_array.py writes beside the GDS (build/layout/
bramp_array.avdd.json): wires as drawn rectangles, via groups with their counts, the source
contacts that draw the fingers' current, and the pins. Each wire is cut at every point where a via,
a contact or a pin lands, and each piece is a resistor of its sheet resistance times its length over
its width. The nodes' drops below the pins are solved, every source cell's current falls by gm/Id
times the mean drop at its fingers' source contacts, and the 10-bit transfer gives INL, DNL and the
full-scale shift. Extraction here is capacitance only, so this estimate stands in for a simulation.
"""

import argparse
import json
import os
import sys

# one BLAS thread, as the machine is shared
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")
import numpy as np  # noqa: E402

# the kit's extraction tech file, typical and high-end corners
SHEET_OHM = {"typical": {"Metal2": 0.088, "Metal3": 0.088, "Metal4": 0.088},
             "maximum": {"Metal2": 0.103, "Metal3": 0.103, "Metal4": 0.103}}
VIA_OHM = {"typical": {"Via2": 9.0, "Via3": 9.0}, "maximum": {"Via2": 20.0, "Via3": 20.0}}
LSB_UA = 0.244
UNARY_LINES = 31
BINARY_BITS = 5


class NetworkError(Exception):
    pass


def axis_of(box):
    x0, y0, x1, y1 = box
    if x1 <= x0 or y1 <= y0:
        raise NetworkError(f"empty wire {box}")
    return (0, y1 - y0) if x1 - x0 >= y1 - y0 else (1, x1 - x0)


def along(box, x, y, name):
    x0, y0, x1, y1 = box
    if not (x0 - 1e-6 <= x <= x1 + 1e-6 and y0 - 1e-6 <= y <= y1 + 1e-6):
        raise NetworkError(f"point ({x}, {y}) is off wire {name}")
    return round(x if axis_of(box)[0] == 0 else y, 4)


def solve(network, corner="typical", feed="pins"):
    """Drop in volts at every sink, for currents of LSB_UA a finger."""
    wires = network["wires"]
    points = {name: set() for name in wires}
    for via in network["vias"]:
        for end in ("lower", "upper"):
            if via[end] not in wires:
                raise NetworkError(f"via on unknown wire {via[end]}")
            points[via[end]].add(along(wires[via[end]]["box"], via["x"], via["y"], via[end]))
    sinks = []
    for sink in network["sinks"]:
        name = f"rail{sink['row']}"
        if name not in wires:
            raise NetworkError(f"sink on unknown rail {name}")
        coordinate = along(wires[name]["box"], sink["x"], network["row_y"][str(sink["row"])], name)
        points[name].add(coordinate)
        sinks.append((name, coordinate, sink["fingers"] * LSB_UA * 1e-6))
    fixed = []
    for pin in network["pins"]:
        if pin not in wires:
            raise NetworkError(f"pin on unknown wire {pin}")
        box = wires[pin]["box"]
        if feed == "pins":
            fixed += [(pin, c) for c in points[pin]]
        elif feed == "centre":
            centre = along(box, (box[0] + box[2]) / 2, (box[1] + box[3]) / 2, pin)
            points[pin].add(centre)
            fixed.append((pin, centre))
        else:
            raise NetworkError(f"unknown feed {feed}")
    if not fixed or not sinks:
        raise NetworkError("a network needs a pin and a sink")

    index = {}
    for name in wires:
        for coordinate in sorted(points[name]):
            index[(name, coordinate)] = len(index)
    conductance = np.zeros((len(index), len(index)))

    def join(a, b, ohms):
        if ohms <= 0:
            raise NetworkError(f"resistance {ohms} between {a} and {b}")
        g = 1.0 / ohms
        i, j = index[a], index[b]
        conductance[i, i] += g
        conductance[j, j] += g
        conductance[i, j] -= g
        conductance[j, i] -= g

    for name, wire in wires.items():
        sheet = SHEET_OHM[corner][wire["layer"]]
        width = axis_of(wire["box"])[1]
        coordinates = sorted(points[name])
        for a, b in zip(coordinates, coordinates[1:]):
            join((name, a), (name, b), sheet * (b - a) / width)
    for via in network["vias"]:
        a = (via["lower"], along(wires[via["lower"]]["box"], via["x"], via["y"], via["lower"]))
        b = (via["upper"], along(wires[via["upper"]]["box"], via["x"], via["y"], via["upper"]))
        join(a, b, VIA_OHM[corner][via["layer"]] / via["count"])

    current = np.zeros(len(index))
    for name, coordinate, amps in sinks:
        current[index[(name, coordinate)]] += amps
    held = sorted({index[key] for key in fixed})
    free = [i for i in range(len(index)) if i not in set(held)]
    drop = np.zeros(len(index))
    drop[free] = np.linalg.solve(conductance[np.ix_(free, free)], current[free])
    return [drop[index[(name, coordinate)]] for name, coordinate, _ in sinks]


def cell_drops(network, drops):
    weighted = {}
    for sink, drop in zip(network["sinks"], drops):
        total, fingers = weighted.get(sink["cell"], (0.0, 0))
        weighted[sink["cell"]] = (total + drop * sink["fingers"], fingers + sink["fingers"])
    return {cell: total / fingers for cell, (total, fingers) in weighted.items()}


def transfer(errors):
    """INL and DNL in LSB against the endpoint line, and the full-scale shift, from relative cell errors."""
    unary = [32 * (1 + errors[f"unary{k}"]) for k in range(UNARY_LINES)]
    binary = [2 ** b * (1 + errors[f"binary{b}"]) for b in range(BINARY_BITS)]
    levels = np.array([sum(unary[:code >> BINARY_BITS]) + sum(binary[b] for b in range(BINARY_BITS) if code >> b & 1)
                       for code in range(1 << (BINARY_BITS + 5))])
    step = (levels[-1] - levels[0]) / (len(levels) - 1)
    inl = (levels - levels[0]) / step - np.arange(len(levels))
    dnl = np.diff(levels) / step - 1
    return float(np.max(np.abs(inl))), float(np.max(np.abs(dnl))), float(levels[-1] / (len(levels) - 1) - 1)


def estimate(network, gm_over_id, corner="typical", feed="pins"):
    drops = solve(network, corner, feed)
    means = cell_drops(network, drops)
    errors = {cell: -gm_over_id * drop for cell, drop in means.items()}
    missing = [f"unary{k}" for k in range(UNARY_LINES)] + [f"binary{b}" for b in range(BINARY_BITS)]
    missing = [cell for cell in missing if cell not in errors]
    if missing:
        raise NetworkError(f"no source contacts for {', '.join(missing)}")
    inl, dnl, full_scale = transfer(errors)
    unary = np.array([errors[f"unary{k}"] for k in range(UNARY_LINES)])
    unary_means = np.array([means[f"unary{k}"] for k in range(UNARY_LINES)])
    return {"drop_min_mv": 1e3 * min(drops), "drop_max_mv": 1e3 * max(drops),
            "unary_mean_drop_spread_mv": 1e3 * float(unary_means.max() - unary_means.min()),
            "unary_error_min_pct": 100 * float((unary - unary.mean()).min()),
            "unary_error_max_pct": 100 * float((unary - unary.mean()).max()),
            "inl_lsb": inl, "dnl_lsb": dnl, "full_scale_pct": 100 * full_scale}


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("network", nargs="?", default="build/layout/bramp_array.avdd.json")
    parser.add_argument("--gm-over-id", type=float, nargs="+", default=[3.47, 3.84, 4.38],
                        help="the sources' gm/Id in 1/V, one estimate for each")
    args = parser.parse_args(argv[1:])
    try:
        with open(args.network) as handle:
            network = json.load(handle)
        rows = [(gm, corner, feed, estimate(network, gm, corner, feed))
                for gm in args.gm_over_id for corner in ("typical", "maximum") for feed in ("pins", "centre")]
    except (OSError, ValueError, KeyError, NetworkError) as error:
        print(f"avdd_drop: {error}", file=sys.stderr)
        return 1
    print("| gm/Id (1/V) | sheet and vias | fed at | drop (mV) | unary mean drops, spread (mV) "
          "| unary errors (%) | INL (LSB) | DNL (LSB) | full scale (%) |")
    print("|---|---|---|---|---|---|---|---|---|")
    for gm, corner, feed, r in rows:
        print(f"| {gm:.2f} | {corner} | {'whole pins' if feed == 'pins' else 'pin centres'} "
              f"| {r['drop_min_mv']:.3f} to {r['drop_max_mv']:.3f} | {r['unary_mean_drop_spread_mv']:.3f} "
              f"| {r['unary_error_min_pct']:+.3f} to {r['unary_error_max_pct']:+.3f} | {r['inl_lsb']:.4f} "
              f"| {r['dnl_lsb']:.4f} | {r['full_scale_pct']:+.3f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
