import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CLOCK_NS = 50.0


def run_row(tmp_path, mode, arguments):
    """The bench top in Icarus with the behavioural analog side of the timing diagrams: every change of the
    controls as (time, {name: value}), and the latched codes."""
    image = tmp_path / f"{mode}.vvp"
    sources = [ROOT / "rtl" / "bramp_ctrl.sv", ROOT / "benches" / "sequencer.sv", ROOT / "doc" / "plots" / "timing.sv"]
    subprocess.run(["iverilog", "-g2012", "-Wall", f"-DBENCH_{mode.upper()}", "-s", "timing_top", "-o", str(image),
                    *map(str, sources)], check=True)
    output = subprocess.run(["vvp", "-n", str(image), *arguments, "+stop_ns=26000"], check=True, capture_output=True,
                            text=True).stdout
    changes = []
    for line in output.splitlines():
        fields = line.split()
        if fields and re.fullmatch(r"[\d.]+", fields[0]):
            values = dict(field.split("=") for field in fields[1:])
            if "x" not in values.values():
                changes.append((float(fields[0]), {name: int(value) for name, value in values.items()}))
    codes = re.search(r"^codes (.*)$", output, re.M)
    assert changes and codes, "the row printed no changes or no codes"
    return changes, {name: int(value) for name, value in (field.split("=") for field in codes[1].split())}


def rising_clocks(changes):
    """The state settled after each rising clock edge."""
    states = []
    for index, (time, state) in enumerate(changes):
        if state["clk"] == 1 and (index == 0 or changes[index - 1][1]["clk"] == 0):
            settled = state
            for later_time, later in changes[index + 1:]:
                if later_time >= time + CLOCK_NS / 2:
                    break
                settled = later
            states.append(settled)
    return states


def windows(states):
    """For each window: its slot, the clocks from its opening, and the states while it is open."""
    found = []
    for index, state in enumerate(states):
        if state["window_open"] and (index == 0 or not states[index - 1]["window_open"]):
            found.append((state["window"], index, []))
        if state["window_open"]:
            found[-1][2].append(state)
    return found


@pytest.mark.parametrize("mode, starts, lengths, gains", [
    ("function", (975, 871, 983, 655), (64, 64, 64, 64), (0, 0, 0, 0)),
    ("gain", (975, 938, 1023, 535), (64, 64, 128, 128), (0, 0, 1, 1)),
])
def test_row_windows_and_preset(tmp_path, mode, starts, lengths, gains):
    changes, codes = run_row(tmp_path, mode, [f"+lg_start={starts[1]}", f"+hg_start={starts[3]}"])
    states = rising_clocks(changes)
    found = windows(states)
    assert [slot for slot, _, _ in found] == [0, 1, 2, 3]
    assert sum(state["preset"] for state in states) == 4
    for (slot, opened, inside), start, length, gain in zip(found, starts, lengths, gains):
        # preset comes one clock after the window opens, with the window's first code, and the ramp
        # then falls one code a clock over the window's length
        assert inside[1]["preset"] == 1 and inside[1]["code"] == start
        assert sum(state["preset"] for state in inside) == 1
        assert inside[1 + length]["code"] == start - length
        assert all(state["gain"] == gain for state in inside)
    assert min(codes[name] for name in ("lg_reset", "lg_signal", "hg_reset", "hg_signal")) > 0


def test_ramp_is_parked_before_the_high_gain_reset_in_normal_mode(tmp_path):
    changes, _ = run_row(tmp_path, "function", ["+lg_start=871", "+hg_start=655"])
    states = rising_clocks(changes)
    _, opened, _ = windows(states)[2]
    assert all(state["code"] == 983 and not state["az"] for state in states[opened - 7:opened + 2])
    assert states[opened - 9]["code"] != 983
