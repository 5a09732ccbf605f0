import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from benches.decks import TOP, command_deck, deck_body, fail, measured, metered, simulate, unmetered  # noqa: E402

# avdd of each block instance in bramp, by group
GROUPS = {"array": "array", "vtoi": "vtoi_trim", "trim": "vtoi_trim", "bias": "bias", "load": "load",
          "comp": "comparator", "driver": "drivers"}
UNMETERED_UA = 0.01

folder = Path(os.environ["SIGNOFF_DIR"])
header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
netlist = Path(os.environ["SIGNOFF_NETLIST"])

try:
    top, groups = metered(TOP.read_text(), GROUPS)
except ValueError as error:
    fail(str(error))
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
try:
    rest = unmetered(avdd_ua, blocks, UNMETERED_UA)
except ValueError as error:
    fail(f"{error} uA of avdd")

for group, current in blocks.items():
    print(f"{group}_ua = {current:.3f}")
print(f"unmetered_ua = {round(rest, 4) or 0.0:.4f}")
print(f"avdd_ua = {avdd_ua:.3f}")
print(f"dvdd_ua = {dvdd_ua:.3f}")
print(f"total_mw = {measured(log, 'total_mw'):.5f}")
