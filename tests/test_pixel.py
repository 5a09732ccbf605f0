import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from model import pixel

CASES = Path(__file__).parent / "cases"
HEADER = "* tt\n.lib models.lib mos_tt\n.option seed=1\n.temp 27\n.param vdd=3.3\n.param dvdd=1.2"


def linear_run(charges=(0, 1000, 2000, 5000, 10000, 20000), low=12e-6, high=36e-6, reset=2.0):
    charges = np.array(charges, dtype=float)
    return pixel.PixelRun(charges, np.full_like(charges, reset), reset - low * charges,
                          np.full_like(charges, reset), reset - high * charges)


def copied(tmp_path, edit=None):
    text = (CASES / "pixel_tt" / pixel.RESULTS).read_text()
    (tmp_path / pixel.RESULTS).write_text(edit(text) if edit else text)
    return tmp_path


def test_deck_starts_with_its_title_and_the_header():
    text = pixel.deck(HEADER)
    lines = text.splitlines()
    assert lines[0] and not lines[0].startswith((".", "*"))
    assert text.split("\n", 1)[1].startswith(HEADER)
    assert f".include {pixel.PIXEL}" in lines and pixel.PIXEL.is_file()


def test_deck_has_a_pixel_and_column_for_each_charge():
    text = pixel.deck(HEADER)
    packets = re.findall(r"(?m)^xpixel(\d+) avdd 0 col\1 rst tx dcg sel vbn\1 bramp_pixel packet=(\d+)", text)
    assert [int(packet) for _, packet in packets] == list(pixel.CHARGES)
    for index in range(len(pixel.CHARGES)):
        assert re.search(rf"(?m)^icolref{index} avdd vbn{index} 4u$", text)
        assert re.search(rf"(?m)^cwire{index} col{index} 0 200f$", text)


def test_deck_gives_every_mosfet_its_junctions_and_runs_one_thread():
    text = pixel.deck(HEADER)
    for line in re.findall(r"(?m)^x.*sg13_hv_nmos.*$", text):
        assert all(f" {name}=" in line for name in ("as", "ad", "ps", "pd")), line
    control = text[text.index(".control"):]
    assert "set num_threads=1" in control
    assert re.search(rf"(?m)^wrdata {pixel.RESULTS} lg_reset lg_signal hg_reset hg_signal$", control)


def test_controls_follow_the_read_order():
    states = {time: dict(zip(pixel.CONTROLS, levels)) for time, *levels in pixel.STATES}
    times = sorted(states)
    at = {name: next(states[start] for start in reversed(times) if start <= time) for name, time in pixel.SAMPLES}
    assert at["lg_reset"] == {"sel": 1, "rst": 0, "tx": 0, "dcg": 1}
    assert at["lg_signal"] == {"sel": 1, "rst": 0, "tx": 0, "dcg": 1}
    assert at["hg_reset"] == {"sel": 1, "rst": 1, "tx": 0, "dcg": 0}
    assert at["hg_signal"] == {"sel": 1, "rst": 1, "tx": 0, "dcg": 0}
    transfers = [(time, state["dcg"]) for time, state in states.items() if state["tx"]]
    assert [dcg for _, dcg in sorted(transfers)] == [1, 0]
    assert pixel.SAMPLES[1][1] > transfers[0][0] and pixel.SAMPLES[3][1] > transfers[1][0]


def test_pwl_sources_reach_dvdd_and_change_in_nanoseconds():
    source = pixel.control_source("tx")
    assert "{dvdd}" in source and re.search(r"(?m)^rtx tx_source tx 1k$", source)
    words = re.search(r"pwl\((.*)\)", source)[1].split()
    times = [float(word.rstrip("u")) for word in words[::2]]
    assert np.all(np.diff(times) > 0)
    assert min(np.diff(times)) == pytest.approx(pixel.EDGE)


def test_stored_run_is_read():
    run = pixel.read(CASES / "pixel_tt")
    assert list(run.charges) == list(pixel.CHARGES)
    assert np.all(np.abs(run.lg_reset - run.hg_reset) < 5e-3)


