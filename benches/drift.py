import os
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from benches.decks import fail, kit_cells, nominal_header, simulate  # noqa: E402
from model.drift import REFERENCE, read_full_scales, read_value, worst_drift  # noqa: E402

TEMPERATURES = (-40, 27, 85)
SUPPLIES = ((3.0, 1.08), (3.3, 1.2), (3.6, 1.32))
CONDITIONS = [(temp, avdd, dvdd) for temp in TEMPERATURES for avdd, dvdd in SUPPLIES]
SWITCHES = [f"sw{k}" for k in range(36)]
VCAL = 1.0
END_CODE = 3

folder = Path(os.environ["SIGNOFF_DIR"])
header = nominal_header(Path(os.environ["SIGNOFF_HEADER"]).read_text())
netlist = Path(os.environ["SIGNOFF_NETLIST"])


def circuit(code):
    """Reference path with a trim code, and the array steered by two gate levels and their complements:
    one for the unary and upper binary cells, one for the two lowest binary cells."""
    lines = ["* supplies and reference", "vavdd avdd 0 3.3", "vdvdd dvdd 0 1.2", "vhigh high 0 1.2",
             "vref vrefsrc 0 1.0", "rref vrefsrc vref 1k", "xcref vref 0 cap_cmim w=20u l=20u",
             "xbias avdd 0 ibias vcp bramp_bias", "xvtoi avdd 0 vref ibias iref sense sense bramp_vtoi"]
    lines += [f"rtrim{bit} {'high' if (code >> bit) & 1 else '0'} trim{bit} 1k" for bit in range(5)]
    lines += ["xtrim avdd 0 dvdd vcp iref trim4 trim3 trim2 trim1 trim0 vbp bramp_trim", "",
              "* switch gates, at avdd for off and 0 for on, as the latch drivers leave them",
              "vupper upper 0 3.3", "vlower lower 0 3.3",
              "bupperb upperb 0 v = v(avdd) - v(upper)", "blowerb lowerb 0 v = v(avdd) - v(lower)"]
    for k, switch in enumerate(SWITCHES):
        group = "lower" if k in (31, 32) else "upper"
        lines += [f"r{switch} {group} {switch} 500", f"rswb{k} {group}b swb{k} 500"]
    lines += ["xarray avdd vbp vcp " + " ".join(SWITCHES) + " " + " ".join(f"swb{k}" for k in range(36)) + " ramp dump bramp_array",
              "vgain gain 0 0", "xload avdd 0 dvdd gain ramp dump bramp_load", "xcolumns ramp 0 cap_cmim w=81.65u l=81.65u", ""]
    return lines


def deck(title, code, control):
    body = "\n".join(circuit(code) + [".control"] + control + [".endc", ".end", ""])
    (folder / "kit_cells.spice").write_text(kit_cells(body, netlist) + "\n")
    return "\n".join([title, header, f".include {netlist}", ".include kit_cells.spice", body])


def levels(name, code, settings, fine=False):
    """The ramp at code 1023, code 3 and code 0 under each setting of the supplies and temperature, and
    with fine set, at codes 1023 and 0 at gain 4 too."""
    # every operating point here ends in gmin stepping, so the plain newton pass before it is skipped
    control = ["option noopiter", "save v(ramp)"]
    for index, (temp, avdd, dvdd) in enumerate(settings):
        control += [f"option temp={temp}", f"alter vavdd dc={avdd}", f"alter vdvdd dc={dvdd}", f"alter vhigh dc={dvdd}"]
        steps = [("top", (0, 0), 0), ("end", (avdd, 0), 0), ("bottom", (avdd, avdd), 0)]
        if fine:
            steps += [("fine_top", (0, 0), dvdd), ("fine_bottom", (avdd, avdd), dvdd)]
        for level, (upper, lower), gain in steps:
            control += [f"alter vupper dc={upper}", f"alter vlower dc={lower}", f"alter vgain dc={gain}", "destroy all", "op",
                        f"let ramp_{level}_{index} = v(ramp)", f"print ramp_{level}_{index}"]
    return simulate(folder, name, deck(name.replace("_", " "), code, control))


# the trim search, with the rule of bramp_ctrl: a trial keeps its bit when the ramp falls less than
# vcal from code 1023 to code 3, here taken from dc levels on the transistors at 27 C and 3.3 V
started = time.monotonic()
code = 0
for bit in range(4, -1, -1):
    trial = code | (1 << bit)
    text = levels(f"trial_{bit}", trial, [REFERENCE])
    fall = read_value(text, "ramp_top_0") - read_value(text, "ramp_end_0")
    if not 0.8 < fall < 1.2:
        fail(f"the ramp falls {fall:.4f} V from code 1023 to code {END_CODE} with trim code {trial}")
    if fall < VCAL:
        code = trial
searched = time.monotonic()

text = levels("full_scale", code, CONDITIONS, fine=True)
scales = read_full_scales(text, CONDITIONS)
fine_scales = read_full_scales(text, CONDITIONS, "ramp_fine")
print(f"drift: trim search {searched - started:.0f} s, full scales {time.monotonic() - searched:.0f} s", file=sys.stderr)
drift, (temp, avdd, dvdd), base = worst_drift(scales, REFERENCE)

print(f"trim_code = {code}")
print(f"fs_27c_v = {base:.6f}")
print(f"fs_drift_pct = {drift:.4f}")
print(f"worst_temp_c = {temp:g}")
print(f"worst_avdd_v = {avdd:g}")
print(f"worst_dvdd_v = {dvdd:g}")

# gain mode: full scale at gain 1 over full scale at gain 4, and its change with the code held
ratios = {condition: scales[condition] / fine_scales[condition] for condition in CONDITIONS}
ratio_drift, (temp, avdd, dvdd), ratio = worst_drift(ratios, REFERENCE)
fine_drift, _, fine_base = worst_drift(fine_scales, REFERENCE)
print(f"fine_fs_27c_v = {fine_base:.6f}")
print(f"fine_fs_drift_pct = {fine_drift:.4f}")
print(f"gain_ratio = {ratio:.5f}")
print(f"gain_ratio_error_pct = {100 * abs(ratio / 4 - 1):.4f}")
print(f"gain_ratio_drift_pct = {ratio_drift:.4f}")
print(f"ratio_worst_temp_c = {temp:g}")
print(f"ratio_worst_avdd_v = {avdd:g}")
