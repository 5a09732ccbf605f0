import os
import re
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from benches.decks import TOP, command_deck, deck_body, fail, nominal_header, simulate, written_out  # noqa: E402
from model.drift import REFERENCE, read_full_scales, read_value, worst_drift  # noqa: E402

TEMPERATURES = (-40, 27, 85)
SUPPLIES = ((3.0, 1.08), (3.3, 1.2), (3.6, 1.32))
CONDITIONS = [(temp, avdd, dvdd) for temp in TEMPERATURES for avdd, dvdd in SUPPLIES]
SELECTS = [f"therm{k}" for k in range(31)] + [f"bin{k}" for k in range(5)]
HALF_DVDD = 0.6

folder = Path(os.environ["SIGNOFF_DIR"])
header = nominal_header(Path(os.environ["SIGNOFF_HEADER"]).read_text())
netlist = Path(os.environ["SIGNOFF_NETLIST"])


def calibration_deck():
    """The trim search of calibration.sp at 27 C with vref at 1.000 V, run until cal_done and two clocks on."""
    body, found = re.subn(r"(?im)^(\.param\s+vref_shift\s*=\s*\{.*)$", r"\1\n.param vref_shift=0", deck_body("calibration.sp"))
    if found != 1:
        fail("calibration.sp has no corner shift of the reference to override")

    # a 10 ns step ceiling, which moved no clocked ramp sample by more than 0.003 lsb in the ramp bench
    body, found = re.subn(r"(?im)^\.tran\s+(\S+)\s+(\S+)\s*$", r".tran \1 \2 0 10n", body)
    if found != 1:
        fail("calibration.sp has no plain .tran line")

    trims = " + ".join(f"{1 << bit} * (v(trim{bit})[last] gt {HALF_DVDD})" for bit in range(4, -1, -1))
    control = "\n".join([
        ".control", "save v(cal_done) " + " ".join(f"v(trim{bit})" for bit in range(4, -1, -1)),
        "stop when v(cal_done) > 0.5", "run", "delete all",
        "let settled = time[length(time) - 1] + 100n", "stop when time > $&settled", "resume",
        "let last = length(time) - 1", "let cal_done_level = v(cal_done)[last]", f"let trim_code = {trims}",
        "print cal_done_level trim_code", ".endc"])
    body, found = re.subn(r"(?ims)^\.control\b.*?^\.endc\s*$", control, body)
    if found != 1:
        fail("calibration.sp has no control section to replace")
    return command_deck("trim search at 27 C with a nominal reference", header, netlist, folder, body)


def searched_code(log):
    if read_value(log, "cal_done_level") < 0.5:
        fail("the trim search never asserted cal_done")
    code = read_value(log, "trim_code")
    if code != int(code) or not 0 <= code <= 31:
        fail(f"trim_code {code:g} is not a 5-bit code")
    return int(code)


def static_levels(code):
    """Every logic input on a dvdd or ground level behind 200 ohm, as from a standard cell."""
    trims = {f"trim{bit}": (code >> bit) & 1 for bit in range(5)}
    lines = ["vhigh high 0 1.2", "vselect select 0 1.2"]
    lines += [f"r{name} select {name} 200" for name in SELECTS]
    lines += [f"r{name} {'high' if level else '0'} {name} 200" for name, level in trims.items()]
    lines += ["raz high az 200", "rcal_sel 0 cal_sel 200", "rcal_low 0 cal_low 200", "rclk 0 clk 200"]
    return "\n".join(lines)


def full_scale_deck(code):
    lines = [TOP.read_text(), written_out("harness.sp", {"logic_io.sp": static_levels(code)}), ""]
    lines += ["* resting pixel column", "vpix pixsrc 0 2.1", "rpix pixsrc pix 10k", ""]

    # each condition is one dc sweep of the selects from bottom to top, so that the top level starts
    # from the bottom one, and the plots are destroyed first so that a failure leaves no stale v(ramp)
    lines += [".control", "save v(ramp)"]
    for index, (temp, avdd, dvdd) in enumerate(CONDITIONS):
        lines += [f"option temp={temp}", f"alter vavdd dc={avdd}", f"alter vdvdd dc={dvdd}", f"alter vhigh dc={dvdd}",
                  "destroy all", f"dc vselect 0 {dvdd} {dvdd}",
                  f"let ramp_bottom_{index} = v(ramp)[0]", f"let ramp_top_{index} = v(ramp)[1]",
                  f"print ramp_bottom_{index} ramp_top_{index}"]
    lines += [".endc", ".end", ""]
    return command_deck("full scale with the trim code held", header, netlist, folder, "\n".join(lines))


started = time.monotonic()
code = searched_code(simulate(folder, "calibration", calibration_deck()))
searched = time.monotonic()
scales = read_full_scales(simulate(folder, "full_scale", full_scale_deck(code)), CONDITIONS)
print(f"drift: trim search {searched - started:.0f} s, full scales {time.monotonic() - searched:.0f} s", file=sys.stderr)
drift, (temp, avdd, dvdd), base = worst_drift(scales, REFERENCE)

print(f"trim_code = {code}")
print(f"fs_27c_v = {base:.6f}")
print(f"fs_drift_pct = {drift:.4f}")
print(f"worst_temp_c = {temp:g}")
print(f"worst_avdd_v = {avdd:g}")
print(f"worst_dvdd_v = {dvdd:g}")
