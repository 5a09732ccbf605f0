import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model.drift import REFERENCE, read_calibration, read_full_scales, worst_drift  # noqa: E402

TEMPERATURES = (-40, 27, 85)
SUPPLIES = ((3.0, 1.08), (3.3, 1.2), (3.6, 1.32))
CONDITIONS = [(temp, avdd, dvdd) for temp in TEMPERATURES for avdd, dvdd in SUPPLIES]
SELECTS = [f"therm{k}" for k in range(31)] + [f"bin{k}" for k in range(5)]
TOP = ROOT / "spice/bramp.sp"
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# ngspice goes on after these with a stale or unsettled answer. A singular matrix on the first
# newton pass is left out, because gmin stepping follows and either converges or ends in a transient op.
TROUBLE = re.compile(r"(?im)^(\s*error\b.*|.*error:.*|.*transient op.*|.*timestep too small.*|.*simulation\(s\) aborted.*|.*no such vector.*)$")

folder = Path(os.environ["SIGNOFF_DIR"])
header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
netlist = Path(os.environ["SIGNOFF_NETLIST"])


def fail(message):
    print(f"drift: {message}", file=sys.stderr)
    sys.exit(1)


def nominal_header():
    """The corner's models and options at 27 C, 3.3 V and 1.2 V; the last .param wins."""
    text = re.sub(r"(?im)^\.temp\s.*$", ".temp 27", header)
    return text + "\n.param vdd=3.3\n.param dvdd=1.2\n"


def missing_cells(body):
    """Standard cells that the deck and bramp use and the netlist of the blocks lacks, copied from the kit."""
    defined = {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", netlist.read_text())}
    used = {name.lower() for name in re.findall(r"(?im)^x.*\s(sg13g2_\w+)\s*$", body)} - defined
    library = STDCELLS.read_text()
    blocks = []
    for name in sorted(used):
        block = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends\b.*?$", library)
        if not block:
            fail(f"the kit has no standard cell {name}")
        blocks.append(block[0])
    return "\n".join(blocks)


def simulate(name, deck):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", path.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text()
    if done.returncode:
        fail(f"ngspice exited with {done.returncode} on {path}")
    if trouble := TROUBLE.search(text):
        fail(f"{log}: {trouble[0].strip()}")
    return text


def calibration_deck():
    body = (ROOT / "benches/calibration.sp").read_text().split("\n", 1)[1]
    body = re.sub(r"(?im)^\.include\s+\S*bramp\.sp\s*$", lambda match: f".include {TOP}", body)
    body = re.sub(r"(?im)^\.include\s+(logic_io\.sp)\s*$", lambda match: f".include {ROOT / 'benches' / match[1]}", body)
    body = re.sub(r"(?im)^(\.param\s+vref_shift\s*=.*)$", r"\1\n.param vref_shift=0", body)

    # ngspice lowers the case of sim_args, so the image is linked into the run folder
    image = ROOT / "build/rtl/calibration.vvp"
    if not image.is_file():
        fail(f"{image} is missing, run make -s rtl first")
    link = folder / "calibration.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(image)
    body = body.replace('"$ROOT/build/rtl/calibration.vvp"', '"./calibration.vvp"')
    if "$ROOT" in body:
        fail("calibration.sp names another file under $ROOT")

    logic = (ROOT / "benches/logic_io.sp").read_text()
    (folder / "kit_cells.spice").write_text(missing_cells(body + logic + TOP.read_text()) + "\n")
    return "\n".join(["trim search at 27 C with a nominal reference", nominal_header(), f".include {netlist}",
                      ".include kit_cells.spice", body])


def full_scale_deck(code):
    trims = {f"trim{bit}": (code >> bit) & 1 for bit in range(5)}
    lines = ["full scale with the trim code held", nominal_header(), f".include {netlist}", f".include {TOP}",
             ".include kit_cells.spice", ""]

    lines += ["* supplies and reference", "vavdd avdd 0 3.3", "vdvdd dvdd 0 1.2",
              "vref vrefsrc 0 1.0", "rref vrefsrc vref 1k", "xcref vref 0 cap_cmim w=20u l=20u",
              "vcal vcalsrc 0 1.0", "rcal vcalsrc vcal 1k", "vpix pixsrc 0 2.1", "rpix pixsrc pix 10k", ""]

    # every logic input sits on a dvdd or ground level behind 200 ohm, as from a standard cell
    lines += ["* static logic levels", "vhigh high 0 1.2", "vselect select 0 1.2"]
    lines += [f"r{name} select {name} 200" for name in SELECTS]
    lines += [f"r{name} {'high' if level else '0'} {name} 200" for name, level in trims.items()]
    lines += ["raz high az 200", "rcal_sel 0 cal_sel 200", "rcal_low 0 cal_low 200", "rclk 0 clk 200", ""]

    lines += ["xdut avdd dvdd 0 vref clk " + " ".join(SELECTS) + " trim0 trim1 trim2 trim3 trim4 az cal_sel cal_low pix vcal ramp cmp bramp",
              "xcolumns ramp 0 cap_cmim w=81.65u l=81.65u", ""]

    # plots are destroyed before each op, so a failed one leaves no stale v(ramp) behind
    lines += [".control", "save v(ramp)"]
    for index, (temp, avdd, dvdd) in enumerate(CONDITIONS):
        lines += [f"option temp={temp}", f"alter vavdd dc={avdd}", f"alter vdvdd dc={dvdd}", f"alter vhigh dc={dvdd}"]
        for level, select in (("top", dvdd), ("bottom", 0)):
            lines += [f"alter vselect dc={select}", "destroy all", "op", f"let ramp_{level}_{index} = v(ramp)", f"print ramp_{level}_{index}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


code, calibrated = read_calibration(simulate("calibration", calibration_deck()))
scales = read_full_scales(simulate("full_scale", full_scale_deck(code)), CONDITIONS)
drift, (temp, avdd, dvdd), base = worst_drift(scales, REFERENCE)

print(f"trim_code = {code}")
print(f"calibration_full_scale_v = {calibrated:.6f}")
print(f"fs_27c_v = {base:.6f}")
print(f"fs_drift_pct = {drift:.4f}")
print(f"worst_temp_c = {temp:g}")
print(f"worst_avdd_v = {avdd:g}")
print(f"worst_dvdd_v = {dvdd:g}")
