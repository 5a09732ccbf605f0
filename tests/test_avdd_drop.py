import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
from avdd_drop import LSB_UA, NetworkError, estimate, solve, transfer  # noqa: E402

LENGTH = 100.0
SINKS = 20


def strap(feeds):
    """A 0.6 um Metal2 rail with evenly spaced one-finger sinks, fed through one Via2 at each end named."""
    network = {"wires": {"rail0": {"layer": "Metal2", "box": [0.0, -0.3, LENGTH + LENGTH / SINKS, 0.3]}},
               "vias": [], "pins": [], "row_y": {"0": 0.0},
               "sinks": [{"row": 0, "x": LENGTH * (k + 1) / SINKS, "cell": "unary0", "fingers": 1}
                         for k in range(SINKS)]}
    for name, x in feeds:
        network["wires"][name] = {"layer": "Metal3", "box": [x - 0.5, -0.5, x + 0.5, 0.5]}
        network["vias"].append({"layer": "Via2", "lower": "rail0", "upper": name, "count": 1, "x": x, "y": 0.0})
        network["pins"].append(name)
    return network


def test_strap_fed_at_one_end():
    drops = solve(strap([("feed", 0.0)]))
    current = LSB_UA * 1e-6
    segment = 0.088 * (LENGTH / SINKS) / 0.6
    far = 9.0 * SINKS * current + segment * current * SINKS * (SINKS + 1) / 2
    assert drops[-1] == pytest.approx(far, rel=1e-9)
    assert drops[0] == pytest.approx(9.0 * SINKS * current + segment * current * SINKS, rel=1e-9)
    assert max(drops) == drops[-1]


def test_either_end_gives_the_mirror_drop():
    left = solve(strap([("feed", 0.0)]))
    right = solve(strap([("feed", LENGTH + LENGTH / SINKS)]))
    assert right[0] == pytest.approx(left[-1], rel=1e-9)
    assert right[-1] == pytest.approx(left[0], rel=1e-9)
    assert max(right) == right[0] and max(left) == left[-1]


def test_strap_fed_at_both_ends():
    network = strap([("left", 0.0), ("right", LENGTH + LENGTH / SINKS)])
    for via in network["vias"]:
        via["count"] = 10 ** 9
    one_end = strap([("feed", 0.0)])
    one_end["vias"][0]["count"] = 10 ** 9
    # each half of a strap fed at both ends is a strap of SINKS / 2 fed at one end
    both, single = max(solve(network)), max(solve(one_end))
    half = SINKS // 2
    assert both / single == pytest.approx(half * (half + 1) / (SINKS * (SINKS + 1)), rel=1e-6)


def test_maximum_sheet_drops_more():
    typical = max(solve(strap([("feed", 0.0)]), "typical"))
    maximum = max(solve(strap([("feed", 0.0)]), "maximum"))
    assert typical < maximum < 2.3 * typical


def uniform(offset=0.0):
    errors = {f"unary{k}": offset for k in range(31)}
    errors.update({f"binary{b}": offset for b in range(5)})
    return errors


@pytest.mark.parametrize("error", [0.01, -0.01])
def test_one_unary_cell_off(error):
    errors = uniform()
    errors["unary0"] = error
    inl, dnl, full_scale = transfer(errors)
    assert inl == pytest.approx(abs(32 * error * (1 - 32 / 1023)), rel=0.02)
    assert dnl == pytest.approx(abs(32 * error), rel=0.05)
    assert full_scale == pytest.approx(32 * error / 1023, rel=1e-6)


def test_equal_errors_only_shift_full_scale():
    inl, dnl, full_scale = transfer(uniform(-0.004))
    assert inl < 1e-9 and dnl < 1e-9
    assert full_scale == pytest.approx(-0.004)


def test_drop_lowers_full_scale():
    network = strap([("feed", 0.0)])
    network["sinks"] = [dict(network["sinks"][0], cell=name)
                        for name in [f"unary{k}" for k in range(31)] + [f"binary{b}" for b in range(5)]]
    result = estimate(network, 4.0)
    assert result["full_scale_pct"] == pytest.approx(-100 * 4.0 * result["drop_max_mv"] * 1e-3, rel=1e-6)
    assert result["full_scale_pct"] < 0


def test_missing_cell_fails():
    with pytest.raises(NetworkError, match="unary1"):
        estimate(strap([("feed", 0.0)]), 4.0)


@pytest.mark.parametrize("garble", ["sink", "via", "pin", "empty"])
def test_garbled_network_fails(garble):
    network = strap([("feed", 0.0)])
    if garble == "sink":
        network["sinks"][0]["row"] = 5
    elif garble == "via":
        network["vias"][0]["x"] = LENGTH + 10
    elif garble == "pin":
        network["pins"] = []
    else:
        network["wires"]["rail0"]["box"] = [0.0, 0.3, LENGTH, 0.3]
    with pytest.raises(NetworkError):
        solve(network)


def test_missing_or_broken_file_fails(tmp_path):
    script = str(ROOT / "layout/avdd_drop.py")
    absent = subprocess.run([sys.executable, script, str(tmp_path / "absent.json")], capture_output=True, text=True)
    broken = tmp_path / "broken.json"
    broken.write_text(json.dumps({"wires": {}})[:-3])
    garbled = subprocess.run([sys.executable, script, str(broken)], capture_output=True, text=True)
    assert absent.returncode != 0 and garbled.returncode != 0
    assert "avdd_drop:" in absent.stderr and "avdd_drop:" in garbled.stderr
