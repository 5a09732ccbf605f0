import math
import re

import numpy as np
import pytest

from model import noise, pixel, sensor
from test_pixel import linear_run
from test_sensor import CHARGES, LSB, fine, flat

FREQUENCY = np.geomspace(100, 1e9, 141)


def write_raw(path, names, values, flags="real"):
    lines = ["Title: test", "Date: today", "Plotname: Noise Spectral Density Curves", f"Flags: {flags}",
             f"No. Variables: {len(names)}", f"No. Points: {values.shape[0]}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + np.asarray(values, dtype="<f8").tobytes())


def noise_plot(densities):
    """A .noise plot as ngspice writes it with one point a summary: each device's total and two parts."""
    names, columns = ["frequency", "inoise_spectrum", "onoise_spectrum"], [FREQUENCY, FREQUENCY * 0, None]
    for device, level in densities.items():
        density = np.full(FREQUENCY.size, level)
        names += [f"onoise_{device}", f"onoise_{device}_flicker", f"onoise_{device}_idid"]
        columns += [np.sqrt(density), np.sqrt(density / 3), np.sqrt(2 * density / 3)]
    columns[2] = np.sqrt(np.full(FREQUENCY.size, sum(densities.values())))
    return names, np.column_stack(columns)


DEVICES = {
    "n.xcomp.xinpix.nsg13_hv_pmos": 1e-12,
    "n.xcomp.xshaz.xinvert.xn0.nsg13_lv_nmos": 1e-16,
    "n.xbias.xr1.nr1": 1e-17,
    "n.xpixel0.xfollower.nsg13_hv_nmos": 4e-13,
    "n.xpixel0.xselect.nsg13_hv_nmos": 1e-14,
    "n.xpixel0.xbias.nsg13_hv_nmos": 1e-13,
    "n.xcolref0.nsg13_hv_nmos": 1e-13,
    "n.xload.xrload.nr1": 2e-14,
}


def test_cds_weight_is_zero_at_multiples_of_the_interval_and_four_between():
    interval = 3.5e-6
    assert noise.cds_weight([0.0, 1 / interval, 2 / interval], interval) == pytest.approx([0, 0, 0], abs=1e-20)
    assert noise.cds_weight(0.5 / interval, interval) == pytest.approx(4)


def test_intervals_are_the_reset_window_and_the_gap():
    assert noise.cds_interval(sensor.GAIN_1_WINDOW[1]) == pytest.approx(70 * 50e-9)
    assert noise.cds_interval(sensor.GAIN_4_WINDOW[1]) == pytest.approx(134 * 50e-9)


def test_white_noise_in_a_wide_band_doubles_through_cds():
    # a single pole at 1 mhz, far above 1 / T: the pair's variance is twice one conversion's
    density = 1e-14 / (1 + (FREQUENCY / 1e6) ** 2)
    single, pair, below = noise.variances(FREQUENCY, density * 25, 5.0, 6.7e-6)
    assert single == pytest.approx(1e-14 * math.pi / 2 * 1e6, rel=0.01)
    assert pair == pytest.approx(2 * single, rel=0.02)
    # below 100 khz the weight has not averaged to 2: its integral is 2 F - sin(2 pi F T) / (pi T)
    edge, interval = noise.SPLIT, 6.7e-6
    assert below == pytest.approx(1e-14 * (2 * edge - math.sin(2 * math.pi * edge * interval) / (math.pi * interval)),
                                  rel=0.02)


def test_flicker_noise_falls_through_cds():
    density = 1e-10 / FREQUENCY / (1 + (FREQUENCY / 1e5) ** 2)
    single, pair, below = noise.variances(FREQUENCY, density, 1.0, 3.5e-6)
    assert pair < 0.5 * single and 0 < below < pair


def test_raw_file_is_read_and_devices_are_split(tmp_path):
    names, values = noise_plot(DEVICES)
    write_raw(tmp_path / "noise.raw", names, values)
    read_names, read_values = noise.read_raw(tmp_path / "noise.raw")
    assert read_names == names and np.array_equal(read_values, values)
    frequency, densities = noise.device_densities(read_names, read_values)
    assert set(densities) == set(DEVICES)
    groups = noise.group_sources(densities)
    assert groups["comparator"] == pytest.approx(np.full(FREQUENCY.size, 1e-12 + 1e-16 + 1e-17))
    assert groups["follower"] == pytest.approx(np.full(FREQUENCY.size, 4e-13))
    assert groups["column_bias"] == pytest.approx(np.full(FREQUENCY.size, 2e-13))
    assert groups["ramp"] == pytest.approx(np.full(FREQUENCY.size, 2e-14))


def test_a_device_of_no_source_fails():
    with pytest.raises(ValueError):
        noise.group_sources({"n.xother.xm1.nsg13_hv_nmos": np.ones(3)})


def test_shares_that_miss_the_spectrum_fail(tmp_path):
    names, values = noise_plot(DEVICES)
    values[:, names.index("onoise_spectrum")] *= 1.01
    with pytest.raises(ValueError):
        noise.device_densities(names, values)


@pytest.mark.parametrize("edit", [
    lambda data: data.replace(b"Binary:\n", b"Values:\n"),
    lambda data: data[:-8],
    lambda data: data.replace(b"No. Points: 141", b"No. Points: 140"),
    lambda data: data.replace(b"Flags: real", b"Flags: complex"),
])
def test_garbled_raw_file_fails(tmp_path, edit):
    names, values = noise_plot(DEVICES)
    write_raw(tmp_path / "noise.raw", names, values)
    path = tmp_path / "noise.raw"
    path.write_bytes(edit(path.read_bytes()))
    with pytest.raises(ValueError):
        noise.read_raw(path)


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(ValueError):
        noise.read_raw(tmp_path / "noise.raw")


def test_stage_gain_is_the_plateau_and_needs_gain():
    magnitude = 16 / np.sqrt(1 + (FREQUENCY / 1e6) ** 2) / np.sqrt(1 + (1 / FREQUENCY) ** 2)
    assert noise.stage_gain(FREQUENCY, magnitude) == pytest.approx(16, rel=1e-3)
    assert noise.corner(FREQUENCY, magnitude, 16) == pytest.approx(1e6, rel=0.1)
    with pytest.raises(ValueError):
        noise.stage_gain(FREQUENCY, magnitude / 20)


def test_ramp_density_passes_the_stage_band_and_stops_outside_its_sweep():
    ramp_frequency = np.geomspace(1e3, 1e8, 101)
    stage = 16 / np.sqrt(1 + (FREQUENCY / 1e6) ** 2)
    density = noise.ramp_density(FREQUENCY, ramp_frequency, np.full(101, 1e-8), FREQUENCY, stage)
    inside = (FREQUENCY > 2e3) & (FREQUENCY < 1e4)
    assert density[inside] == pytest.approx(256e-16, rel=1e-3)
    assert np.all(density[FREQUENCY < 1e3] == 0) and np.all(density[FREQUENCY > 1e8] == 0)


def test_noise_deck_holds_the_gates_quietly_and_keeps_shunts_out():
    text = noise.noise_deck((234e-6, 234e-6), 1.2)
    holds = [line for line in text.splitlines() if line.startswith("rhold")]
    assert len(holds) == 2 and all(line.endswith("1e11 noisy=0") for line in holds)
    assert "rshunt" not in text.lower()
    assert "set num_threads=1" in text
    assert re.search(r"(?m)^xcomp avdd 0 dvdd ibias ramp pix vcal low low low low cmp bramp_comp$", text)
    assert text.count("noise v(xcomp.out) vcolumn") == 2 and "alter vgain dc=1.2" in text
    assert re.search(r"(?m)^xpixel0 avdd 0 col0 rst tx dcg sel vbn0 bramp_pixel", text)


def test_delay_run_crosses_each_window_after_its_lead():
    windows = [(0.94, 19.6e3, 0.92, 0.098), (0.235, 4.9e3, 0.176, 0.0245)]
    plan, end = noise.delay_plan(windows)
    for (begin, start, crossing), (_, slope, _, lead) in zip(plan, windows):
        assert start == pytest.approx(begin + noise.AZ_TIME + 2 * noise.PERIOD)
        assert crossing - start == pytest.approx(lead / slope)
    assert plan[1][0] == pytest.approx(plan[0][2] + noise.DELAY_AFTER)
    assert end == pytest.approx(plan[1][2] + noise.DELAY_AFTER)
    text = noise.delay_deck(1.76, windows, 1.2)
    times = [float(value) for value in re.search(r"(?m)^vramp ramp 0 pwl\((.*)\)$", text)[1].split()[::2]]
    assert np.all(np.diff(times) > 0)
    assert text.count("meas tran fall") == 2 and "print" not in text


def test_sampled_pair_has_the_conversion_and_cds_variances():
    source = flat(100e-6, cds_noise_v=60e-6)
    first, second = source.noise_pairs(np.random.default_rng(3), 200000)
    assert np.std(first) == pytest.approx(100e-6, rel=0.01) and np.std(second) == pytest.approx(100e-6, rel=0.01)
    assert np.std(second - first) == pytest.approx(60e-6, rel=0.01)


def test_cds_noise_beyond_twice_the_conversion_noise_fails():
    with pytest.raises(ValueError):
        flat(10e-6, cds_noise_v=25e-6)


@pytest.mark.parametrize("conversion, pair", [(0.5 * LSB, 0.3 * LSB), (2 * LSB, 1.2 * LSB), (LSB, 1.9 * LSB)])
def test_sampled_read_noise_is_the_closed_form_with_the_cds_variance(conversion, pair):
    run = linear_run(CHARGES)
    gain = pixel.dark_gains(run)["hg"]
    high = fine(conversion / 4, cds_noise_v=pair / 4)
    found, _, lost = sensor.dark_noise(run, flat(conversion, cds_noise_v=pair), high, np.random.default_rng(5),
                                       "held_reset")
    assert lost == 0
    assert found == pytest.approx(math.sqrt((LSB / 4) ** 2 / 6 + (pair / 4) ** 2) / gain, rel=0.03)


def test_row_windows_lose_no_dark_crossing():
    run = linear_run(CHARGES)
    high = fine(20e-6, cds_noise_v=30e-6, arming_v=sensor.ARMING_LEAD[1], delay_codes=20)
    low = flat(50e-6, arming_v=sensor.ARMING_LEAD[0], delay_codes=20)
    _, _, lost = sensor.dark_noise(run, low, high, np.random.default_rng(8), "held_reset")
    assert lost == 0


def test_a_shortened_gain_4_lead_loses_dark_crossings():
    # 40 fine codes (9.8 mv) of lead leave 1.8 mv over the gain-4 arming lead, 1.9 sigma of the sense
    # node's kTC at the column, so about 3 % of dark rows never see the comparator above their reset crossing
    run = linear_run(CHARGES)
    low = flat(arming_v=sensor.ARMING_LEAD[0])
    short = fine(arming_v=sensor.ARMING_LEAD[1], window=(sensor.AZ_CODE + 40, 128))
    noise_e, _, lost = sensor.dark_noise(run, low, short, np.random.default_rng(8), "held_reset")
    rows = sensor.DARK_ROWS * sensor.DARK_POSITIONS
    margin = 40 * LSB / 4 - sensor.ARMING_LEAD[1]
    sigma = pixel.dark_gains(run)["hg"] / pixel.HIGH_GAIN * sensor.KTC[1]
    expected = 0.5 * math.erfc(margin / sigma / math.sqrt(2))
    assert lost / rows == pytest.approx(expected, rel=0.1)
    row_noise, _, none = sensor.dark_noise(run, low, fine(arming_v=sensor.ARMING_LEAD[1]), np.random.default_rng(8),
                                           "held_reset")
    assert none == 0 and noise_e > 3 * row_noise


def test_lost_codes_take_the_top_off_the_low_gain_read():
    run = linear_run(CHARGES)
    for delay in (0, 20):
        result = sensor.normal_mode(run, flat(50e-6, delay_codes=delay), seed=1)
        assert result["largest_charge_e"] == pytest.approx((959 - delay) * LSB / 12e-6)
        assert result["lost_codes"] == delay


def test_sources_add_as_variances():
    shares = {"comparator": (9e-8, 4e-8, 1e-8), "follower": (16e-8, 5e-8, 4e-8)}
    assert noise.total(shares) == pytest.approx((5e-4, 3e-4))
