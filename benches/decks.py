import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
TOP = ROOT / "spice/bramp.sp"

# ngspice goes on after these with a stale or unsettled answer. A singular matrix on the first
# newton pass is left out, because gmin stepping follows and either converges or ends in a transient op.
TROUBLE = re.compile(r"(?im)^(\s*error\b.*|.*error:.*|.*transient op.*|.*timestep too small.*|.*simulation\(s\) aborted.*|.*no such vector.*)$")


def command_inputs():
    """A command bench's run folder, the corner's header text and the path of the cells' netlist."""
    return Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]).read_text(), Path(os.environ["SIGNOFF_NETLIST"])


def reference_path():
    """Supplies, the bench reference through 1 kohm, bias, V-to-I and the trim held at code 16, which
    drive vbp and vcp for the dc benches of the array."""
    lines = ["* supplies and reference, trim at code 16",
             "vavdd avdd 0 {vdd}", "vdvdd dvdd 0 {dvdd}",
             "vref vrefsrc 0 dc 1.0 ac 1", "rref vrefsrc vref 1k", "xcref vref 0 cap_cmim w=20u l=20u",
             "xbias avdd 0 ibias vcp bramp_bias", "xvtoi avdd 0 vref ibias iref sense sense bramp_vtoi",
             "vhigh high 0 {dvdd}", "rtrim4 high trim4 1k"]
    lines += [f"rtrim{bit} 0 trim{bit} 1k" for bit in range(4)]
    return lines + ["xtrim avdd 0 dvdd vcp iref trim4 trim3 trim2 trim1 trim0 vbp bramp_trim", ""]


def fail(message):
    print(f"{Path(sys.argv[0]).stem}: {message}", file=sys.stderr)
    sys.exit(1)


def nominal_header(header):
    """The corner's models and options at 27 C, 3.3 V and 1.2 V; the last .param wins."""
    text = re.sub(r"(?im)^\.temp\s.*$", ".temp 27", header)
    return text + "\n.param vdd=3.3\n.param dvdd=1.2\n"


def inline(path, replace):
    """A bench file with its includes written out, and the files named in replace swapped for their text."""
    lines = []
    for line in path.read_text().splitlines():
        match = re.match(r"(?i)^\.include\s+(\S+)\s*$", line)
        if not match:
            lines.append(line)
            continue
        included = (path.parent / match[1]).resolve()
        if included in replace:
            lines.append(replace[included])
        elif included.is_file():
            lines.append(inline(included, replace))
        else:
            fail(f"{path} includes {match[1]}, which is missing")
    return "\n".join(lines)


def link_images(body, folder):
    """Links each logic image into the run folder, because ngspice lowers the case of sim_args."""
    for name in re.findall(r'"\$ROOT/build/rtl/(\w+\.vvp)"', body):
        image = ROOT / "build/rtl" / name
        if not image.is_file():
            fail(f"{image} is missing, run make -s rtl first")
        link = folder / name
        link.unlink(missing_ok=True)
        link.symlink_to(image)
        body = body.replace(f'"$ROOT/build/rtl/{name}"', f'"./{name}"')
    if "$ROOT" in body:
        fail("a deck names another file under $ROOT")
    return body


def kit_cells(body, netlist):
    """Standard cells that the deck uses and the netlist lacks, copied from the kit."""
    defined = {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", netlist.read_text() + body)}
    used = {name.lower() for name in re.findall(r"(?im)^x.*\s(sg13g2_\w+)\s*$", body)} - defined
    library = STDCELLS.read_text()
    blocks = []
    for name in sorted(used):
        block = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends\b.*?$", library)
        if not block:
            fail(f"the kit has no standard cell {name}")
        blocks.append(block[0])
    return "\n".join(blocks)


def written_out(name, replace=None):
    """A file of benches/ with its includes written out. replace swaps included files, named as from
    benches/, for text, and the top cell comes from spice/bramp.sp unless it is swapped too."""
    swaps = {(ROOT / "benches" / name).resolve(): text for name, text in (replace or {}).items()}
    swaps.setdefault(TOP, TOP.read_text())
    return inline(ROOT / "benches" / name, swaps)


def deck_body(name, replace=None):
    """A bench deck written out, without its title line."""
    return written_out(name, replace).split("\n", 1)[1]


def command_deck(title, header, netlist, folder, body):
    """A whole-circuit deck for a command bench: the corner's header, the blocks' netlist, the standard
    cells that they lack, and the body."""
    body = link_images(body, folder)
    (folder / "kit_cells.spice").write_text(kit_cells(body, netlist) + "\n")
    return "\n".join([title, header, f".include {netlist}", ".include kit_cells.spice", body])


def simulate(folder, name, deck):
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


def measured(log, name):
    """The one value of a measure in an ngspice log, which may be followed by its from= and to=."""
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)", log)
    if len(found) != 1:
        fail(f"{name} is printed {len(found)} times, not once")
    try:
        value = float(found[0])
    except ValueError:
        fail(f"{name} is not a number: {found[0]}")
    if value != value or abs(value) == float("inf"):
        fail(f"{name} is not finite: {found[0]}")
    return value


def output_switches(netlist):
    """ngspice current probes of the 36 switches that steer each cell to out, in select order."""
    selects = [f"sw{k}" for k in range(36)]
    block = re.search(r"(?ims)^\.subckt\s+bramp_array\s.*?^\.ends\b", netlist)
    if not block:
        fail("the netlist has no subcircuit bramp_array")
    probes = {}
    for line in block[0].splitlines():
        words = line.split()
        if len(words) < 6 or words[0][0] not in "xX":
            continue
        name = words[0].lower()

        # drawn array: one flat device whose gate is a select and one of whose channel ends is out
        if words[5].lower().startswith("sg13_hv_pmos") and words[2] in selects and "out" in (words[1], words[3]):
            probes.setdefault(words[2], []).append(f"@n.xarray.{name}.nsg13_hv_pmos[ids]")

        # schematic array: one cell instance, whose own xon switch goes to out
        elif len(words) >= 9 and words[8].lower() == "bramp_cell" and words[4] in selects:
            probes.setdefault(words[4], []).append(f"@n.xarray.{name}.xon.nsg13_hv_pmos[ids]")
    missing = [select for select in selects if len(probes.get(select, [])) != 1]
    if missing:
        fail(f"no single output switch found for {', '.join(missing)}")
    return [probes[select][0] for select in selects]


def metered(top, groups):
    """The top cell with each block's avdd pin on a net of its own group, fed from avdd through a 0 V
    meter vmeter_GROUP. groups maps an instance name's stem (xdriver12 -> driver) to its group."""
    lines, used = [], []
    for line in top.splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x") and "avdd" in words[1:]:
            match = re.fullmatch(r"x([a-z]+?)\d*", words[0].lower())
            if not match or match[1] not in groups:
                raise ValueError(f"{words[0]} is on avdd and in no group")
            group = groups[match[1]]
            if group not in used:
                used.append(group)
            line = " ".join(f"avdd_{group}" if word == "avdd" else word for word in words)
        elif words and words[0].lower() == ".ends":
            lines += [f"vmeter_{group} avdd avdd_{group} 0" for group in used]
        lines.append(line)
    if not used:
        raise ValueError("no block of the top cell is on avdd")
    return "\n".join(lines), used


def unmetered(total, blocks, limit):
    """Supply current that no block meter saw; more than limit means a path around the meters."""
    rest = total - sum(blocks.values())
    if abs(rest) > limit:
        raise ValueError(f"the blocks draw {sum(blocks.values()):.3f} and the supply {total:.3f}")
    return rest
