"""Writes doc/key_figures.rst, the datasheet's table of key figures, from the values files of a
sign-off run: python3 doc/key_figures.py [BUILD] [OUT], with BUILD build/signoff by default."""

import csv
import math
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_cold", "ff_hot")
SIZES = (".area_um2", ".width_um", ".height_um")

# (configuration, row, figure as the datasheet names it)
ROWS = (
    ("bramp", "dnl", "DNL, gain 1"),
    ("bramp", "inl", "INL against the endpoint line, gain 1"),
    ("bramp", "dnl_fine", "DNL, gain 4, in LSB of the fine step"),
    ("bramp", "inl_fine", "INL against the endpoint line, gain 4, in LSB of the fine step"),
    ("bramp", "ramp_midscale", "ramp fit error across midscale at 20 MHz, gain 1"),
    ("bramp", "ramp_fine_midscale", "ramp fit error across midscale at 20 MHz, gain 4"),
    ("bramp", "gain_ratio", "full scale at gain 1 over full scale at gain 4, error from 4"),
    ("bramp", "gain_ratio_drift", "drift of that ratio over temperature and supply"),
    ("bramp", "gain_switch", "load resistance ratio, error from 4"),
    ("bramp", "fs_calibrated", "full-scale error after the trim search, 27 C"),
    ("bramp", "fs_drift", "full-scale drift over temperature and supply, trim held"),
    ("bramp", "noise", "ramp noise in the comparator's band"),
    ("bramp", "function", "CDS error of a pixel row, gain 1"),
    ("bramp", "function_gain_mode", "CDS error of a pixel row in gain mode"),
    ("bramp", "startup", "settling after a 50 us avdd ramp"),
    ("bramp", "power", "supply power at 20 MHz"),
    ("bramp", "phase_margin", "phase margin, V-to-I loop"),
    ("bramp", "loop_stability", "phase margin, dump return and auto-zero loop"),
    ("bramp", "bias_stability", "phase margin, bias cell"),
    ("bramp", "model_agreement", "model against transistors, worst INL"),
    ("bramp_array", "unary_matching", "unary current spread, sigma over mean"),
    ("bramp", "area", "array area"),
)


class FigureError(ValueError):
    pass


def read_config(path):
    config = tomllib.loads(path.read_text())
    specs = {}
    corners = []
    included = config.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        included = tomllib.loads((ROOT / name).read_text())
        corners += [corner["name"] for corner in included.get("corner", [])]
        specs.update({spec["name"]: spec for spec in included.get("spec", [])})
    corners += [corner["name"] for corner in config.get("corner", [])]
    specs.update({spec["name"]: spec for spec in config.get("spec", [])})
    return specs, corners


def read_values(path):
    values = {}
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != ["row", "where", "value", "unit", "netlist"]:
        raise FigureError(f"{path}: not a values file")
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != 5:
            raise FigureError(f"{path}:{number}: {len(fields)} fields")
        row, where, text, unit, netlist = fields
        try:
            value = float(text)
        except ValueError:
            raise FigureError(f"{path}:{number}: {row} at {where}, value {text!r}") from None
        if not math.isfinite(value):
            raise FigureError(f"{path}:{number}: {row} at {where}, value {text!r}")
        words = where.replace(",", " ").split()
        if where.startswith("the bounding box of "):
            words = ["drawn"]
        elif not words or words[0] not in CORNERS:
            raise FigureError(f"{path}:{number}: corner {where!r}")
        values.setdefault(row, []).append((words[0], " ".join(words[1:]), value, unit, netlist))
    return values


def summary(name, entries, corners):
    units = {entry[3] for entry in entries}
    if len(units) != 1:
        raise FigureError(f"{name}: units {sorted(units)}")
    reached = {entry[0] for entry in entries}
    missing = [corner for corner in corners if corner not in reached]
    if missing:
        raise FigureError(f"{name}: no value at {', '.join(missing)}")
    extra = sorted(reached - set(corners))
    if extra:
        raise FigureError(f"{name}: values at {', '.join(extra)}, which the row does not hold")

    # typical is the nominal tt run, or the mean of the tt samples where the row has only samples
    typical_runs = [entry for entry in entries if entry[0] in ("tt", "drawn")]
    nominal = [entry for entry in typical_runs if "sample" not in entry[1]]
    typical = [entry[2] for entry in nominal or typical_runs]
    values = [entry[2] for entry in entries]
    return {
        "typical": sum(typical) / len(typical) if typical else None,
        "minimum": min(values),
        "maximum": max(values),
        "spread": len(values) > 1 or not typical,
        "corners": "all" if set(corners) == set(CORNERS) else ", ".join(corners),
        "unit": units.pop(),
        "netlist": ", ".join(sorted({entry[4] for entry in entries})),
    }


def limit_text(spec):
    parts = []
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    text = ", ".join(parts) if parts else "reported"
    return text + " (stretch)" if spec.get("stretch") and parts else text


def number(value):
    text = f"{value:.4g}"
    if "e" in text:
        mantissa, exponent = text.split("e")
        text = f"{mantissa}e{int(exponent)}"
    return text


def key_figures(build):
    configs = {name: read_config(ROOT / "signoff" / f"{name}.toml") for name in ("bramp", "bramp_array")}
    values = {name: read_values(ROOT / build / name / "spec" / "values.csv") for name in configs}
    table = []
    for config, row, label in ROWS:
        specs, corners = configs[config]
        if row not in specs:
            raise FigureError(f"{config}: no row {row}")
        if row not in values[config]:
            raise FigureError(f"{config}: no values for {row}")
        spec = specs[row]
        held = ["drawn"] if spec["figure"].endswith(SIZES) else spec.get("corners", corners)
        figures = summary(row, values[config][row], held)
        table.append((row, label, spec, figures))
    return table


def render(table, build):
    lines = [
        f".. generated by doc/key_figures.py from {build}/bramp/spec/values.csv and",
        f"   {build}/bramp_array/spec/values.csv; rerun it after a sign-off run instead of editing",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Figure",
        "     - Row",
        "     - Min",
        "     - Typ",
        "     - Max",
        "     - Unit",
        "     - Limit",
        "     - Corners",
        "     - Netlist",
    ]
    for row, label, spec, figures in table:
        low, high = ("", "")
        if figures["spread"]:
            low, high = number(figures["minimum"]), number(figures["maximum"])
        typical = "" if figures["typical"] is None else number(figures["typical"])
        # a cell of punctuation alone, such as %, reads as a section rule to docutils
        unit = figures["unit"]
        if unit and not any(character.isalnum() for character in unit):
            unit = "\\" + unit
        cells = [label, row, low, typical, high, unit, limit_text(spec), figures["corners"], figures["netlist"]]
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}".rstrip() for cell in cells[1:]]
    return "\n".join(lines) + "\n"


def main(arguments):
    build = arguments[0] if arguments else "build/signoff"
    out = Path(arguments[1]) if len(arguments) > 1 else ROOT / "doc" / "key_figures.rst"
    try:
        text = render(key_figures(build), build)
    except (FigureError, OSError) as error:
        print(f"key_figures: {error}", file=sys.stderr)
        return 1
    out.write_text(text)
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
