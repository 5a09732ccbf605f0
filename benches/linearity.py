import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model.linearity import read_sweeps, split_total, sweep_transfer, transfer_errors, worst  # noqa: E402

sys.path.insert(0, str(ROOT / "benches"))
from decks import command_inputs, output_switches, reference_path, simulate  # noqa: E402

SELECTS = [f"sw{k}" for k in range(36)] + [f"swb{k}" for k in range(36)]
STEP = 0.01
TOP = 1.15

folder, header, netlist_path = command_inputs()
netlist = netlist_path.read_text()

probes = output_switches(netlist)
lines = ["dc output currents of the array, cell by cell", header, f".include {netlist_path}", ""] + reference_path()

# every switch gate behind 500 ohm, on a level that steers all cells to out or all to dump
lines += ["* switch gates", "von onlevel 0 0", "voff offlevel 0 {vdd}"]
lines += [f"r{select} onlevel {select} 500" for select in SELECTS[:36]]
lines += [f"r{select} offlevel {select} 500" for select in SELECTS[36:]]
lines += ["", "* array with out forced, and the load on a node of its own",
          "xarray avdd vbp vcp " + " ".join(SELECTS) + " out dump bramp_array",
          "xload avdd 0 dvdd 0 loadout dump bramp_load", "vout out 0 0.5", "vload loadout 0 0.5", ""]

lines += [".control", "save " + " ".join(probes) + " i(vout) i(vload)",
          f"dc vout 0 {TOP} {STEP}", "wrdata cells.txt " + " ".join(probes), "wrdata total.txt i(vout)",
          f"dc vload 0 {TOP} {STEP}", "wrdata load.txt i(vload)",
          "alter von dc=$&vdd_level", "alter voff dc=0",
          f"dc vout 0 {TOP} {STEP}", "wrdata leak.txt i(vout)", ".endc", ".end", ""]
lines.insert(lines.index(".control") + 1, f"let vdd_level = {float(os.environ['SIGNOFF_VDD'])}")
simulate(folder, "cells", "\n".join(lines))

volts, channels = read_sweeps(folder / "cells.txt", 36)
_, (total,) = read_sweeps(folder / "total.txt", 1)
_, (load,) = read_sweeps(folder / "load.txt", 1)
_, (leak,) = read_sweeps(folder / "leak.txt", 1)
# a switch's channel current leaves out its junction and impact-ionisation currents, about 26 ppm at
# 1 V, so the measured current into out is shared among the cells in proportion to their channels
cells = split_total(np.abs(channels), total)
levels = sweep_transfer(volts, cells, -load, leak)
lsb, dnl, inl = transfer_errors(levels)
(folder / "levels.txt").write_text("".join(f"{code} {level:.9e}\n" for code, level in enumerate(levels)))

print(f"dnl_lsb = {worst(dnl):.4f}")
print(f"inl_lsb = {worst(inl):.4f}")
print(f"lsb_mv = {lsb * 1e3:.5f}")
print(f"full_scale_v = {levels[-1] - levels[0]:.6f}")
print(f"unary_spread_pct = {100 * np.ptp(cells[:31, 50]) / np.mean(cells[:31, 50]):.3f}")
