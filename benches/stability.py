import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import pixel  # noqa: E402
from model.loopgain import phase_margin, read_loop_gain  # noqa: E402

sys.path.insert(0, str(ROOT / "benches"))
from decks import fail, kit_cells, simulate as run_deck  # noqa: E402

SELECTS = [f"sw{k}" for k in range(36)] + [f"swb{k}" for k in range(36)]

folder = Path(os.environ["SIGNOFF_DIR"])
header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
netlist_path = Path(os.environ["SIGNOFF_NETLIST"])
netlist = netlist_path.read_text()



def probed(cell, device, terminal):
    """A copy of a cell with one device terminal cut from its net, both sides brought out as ports.

    The copy takes two more ports: the cut terminal (fb, where the injection drives the loop) and
    the net it was cut from (sense, where the loop returns)."""
    block = re.search(rf"(?ims)^\.subckt\s+{cell}\s.*?^\.ends\b.*?$", netlist)
    if not block:
        fail(f"the netlist has no subcircuit {cell}")
    lines = block[0].splitlines()
    hits = [index for index, line in enumerate(lines) if line.split() and line.split()[0].lower() == device]
    if len(hits) != 1:
        fail(f"{cell} has {len(hits)} devices named {device}")
    words = lines[hits[0]].split()
    net = words[terminal]
    words[terminal] = "loop_fb"
    lines[hits[0]] = " ".join(words)
    ports = lines[0].split()
    if net in ports[2:]:
        fail(f"{cell}.{device} is cut at port {net}, which the copy cannot bring out twice")
    lines[0] = " ".join([ports[0], f"{cell}_probed"] + ports[2:] + ["loop_fb", net])
    lines[-1] = f".ends {cell}_probed"
    return "\n".join(lines)




def middlebrook(label, runs):
    """Control lines for a loop gain by voltage and current injection at vinj and iinj, one per setting."""
    lines = [".control", "save fb sense vinj#branch"]
    for index, setting in enumerate(runs):
        lines += setting
        lines += ["alter @vinj[acmag] = 1", "alter @iinj[acmag] = 0", "ac dec 20 10 10g", "let tv = -v(sense)/v(fb)",
                  "set voltage_run = $curplot",
                  "alter @vinj[acmag] = 0", "alter @iinj[acmag] = 1", "ac dec 20 10 10g", "let ti = i(vinj)/(1 - i(vinj))",
                  "let loopgain = ({$voltage_run}.tv*ti - 1)/({$voltage_run}.tv + ti + 2)",
                  f"wrdata {label}_{index}.txt loopgain"]
    lines += [".endc"]
    return lines


def simulate(name, lines):
    run_deck(folder, name, "\n".join(lines) + "\n.end\n")


def start(title, probe):
    return [title, header, f".include {netlist_path}", ".include kit_cells.spice", probe, "",
            "vavdd avdd 0 {vdd}", "vdvdd dvdd 0 {dvdd}", "vinj fb sense dc 0 ac 1", "iinj 0 fb dc 0 ac 0", ""]


def reference_path(load):
    """Bias, v-to-i, trim at code 16 and the array with its gates on fixed levels, loaded as in the ramp."""
    lines = ["vref vrefsrc 0 1.0", "rref vrefsrc vref 1k", "xcref vref 0 cap_cmim w=20u l=20u",
             "xbias avdd 0 ibias vcp bramp_bias", "xvtoi avdd 0 vref ibias iref sense_vi sense_vi bramp_vtoi",
             "vhigh high 0 {dvdd}", "rtrim4 high trim4 200"]
    lines += [f"rtrim{bit} 0 trim{bit} 200" for bit in range(4)]
    lines += ["xtrim avdd 0 dvdd vcp iref trim4 trim3 trim2 trim1 trim0 vbp bramp_trim"]

    # unary cells 0 to on-1 steer to out, the rest to dump
    for cell in range(36):
        lines += [f"vsel{cell} sel{cell} 0 {{vdd}}", f"rsw{cell} sel{cell} sw{cell} 500",
                  f"bselb{cell} selb{cell} 0 v = {{vdd}} - v(sel{cell})", f"rswb{cell} selb{cell} swb{cell} 500"]
    lines += ["xarray avdd vbp vcp " + " ".join(SELECTS) + f" ramp dump bramp_array", load,
              "xcolumns ramp 0 cap_cmim w=81.65u l=81.65u"]
    return lines


