"""Parallel fingers of an extracted netlist merged into one device each.

Magic writes one device for every finger of a multi-finger PCell. Fingers that share all four
nets, model and length are one transistor in the schematic, so they are written back as one
device with their widths, junction areas and perimeters summed and ng set to their count.
Devices whose four terminals are one net (shorted dummies) are dropped, as LVS drops them.
Every other line, the wiring capacitors among them, is kept as it is.
"""

import re
import sys
from pathlib import Path

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
SUMMED = ("w", "as", "ad", "ps", "pd")
SWAPPED = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$")


def value(text):
    match = NUMBER.match(text.lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match[1]) * SCALE.get(match[2], 1.0)


def device(line):
    """Name, four nets, model and parameters of a MOSFET line, or None for any other line."""
    words = line.split()
    if len(words) < 6 or words[0][0] not in "xXmM" or "=" in "".join(words[1:6]):
        return None
    params = {}
    for word in words[6:]:
        if "=" not in word:
            raise ValueError(f"device {words[0]} has a parameter without a value: {word}")
        key, text = word.split("=", 1)
        params[key.lower()] = text
    if "w" not in params or "l" not in params:
        return None
    if "m" in params and value(params["m"]) != 1:
        raise ValueError(f"device {words[0]} has m={params['m']}, which merging would hide")
    return words[0], words[1:5], words[5], params


def merge(text):
    """The netlist with its parallel fingers merged and its shorted dummies dropped."""
    groups = {}
    order = []
    for number, line in enumerate(text.splitlines()):
        parsed = device(line)
        if parsed is None:
            order.append(line)
            continue
        name, (drain, gate, source, bulk), model, params = parsed
        if drain == gate == source == bulk:
            continue
        fixed = tuple(sorted((key, text) for key, text in params.items() if key not in SUMMED + ("ng",)))
        key = (model.lower(), gate, bulk, frozenset((drain, source)), value(params["l"]), fixed)
        if key not in groups:
            groups[key] = {"name": name, "nets": (drain, gate, source, bulk), "model": model, "params": dict(params),
                           "sums": dict.fromkeys(SUMMED, 0.0), "ng": 0}
            order.append(key)
        group = groups[key]
        flipped = (drain, source) != (group["nets"][0], group["nets"][2])
        for field in SUMMED:
            if field in params:
                group["sums"][SWAPPED.get(field, field) if flipped else field] += value(params[field])
        group["ng"] += int(value(params.get("ng", "1")))

    lines = []
    for item in order:
        if isinstance(item, str):
            lines.append(item)
            continue
        group = groups[item]
        params = dict(group["params"])
        for field in SUMMED:
            if field in params or group["sums"][field]:
                params[field] = f"{group['sums'][field]:.6g}"
        params["ng"] = str(group["ng"])
        words = [group["name"], *group["nets"], group["model"]] + [f"{key}={text}" for key, text in params.items()]
        lines.append(" ".join(words))
    return "\n".join(lines) + "\n"


def main(source, target):
    text = Path(source).read_text()
    merged = merge(text)
    before = sum(1 for line in text.splitlines() if device(line))
    after = sum(1 for line in merged.splitlines() if device(line))
    Path(target).write_text(f"* {Path(source).name} with parallel fingers merged by layout/merge_fingers.py\n" + merged)
    print(f"{source}: {before} devices, {after} after merging")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: merge_fingers.py EXTRACTED MERGED")
    main(*sys.argv[1:])
