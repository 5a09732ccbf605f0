import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FAULTS = ["preset_held_two_clocks", "preset_missing_on_a_jumpless_start"]


def bench_failures(folder):
    """Builds the logic bench in a folder that holds a copy of rtl/, runs it and returns its failure count."""
    image = folder / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "tb_bramp_ctrl", "-o", str(image),
                    str(folder / "rtl" / "bramp_ctrl.sv"), str(folder / "rtl" / "tb_bramp_ctrl.sv")], check=True)
    output = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True).stdout
    found = re.search(r"(?m)^failures = (\d+)$", output)
    if not found:
        raise AssertionError("the logic bench printed no failure count")
    return int(found[1])


def copy_rtl(tmp_path):
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    return tmp_path


def test_bench_passes_unchanged(tmp_path):
    assert bench_failures(copy_rtl(tmp_path)) == 0


@pytest.mark.parametrize("fault", FAULTS)
def test_preset_fault_is_caught(tmp_path, fault):
    folder = copy_rtl(tmp_path)
    subprocess.run(["patch", "-p1", "-s", "-i", str(ROOT / "tests" / "faults" / f"{fault}.patch")], cwd=folder,
                   check=True)
    assert bench_failures(folder) > 0
