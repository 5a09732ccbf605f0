"""The closing table of the main job: one pixel row's codes, CDS results and gain ratio from its run
folder, against the specification's 2 LSB, and which blocks ran as extracted layout."""

import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.append(str(ROOT / "benches"))
from function import measure  # noqa: E402

LIMIT_LSB = 2.0
READS = (("lg", "low gain"), ("hg", "high gain"))


def views(config):
    """Cells of a configuration and the files it includes that ran extracted, and those that ran as
    their schematic."""
    tables = [tomllib.loads(Path(config).read_text())]
    included = tables[0].get("include", [])
    tables += [tomllib.loads((ROOT / name).read_text()) for name in ([included] if isinstance(included, str) else included)]
    cells = [cell for table in tables for cell in table.get("cell", [])]
    drawn = [cell["name"] for cell in cells if "extracted" in cell or "layout" in cell]
    return drawn, [cell["name"] for cell in cells if cell["name"] not in drawn]


def table(row, drawn, schematic):
    codes, results = row["codes"], row["results"]
    lines = [f"{'read':<10} {'reset':>6} {'signal':>7} {'CDS code':>9} {'input (LSB)':>12} {'error (LSB)':>12} {'step (mV)':>10}"]
    for read, name in READS:
        result = results[read]
        lines.append(f"{name:<10} {codes[f'{read}_reset_code']:>6} {codes[f'{read}_signal_code']:>7} {result['code']:>9}"
                     f" {result['input']:>12.3f} {result['error']:>12.3f} {result['step'] * 1e3:>10.4f}")
    verdict = "met" if row["error"] <= LIMIT_LSB else "missed"
    lines += ["",
              f"gain ratio (high-gain CDS code over low-gain): {row['gain_ratio']:.4f}",
              f"worst CDS error: {row['error']:.3f} LSB ({row['worst_read']} read) against at most {LIMIT_LSB:g} LSB: {verdict}",
              f"sense node change over a window: {row['droop'] * 1e3:.4f} mV",
              f"extracted layout: {', '.join(drawn) or 'none'}",
              f"schematic (not drawn yet): {', '.join(schematic) or 'none'}"]
    return "\n".join(lines)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: row_table.py RUN_FOLDER CONFIG DVDD")
    folder, config, dvdd = Path(sys.argv[1]), sys.argv[2], float(sys.argv[3])
    drawn, schematic = views(config)
    print(table(measure(folder, dvdd), drawn, schematic))
