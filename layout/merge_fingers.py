"""Merges the parallel fingers of Magic's extracted netlist into one device each.

Magic writes one device per finger. Fingers with the same model, gate, bulk, length and pair of
source and drain nets become one device with their widths, finger counts, areas and perimeters
summed. Lengths and the other sizes are compared as numbers, so 8u and 8e-06 are one length.
A device whose four terminals are one port of the subcircuit carries nothing and is dropped, as
LVS drops it, and every drop is printed. Every other line, the wiring capacitors included, is
copied unchanged.
"""

import re
import sys
from collections import Counter
from pathlib import Path

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?", re.IGNORECASE)
SUMMED = ("w", "ng", "as", "ad", "ps", "pd")
SWAPPED = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}
MOSFET = re.compile(r"^x\S*\s+(\S+\s+){4}sg13_(lv|hv)_[np]mos\b", re.IGNORECASE)


class NetlistError(Exception):
    pass


def value(text):
    match = NUMBER.fullmatch(text)
    if not match:
        raise NetlistError(f"not a number: {text}")
    return float(match[1]) * SCALES.get((match[2] or "").lower(), 1.0)


def same_as_number(text):
    # a key that equal sizes share however they are written, and that a non-number keeps as text
    try:
        return float(f"{value(text):.9g}")
    except NetlistError:
        return text


def parse_device(line):
    fields = line.split()
    if len(fields) < 7:
        raise NetlistError(f"device line without sizes: {line}")
    name, drain, gate, source, bulk, model = fields[:6]
    params = {}
    for field in fields[6:]:
        key, equals, text = field.partition("=")
        if not equals or not key or not text:
            raise NetlistError(f"parameter without a value in: {line}")
        params[key.lower()] = text
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"device without {key}: {line}")
        value(params[key])
    return name, drain, gate, source, bulk, model, params


def joined_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def merge(text):
    out = []
    groups = {}
    order = []
    dropped = Counter()
    ports = set()
    inside = False
    seen_subckt = False
    for line in joined_lines(text):
        lower = line.strip().lower()
        if lower.startswith(".subckt"):
            inside = True
            seen_subckt = True
            ports = set(line.split()[2:])
        if inside and lower.startswith("x") and ("sg13_lv_" in lower or "sg13_hv_" in lower):
            if not MOSFET.match(line.strip()):
                raise NetlistError(f"device line without four nets and a model: {line}")
            name, drain, gate, source, bulk, model, params = parse_device(line)
            if drain == gate == source == bulk and drain in ports:
                dropped[(drain, model, params["w"], params["l"])] += 1
                continue
            other = tuple(sorted((k, same_as_number(v)) for k, v in params.items() if k not in SUMMED and k != "l"))
            key = (model, gate, bulk, same_as_number(params["l"]), frozenset((drain, source)), other)
            if key not in groups:
                groups[key] = {"drain": drain, "source": source, "gate": gate, "bulk": bulk, "model": model,
                               "l": params["l"], "other": tuple((k, params[k]) for k, _ in other),
                               "sums": dict.fromkeys(SUMMED, 0.0)}
                order.append(key)
                out.append(key)
            group = groups[key]
            flipped = drain != group["drain"]
            for param in SUMMED:
                if param == "ng":
                    group["sums"]["ng"] += value(params.get("ng", "1"))
                elif param in params:
                    target = SWAPPED[param] if flipped and param in SWAPPED else param
                    group["sums"][target] += value(params[param])
            continue
        if lower.startswith(".ends"):
            inside = False
        out.append(line)
    if not seen_subckt or not groups:
        raise NetlistError("no subcircuit with devices")

    text_out = []
    for item in out:
        if isinstance(item, tuple):
            group = groups[item]
            sums = group["sums"]
            sizes = " ".join(f"{param}={sums[param]:.6g}" for param in SUMMED)
            other = " ".join(f"{k}={v}" for k, v in group["other"])
            text_out.append(f"XM{order.index(item)} {group['drain']} {group['gate']} {group['source']} {group['bulk']} "
                            f"{group['model']} {sizes} l={group['l']} {other}".rstrip())
        else:
            text_out.append(item)
    return "\n".join(text_out) + "\n", len(groups), dropped


def main(argv):
    if len(argv) != 3:
        print("usage: merge_fingers.py MAGIC_NETLIST MERGED_NETLIST", file=sys.stderr)
        return 2
    source, target = Path(argv[1]), Path(argv[2])
    try:
        merged, count, dropped = merge(source.read_text())
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    for (net, model, width, length), number in sorted(dropped.items()):
        print(f"dropped {number} {model} w={width} l={length} with every terminal on port {net}")
    header = f"* generated by layout/merge_fingers.py from {source.name}, {count} devices after merging fingers\n"
    target.write_text(header + merged)
    print(f"{target}: {count} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
