import os
import re
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from benches.decks import command_deck, deck_body, fail, nominal_header, simulate, written_out  # noqa: E402
from model.drift import REFERENCE, read_calibration, read_full_scales, worst_drift  # noqa: E402

TEMPERATURES = (-40, 27, 85)
SUPPLIES = ((3.0, 1.08), (3.3, 1.2), (3.6, 1.32))
CONDITIONS = [(temp, avdd, dvdd) for temp in TEMPERATURES for avdd, dvdd in SUPPLIES]
SELECTS = [f"therm{k}" for k in range(31)] + [f"bin{k}" for k in range(5)]

folder = Path(os.environ["SIGNOFF_DIR"])
header = nominal_header(Path(os.environ["SIGNOFF_HEADER"]).read_text())
netlist = Path(os.environ["SIGNOFF_NETLIST"])


def calibration_deck():
    body, found = re.subn(r"(?im)^(\.param\s+vref_shift\s*=\s*\{.*)$", r"\1\n.param vref_shift=0", deck_body("calibration.sp"))
    if found != 1:
        fail("calibration.sp has no corner shift of the reference to override")

    # a 10 ns step ceiling, which moved no clocked ramp sample by more than 0.004 lsb in the ramp bench
    body, found = re.subn(r"(?im)^\.tran\s+(\S+)\s+(\S+)\s*$", r".tran \1 \2 0 10n", body)
    if found != 1:
        fail("calibration.sp has no plain .tran line")
    return command_deck("trim search at 27 C with a nominal reference", header, netlist, folder, body)


def static_levels(code):
    """Every logic input on a dvdd or ground level behind 200 ohm, as from a standard cell."""
    trims = {f"trim{bit}": (code >> bit) & 1 for bit in range(5)}
    lines = ["vhigh high 0 1.2", "vselect select 0 1.2"]
    lines += [f"r{name} select {name} 200" for name in SELECTS]
    lines += [f"r{name} {'high' if level else '0'} {name} 200" for name, level in trims.items()]
    lines += ["raz high az 200", "rcal_sel 0 cal_sel 200", "rcal_low 0 cal_low 200", "rclk 0 clk 200"]
    return "\n".join(lines)


def full_scale_deck(code):
    lines = [written_out("harness.sp", {"logic_io.sp": static_levels(code)}), ""]
    lines += ["* resting pixel column", "vpix pixsrc 0 2.1", "rpix pixsrc pix 10k", ""]

    # plots are destroyed before each op, so a failed one leaves no stale v(ramp) behind
    lines += [".control", "save v(ramp)"]
    for index, (temp, avdd, dvdd) in enumerate(CONDITIONS):
        lines += [f"option temp={temp}", f"alter vavdd dc={avdd}", f"alter vdvdd dc={dvdd}", f"alter vhigh dc={dvdd}"]
        for level, select in (("top", dvdd), ("bottom", 0)):
            lines += [f"alter vselect dc={select}", "destroy all", "op", f"let ramp_{level}_{index} = v(ramp)", f"print ramp_{level}_{index}"]
    lines += [".endc", ".end", ""]
    return command_deck("full scale with the trim code held", header, netlist, folder, "\n".join(lines))


started = time.monotonic()
code, calibrated = read_calibration(simulate(folder, "calibration", calibration_deck()))
searched = time.monotonic()
scales = read_full_scales(simulate(folder, "full_scale", full_scale_deck(code)), CONDITIONS)
print(f"drift: trim search {searched - started:.0f} s, full scales {time.monotonic() - searched:.0f} s", file=sys.stderr)
drift, (temp, avdd, dvdd), base = worst_drift(scales, REFERENCE)

print(f"trim_code = {code}")
print(f"calibration_full_scale_v = {calibrated:.6f}")
print(f"fs_27c_v = {base:.6f}")
print(f"fs_drift_pct = {drift:.4f}")
print(f"worst_temp_c = {temp:g}")
print(f"worst_avdd_v = {avdd:g}")
print(f"worst_dvdd_v = {dvdd:g}")
