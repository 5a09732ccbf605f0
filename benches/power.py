import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from benches.decks import TOP, command_deck, deck_body, fail, measured, simulate  # noqa: E402

# avdd of each block instance in bramp, by group
GROUPS = {"array": "array", "vtoi": "vtoi_trim", "trim": "vtoi_trim", "bias": "bias", "load": "load",
          "comp": "comparator", "driver": "drivers"}
UNMETERED_UA = 0.01

folder = Path(os.environ["SIGNOFF_DIR"])
header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
netlist = Path(os.environ["SIGNOFF_NETLIST"])


def metered_top():
    """spice/bramp.sp with each block's avdd pin on its own net, fed from avdd through a 0 V meter."""
    lines, groups = [], set()
    for line in TOP.read_text().splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x") and "avdd" in words[1:]:
            match = re.fullmatch(r"x([a-z]+?)\d*", words[0].lower())
            if not match or match[1] not in GROUPS:
                fail(f"{words[0]} is on avdd and in no group")
            group = GROUPS[match[1]]
            groups.add(group)
            line = " ".join(f"avdd_{group}" if word == "avdd" else word for word in words)
        elif words and words[0].lower() == ".ends":
            lines += [f"vmeter_{group} avdd avdd_{group} 0" for group in sorted(groups)]
        lines.append(line)
    return "\n".join(lines), sorted(groups)


top, groups = metered_top()
body = deck_body("power.sp", {"../spice/bramp.sp": top})
span = re.search(r"(?m)^\.meas tran avdd_ua avg .*( from=\S+ to=\S+)$", body)
if not span:
    fail("power.sp has no average of the avdd current")
measures = [f".meas tran {group}_ua avg par('i(v.xdut.vmeter_{group})*1e6'){span[1]}" for group in groups]
body = re.sub(r"(?m)^\.end\s*$", "\n".join(measures) + "\n.end", body)
log = simulate(folder, "power", command_deck("supply power with a 20 mhz ramp running", header, netlist, folder, body))

avdd_ua = measured(log, "avdd_ua")
dvdd_ua = measured(log, "dvdd_ua")
blocks = {group: measured(log, f"{group}_ua") for group in groups}
unmetered = avdd_ua - sum(blocks.values())
if abs(unmetered) > UNMETERED_UA:
    fail(f"the blocks draw {sum(blocks.values()):.3f} uA and avdd {avdd_ua:.3f} uA")

for group, current in blocks.items():
    print(f"{group}_ua = {current:.3f}")
print(f"unmetered_ua = {unmetered:.4f}")
print(f"avdd_ua = {avdd_ua:.3f}")
print(f"dvdd_ua = {dvdd_ua:.3f}")
print(f"total_mw = {measured(log, 'total_mw'):.5f}")
