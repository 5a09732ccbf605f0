import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
from merge_fingers import NetlistError, merge  # noqa: E402

HEAD = "* cell, extracted by Magic\n.subckt cell avdd vbp out\n"
TAIL = "Cw0 avdd out 1.5e-14\nCw1 vbp avdd 2e-15\n.ends cell\n"

# three fingers of one device, the middle one written with source and drain the other way round,
# a second device on other nets, and a dummy whose four terminals are avdd
FINGERS = [
    "X0 out vbp avdd avdd sg13_hv_pmos ad=95f pd=0.88u as=0.17p ps=1.68u w=0.5u l=8u pre_layout=0",
    "X1 avdd vbp out avdd sg13_hv_pmos ad=0.17p pd=1.68u as=95f ps=0.88u w=0.5u l=8u pre_layout=0",
    "X2 out vbp avdd avdd sg13_hv_pmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=8u pre_layout=0",
    "X3 out avdd vbp avdd sg13_hv_pmos ad=95f pd=0.88u as=95f ps=0.88u w=1u l=0.45u pre_layout=0",
    "X4 avdd avdd avdd avdd sg13_hv_pmos ad=95f pd=0.88u as=4.2n ps=0.03 w=0.5u l=8u pre_layout=0",
]


def devices(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("XM"):
            fields = line.split()
            params = dict(field.split("=") for field in fields[6:])
            found[tuple(fields[1:5])] = params
    return found


def test_known_answer():
    text, count, _ = merge(HEAD + "\n".join(FINGERS) + "\n" + TAIL)
    assert count == 2
    found = devices(text)
    source = found[("out", "vbp", "avdd", "avdd")]
    assert float(source["w"]) == pytest.approx(1.5e-6)
    assert float(source["ng"]) == 3
    assert source["l"] == "8u"
    assert float(source["ad"]) == pytest.approx(3 * 95e-15)
    assert float(source["as"]) == pytest.approx(0.17e-12 + 0.17e-12 + 95e-15)
    assert float(source["pd"]) == pytest.approx(3 * 0.88e-6)
    assert float(source["ps"]) == pytest.approx(1.68e-6 + 1.68e-6 + 0.88e-6)
    switch = found[("out", "avdd", "vbp", "avdd")]
    assert float(switch["w"]) == pytest.approx(1e-6) and switch["l"] == "0.45u"


def test_capacitors_and_ports_are_kept():
    text, _, _ = merge(HEAD + "\n".join(FINGERS) + "\n" + TAIL)
    assert ".subckt cell avdd vbp out" in text
    assert "Cw0 avdd out 1.5e-14" in text and "Cw1 vbp avdd 2e-15" in text
    assert text.rstrip().endswith(".ends cell")


def test_shorted_dummy_is_dropped_and_its_area_is_not_summed():
    text, _, _ = merge(HEAD + "\n".join(FINGERS) + "\n" + TAIL)
    assert ("avdd", "avdd", "avdd", "avdd") not in devices(text)
    assert "4.2e-09" not in text


def test_device_with_shorted_channel_but_a_gate_is_kept():
    line = "X0 avdd vbp avdd avdd sg13_hv_pmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=8u"
    text, count, _ = merge(HEAD + line + "\n" + TAIL)
    assert count == 1 and ("avdd", "vbp", "avdd", "avdd") in devices(text)


def test_either_order_gives_the_same_sums():
    forward, _, _ = merge(HEAD + "\n".join(FINGERS) + "\n" + TAIL)
    flipped_first = [FINGERS[1], FINGERS[2], FINGERS[0]] + FINGERS[3:]
    backward, _, _ = merge(HEAD + "\n".join(flipped_first) + "\n" + TAIL)
    one = devices(forward)[("out", "vbp", "avdd", "avdd")]
    other = devices(backward)[("avdd", "vbp", "out", "avdd")]
    assert float(other["w"]) == pytest.approx(float(one["w"]))
    assert float(other["as"]) == pytest.approx(float(one["ad"]))
    assert float(other["ad"]) == pytest.approx(float(one["as"]))
    assert float(other["ps"]) == pytest.approx(float(one["pd"]))
    assert float(other["pd"]) == pytest.approx(float(one["ps"]))


def test_different_lengths_stay_apart():
    lines = [FINGERS[0], FINGERS[0].replace("X0", "X9").replace("l=8u", "l=1u")]
    text, count, _ = merge(HEAD + "\n".join(lines) + "\n" + TAIL)
    assert count == 2


@pytest.mark.parametrize("bad", [
    "X0 out vbp avdd sg13_hv_pmos w=0.5u l=8u",
    "X0 out vbp avdd avdd sg13_hv_pmos w=0.5u l=8u as=",
    "X0 out vbp avdd avdd sg13_hv_pmos w=half l=8u",
    "X0 out vbp avdd avdd sg13_hv_pmos w=0.5u",
])
def test_garbled_device_fails(bad):
    with pytest.raises(NetlistError):
        merge(HEAD + bad + "\n" + TAIL)


def test_empty_netlist_fails():
    with pytest.raises(NetlistError):
        merge("* nothing here\n")


def test_missing_input_fails(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "layout/merge_fingers.py"), str(tmp_path / "absent.spice"),
                           str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert done.returncode != 0
    assert not (tmp_path / "out.spice").exists()


CASE = ROOT / "tests/cases/merge_fingers_cell.spice"


def capacitors(text):
    return sorted(line.split() for line in text.splitlines() if line[:1] in "Cc")


def test_every_capacitor_carries_over():
    source = CASE.read_text()
    text, _, _ = merge(source)
    assert len(capacitors(source)) == 7
    assert capacitors(text) == capacitors(source)


def test_only_devices_on_one_port_net_are_dropped():
    text, count, dropped = merge(CASE.read_text())
    assert dropped == {("avdd", "sg13_hv_pmos", "0.5u", "8u"): 2}
    assert count == 5
    assert ("xc_float", "xc_float", "xc_float", "xc_float") in devices(text)


def test_lengths_are_compared_as_numbers():
    found = devices(merge(CASE.read_text())[0])
    source = found[("xa_src", "vbp", "avdd", "avdd")]
    assert float(source["ng"]) == 2 and float(source["w"]) == pytest.approx(1e-6)


def test_port_on_a_continued_line_is_read():
    text, _, dropped = merge(CASE.read_text().replace("avdd vbp out\n+ dump", "vbp out\n+ avdd dump"))
    assert ".subckt pair vbp out avdd dump" in text
    assert sum(dropped.values()) == 2


def test_drops_are_printed(tmp_path):
    target = tmp_path / "merged.spice"
    done = subprocess.run([sys.executable, str(ROOT / "layout/merge_fingers.py"), str(CASE), str(target)],
                          capture_output=True, text=True)
    assert done.returncode == 0
    assert "dropped 2 sg13_hv_pmos w=0.5u l=8u with every terminal on port avdd" in done.stdout
    assert "5 devices" in done.stdout
    assert capacitors(target.read_text()) == capacitors(CASE.read_text())