def test_stored_run_has_the_small_signal_ratio_of_its_capacitances():
    # 10.3 fF over 3.42 fF is 3.012, and a ratio of 3.2 is what a chain bent at reset gave
    run = pixel.read(CASES / "pixel_tt")
    assert pixel.gain_ratio(run) == pytest.approx(3.02, rel=0.01)
    dark = pixel.dark_gains(run)
    assert dark["hg"] / dark["lg"] == pytest.approx(3.02, rel=0.01)
    assert 0.835 < pixel.chain_gain(run) < 0.86
    assert 0.835 < dark["hg"] / pixel.HIGH_GAIN < 0.86


def test_stored_run_chain_is_linear_over_the_high_gain_read():
    run = pixel.read(CASES / "pixel_tt")
    swings = pixel.cds_swings(run)["hg"]
    gains = [pixel.slope(run, "hg", charge) for charge in run.charges[(run.charges > 0) & (swings < 0.8)]]
    assert max(gains) / min(gains) - 1 < 0.02


def test_missing_results_fail(tmp_path):
    with pytest.raises(ValueError):
        pixel.read(tmp_path)


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("2.1", "2.x", 1),
    lambda text: text.replace("2.1", "nan", 1),
    lambda text: text.replace("2.1", "inf", 1),
    lambda text: "\n".join(text.splitlines()[:-1]) + "\n",
    lambda text: "\n".join(line.rsplit(" ", 2)[0] for line in text.splitlines()) + "\n",
    lambda text: "",
])
def test_garbled_results_fail(tmp_path, edit):
    with pytest.raises(ValueError):
        pixel.read(copied(tmp_path, edit))


def test_results_of_other_charges_fail(tmp_path):
    copied(tmp_path)
    with pytest.raises(ValueError):
        pixel.read(tmp_path, charges=pixel.CHARGES[:-1] + (250000,))


def test_swings_are_reset_less_signal():
    swings = pixel.cds_swings(linear_run())
    assert swings["lg"][3] == pytest.approx(0.060)
    assert swings["hg"][3] == pytest.approx(0.180)


def test_gains_of_a_linear_pixel():
    run = linear_run()
    assert pixel.column_gains(run) == {"lg": pytest.approx(12e-6), "hg": pytest.approx(36e-6)}
    assert pixel.chain_gain(run) == pytest.approx(36e-6 * 3.42e-15 / 1.602e-19)
    assert pixel.gain_ratio(run) == pytest.approx(3.0)
    assert pixel.gain_ratio(linear_run(low=36e-6, high=12e-6)) == pytest.approx(1 / 3)


def test_gain_uses_only_the_small_signal_charges():
    run = linear_run(charges=(0, 1000, 5000, 10000, 20000, 40000))
    bent = pixel.PixelRun(run.charges, run.lg_reset, run.lg_signal, run.hg_reset,
                          np.where(run.charges > 15000, run.hg_reset - 0.7, run.hg_signal))
    assert pixel.column_gains(bent)["hg"] == pytest.approx(36e-6)


def test_truncated_sweep_fails():
    with pytest.raises(ValueError):
        pixel.gain_ratio(linear_run(charges=(0, 1000)))
    with pytest.raises(ValueError):
        pixel.chain_gain(linear_run(charges=(0, 20000, 40000)))


def test_inverted_swing_fails():
    run = linear_run()
    with pytest.raises(ValueError):
        pixel.gain_ratio(pixel.PixelRun(run.charges, run.lg_signal, run.lg_reset, run.hg_reset, run.hg_signal))


def test_run_with_unequal_or_falling_entries_fails():
    run = linear_run()
    with pytest.raises(ValueError):
        pixel.PixelRun(run.charges, run.lg_reset[:-1], run.lg_signal, run.hg_reset, run.hg_signal)
    with pytest.raises(ValueError):
        pixel.PixelRun(run.charges[::-1], run.lg_reset, run.lg_signal, run.hg_reset, run.hg_signal)