def steer(unary):
    """alter lines that turn the first unary cells to out and every binary cell to dump."""
    return [f"alter vsel{cell} dc={0 if cell < unary else vdd}" for cell in range(36)]


vdd = float(os.environ["SIGNOFF_VDD"])
(folder / "kit_cells.spice").write_text(kit_cells(netlist, netlist_path) + "\n")
margins = {}

# dump return, loop cut at the sink gate, with 0, 16 and 31 unary cells on out
lines = start("dump return loop gain", probed("bramp_load", "xsink", 2))
lines += reference_path("xload avdd 0 dvdd 0 ramp dump fb sense bramp_load_probed")
settings = [steer(unary) for unary in (0, 16, 31)]
simulate("dump_return", lines + middlebrook("dump_return", settings))
for index, unary in enumerate((0, 16, 31)):
    margins[f"dump_return_{unary}"] = read_loop_gain(folder / f"dump_return_{index}.txt")

# comparator auto-zero, az asserted, plate on pix, ramp near the auto-zero code
bench_source = ["vpix pixsrc 0 2.1", "rpix pixsrc pix 10k"]

# the bench pixel's column, row selected, sense node floating at its reset level
pixel_column = [f".include {pixel.PIXEL}", "vsel sel 0 {dvdd}", "vrst rst 0 0", "vtx tx 0 0", "vdcg dcg 0 0",
                pixel.column(0, 0), "vcolumn col0 pix 0", "rdiode xpixel0.diode 0 1e12"]

for name, device, source in (("pix", "xazpix", bench_source), ("ramp", "xazramp", bench_source),
                             ("column", "xazpix", pixel_column)):
    lines = start(f"comparator auto-zero loop gain, {name}", probed("bramp_comp", device, 3))
    lines += ["xbias avdd 0 ibias vcp bramp_bias",
              "vramp ramplevel 0 0.94", "xrramp ramplevel ramp 0 rppd w=2u l=30.7u", "xcolumns ramp 0 cap_cmim w=81.65u l=81.65u",
              *source, "vcal vcalsrc 0 1.0", "rcal vcalsrc vcal 1k",
              "vhigh high 0 {dvdd}", "raz high az 200", "rcal_sel 0 cal_sel 200", "rcal_low 0 cal_low 200",
              "xcomp avdd 0 dvdd ibias ramp pix vcal cal_sel cal_low az cal_sel cmp fb sense bramp_comp_probed"]
    simulate(f"comparator_{name}", lines + middlebrook(f"comparator_{name}", [[]]))
    margins[f"comparator_{name}"] = read_loop_gain(folder / f"comparator_{name}_0.txt")

# bias cell, loop cut at the follower gate, with the v-to-i and the comparator on ibias
lines = start("bias cell loop gain", probed("bramp_bias", "xn2", 2))
lines += ["vref vrefsrc 0 1.0", "rref vrefsrc vref 1k",
          "xbias avdd 0 ibias vcp fb sense bramp_bias_probed",
          "xvtoi avdd 0 vref ibias iref sense_vi sense_vi bramp_vtoi", "xdiode iref iref avdd avdd sg13_hv_pmos w=4u l=4u as=1.52p ad=1.52p ps=8.76u pd=8.76u",
          "vlevel level 0 1.0", "vlow low 0 0", "vhigh high 0 {dvdd}", "vcal vcal 0 1.0",
          "xcomp avdd 0 dvdd ibias level level vcal low low high low cmp bramp_comp"]
simulate("bias", lines + middlebrook("bias", [[]]))
bias_margin = phase_margin(*read_loop_gain(folder / "bias_0.txt"))

# a loop whose gain stays below unity has no crossing, so its peak gain is printed instead
crossing = {}
for name, (frequency, gain) in margins.items():
    peak = 20 * np.log10(np.max(np.abs(gain)))
    if peak < 0:
        print(f"{name}_peak_gain_db = {peak:.2f}")
        continue
    crossing[name] = phase_margin(frequency, gain)
    print(f"{name}_phase_margin_deg = {crossing[name]:.2f}")
if not crossing:
    fail("no loop crosses unity, so there is no phase margin to judge")
print(f"phase_margin_deg = {min(crossing.values()):.2f}")
comparator = [margin for name, margin in crossing.items() if name.startswith("comparator_")]
if comparator:
    print(f"comparator_phase_margin_deg = {min(comparator):.2f}")
print(f"bias_phase_margin_deg = {bias_margin:.2f}")