def expanding_run(charges=np.arange(0, 100001, 500.0), gain=0.8, expansion=0.1, reset=1.8):
    """A pixel whose chain gain rises with the sense node's fall, s = gain (d + expansion d^2 / 2)."""
    charges = np.asarray(charges, dtype=float)
    columns = {}
    for read, volts in (("lg", pixel.LOW_GAIN), ("hg", pixel.HIGH_GAIN)):
        fall = np.minimum(volts * charges, 1.2)
        columns[read] = reset - gain * (fall + expansion * fall ** 2 / 2)
    flat = np.full_like(charges, reset)
    return pixel.PixelRun(charges, flat, columns["lg"], flat, columns["hg"])


def test_dark_gains_of_an_expanding_pixel_are_its_small_signal_gains():
    dark = pixel.dark_gains(expanding_run())
    assert dark["lg"] == pytest.approx(0.8 * pixel.LOW_GAIN, rel=1e-6)
    assert dark["hg"] == pytest.approx(0.8 * pixel.HIGH_GAIN, rel=1e-6)
    assert dark["hg"] / dark["lg"] == pytest.approx(10.3 / 3.42, rel=1e-6)


def test_slope_of_an_expanding_pixel_rises_with_the_swing():
    run = expanding_run()
    fall = pixel.HIGH_GAIN * 10000
    assert pixel.slope(run, "hg", 10000) == pytest.approx(0.8 * (1 + 0.1 * fall) * pixel.HIGH_GAIN, rel=1e-6)
    with pytest.raises(ValueError):
        pixel.slope(run, "hg", 150000)


def test_ratio_is_a_fit_over_the_linear_charges_not_one_charge():
    # the high-gain swing is 3 x the low-gain one plus a residue orthogonal to it, so the fit gives
    # exactly 3 while the charges alone give 3.5, 2.5 and 3.17
    charges = np.array([0, 1000, 2000, 3000, 40000], dtype=float)
    low = np.array([0, 0.01, 0.02, 0.03, 0.4])
    high = np.array([0, 0.035, 0.05, 0.095, 0.9])
    run = pixel.PixelRun(charges, np.full(5, 2.0), 2.0 - low, np.full(5, 2.0), 2.0 - high)
    assert pixel.gain_ratio(run) == pytest.approx(3.0, rel=1e-9)


def test_ratio_of_an_expanding_pixel_lies_between_its_dark_and_its_swing_ratio():
    run = expanding_run()
    ratio = pixel.gain_ratio(run)
    swings = pixel.cds_swings(run)
    chosen = pixel.linear(run)
    assert 10.3 / 3.42 * 1.01 < ratio < np.max(swings["hg"][chosen] / swings["lg"][chosen])


def test_sense_node_holds_its_charge_under_the_shunt(tmp_path):
    # the deck's 1 tohm shunt droops the sense node by about 1 mv a us unless the model returns its
    # current, so a read of no charge must stay within 0.1 mv of zero
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    osdi = sorted((kit / "osdi").glob("*.osdi"))
    assert osdi, f"no osdi models under {kit}"
    (tmp_path / ".spiceinit").write_text("".join(f"osdi '{path}'\n" for path in osdi))
    header = "\n".join([f".lib {kit / 'models' / 'cornerMOShv.lib'} mos_tt", ".temp 27", ".param vdd=3.3",
                        ".param dvdd=1.2", ".option method=gear reltol=1e-4"])
    (tmp_path / "pixel.sp").write_text(pixel.deck(header, charges=(0, 2000)))
    done = subprocess.run(["ngspice", "-b", "pixel.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout[-2000:]
    run = pixel.read(tmp_path, charges=(0, 2000))
    swings = pixel.cds_swings(run)
    assert abs(swings["lg"][0]) < 1e-4 and abs(swings["hg"][0]) < 1e-4
    assert swings["hg"][1] == pytest.approx(0.84 * 2000 * pixel.HIGH_GAIN, rel=0.03)
