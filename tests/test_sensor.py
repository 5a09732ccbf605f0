import math
import re
from pathlib import Path

import numpy as np
import pytest

from model import pixel, sensor
from test_pixel import expanding_run, linear_run

CASES = Path(__file__).parent / "cases"
CHARGES = (0, 1000, 2000, 5000, 10000, 20000, 40000, 80000, 120000)
LSB = 1 / 1023
BOLTZMANN = 1.380649e-23


def ideal(step=LSB):
    return np.arange(1024) * step


def flat(noise=0.0, step=LSB, window=sensor.GAIN_1_WINDOW, **comparator):
    return sensor.Ramp(ideal(step), noise, reset_start=window[0], reset_codes=window[1], **comparator)


def fine(noise=0.0, window=sensor.GAIN_4_WINDOW, **comparator):
    return flat(noise, LSB / 4, window, **comparator)


def quiet_codes(run, charges, low=None, high=None, zero="low_reset"):
    low = low or flat()
    return sensor.conversions(run, low, high or low, np.array(charges, dtype=float), np.random.default_rng(1),
                              zero, ktc=(0, 0))


def test_known_cds_codes():
    codes = quiet_codes(linear_run(CHARGES), [0, 10000])
    # 0.12 v and 0.36 v are 122.76 and 368.28 steps, and a conversion flips on the step that reaches them
    assert list(codes["lg"]) == [0, 123]
    assert list(codes["hg"]) == [0, 369]
    assert not codes["lg_saturated"].any() and not codes["hg_saturated"].any()


def test_each_read_converts_on_its_own_ramp():
    codes = quiet_codes(linear_run(CHARGES), [2000, 10000], high=fine(), zero="open_reset")
    # 0.024 v is 24.6 steps, 0.072 v is 294.6 quarter steps, and 0.36 v is beyond the quarter ramp
    assert list(codes["lg"]) == [25, 123]
    assert codes["hg"][0] == 295
    assert list(codes["hg_saturated"]) == [False, True] and not codes["lg_saturated"].any()


def test_double_steps_halve_the_codes():
    codes = quiet_codes(linear_run(CHARGES), [10000], low=flat(step=2 * LSB))
    assert codes["lg"][0] == 62 and codes["hg"][0] == 185


def test_unknown_zero_fails():
    with pytest.raises(ValueError):
        quiet_codes(linear_run(CHARGES), [1000], zero="signal")
    with pytest.raises(ValueError):
        sensor.gain_mode(linear_run(CHARGES), flat(), fine(), seed=1, zero="low_reset")


def test_conversion_latches_the_first_code_that_reaches_the_fall():
    codes, saturated, lost = sensor.convert(ideal(), [-0.01, 0.0, 0.0005, 0.05], *sensor.GAIN_4_WINDOW)
    assert list(codes) == [969, 959, 958, 907]
    assert not saturated.any() and not lost.any()


def test_conversion_that_never_flips_is_saturated():
    levels = ideal()
    codes, saturated, lost = sensor.convert(levels, [0.2, 0.9, 0.95], *sensor.GAIN_1_WINDOW)
    assert list(codes) == [912, 912, 912] and saturated.all() and not lost.any()
    codes, saturated, _ = sensor.convert(levels, [0.9, 0.95], 975, 976)
    assert list(codes) == [38, 0] and list(saturated) == [False, True]


def test_conversion_latches_its_delay_later_and_loses_the_last_codes():
    levels = ideal()
    codes, saturated, _ = sensor.convert(levels, [0.0, 0.9, 959 * LSB - 19.5 * LSB], 975, 976, delay=20)
    assert list(codes) == [939, 18, 0] and list(saturated) == [False, False, True]


def test_conversion_that_starts_inside_the_arming_lead_is_lost():
    # the window starts 16 codes, 15.6 mv, above the auto-zero level: a reset 6 mv below it leaves 9.6 mv
    levels = ideal()
    falls = [0.0, -5.5e-3, -6.0e-3]
    codes, saturated, lost = sensor.convert(levels, falls, *sensor.GAIN_1_WINDOW, arming=10e-3)
    assert list(lost) == [False, False, True]
    assert list(codes) == [959, 964, 912] and list(saturated) == [False, False, True]


def test_ktc_is_that_of_the_pixel_capacitances():
    for sigma, capacitance in zip(sensor.KTC, (10.3e-15, 3.42e-15)):
        assert sigma == pytest.approx(math.sqrt(BOLTZMANN * 300 / capacitance), rel=0.01)


def test_pixel_deck_draws_the_same_ktc():
    text = pixel.PIXEL.read_text()
    drawn = [float(re.search(rf"(?m)^\.param ktc_{read} = agauss\(0, ([\d.]+)m, 1\)$", text)[1]) * 1e-3
             for read in ("lg", "hg")]
    assert drawn == pytest.approx(list(sensor.KTC), rel=1e-9)


def test_ktc_moves_the_high_gain_reset_by_both_offsets_and_cds_cancels_it():
    run = linear_run(CHARGES)
    codes = sensor.conversions(run, flat(), flat(), np.full(20000, 10000.0), np.random.default_rng(7))
    chain = pixel.dark_gains(run)["hg"] / pixel.HIGH_GAIN
    spread = chain * math.hypot(*sensor.KTC) / LSB
    assert np.std(codes["hg_reset"]) == pytest.approx(math.sqrt(spread ** 2 + 1 / 12), rel=0.03)
    assert set(codes["lg"]) == {123}
    assert codes["hg"].mean() == pytest.approx(0.36 / LSB, abs=0.05)


def test_held_zero_leaves_only_the_sense_node_offset():
    run = linear_run(CHARGES)
    codes = sensor.conversions(run, flat(), fine(), np.full(20000, 1000.0), np.random.default_rng(7),
                               "held_reset")
    chain = pixel.dark_gains(run)["hg"] / pixel.HIGH_GAIN
    spread = chain * sensor.KTC[1] / (LSB / 4)
    assert np.std(codes["hg_reset"]) == pytest.approx(math.sqrt(spread ** 2 + 1 / 12), rel=0.03)


def test_every_conversion_draws_its_own_ramp_noise():
    # three codes of noise on each conversion and no offset: a cds of sqrt(2) x 3 codes
    codes = quiet_codes(linear_run(CHARGES), np.zeros(20000), low=flat(3 * LSB))
    assert np.std(codes["lg"]) == pytest.approx(3 * math.sqrt(2), rel=0.03)
    assert np.std(codes["hg"]) == pytest.approx(3 * math.sqrt(2), rel=0.03)


def test_ramp_noise_is_drawn_from_the_seed():
    run = linear_run(CHARGES)
    charges = np.full(200, 5000.0)
    first = sensor.conversions(run, flat(0.5e-3), flat(0.5e-3), charges, np.random.default_rng(3))
    again = sensor.conversions(run, flat(0.5e-3), flat(0.5e-3), charges, np.random.default_rng(3))
    other = sensor.conversions(run, flat(0.5e-3), flat(0.5e-3), charges, np.random.default_rng(4))
    assert np.array_equal(first["hg"], again["hg"])
    assert not np.array_equal(first["hg"], other["hg"])


def test_dark_noise_of_dithered_conversions_is_the_closed_form():
    run = linear_run(CHARGES)
    gain = pixel.dark_gains(run)["hg"]
    for noise in (0.0, 0.2 * LSB, 1.0 * LSB):
        found, spreads, lost = sensor.dark_noise(run, flat(noise), flat(noise), np.random.default_rng(5), "low_reset")
        assert found == pytest.approx(sensor.dithered_noise(LSB, math.sqrt(2) * noise) / gain, rel=0.03)
        assert lost == 0
    # the closed form without the second conversion's quantisation reads 0.29 lsb, not 0.41
    quiet, spreads, _ = sensor.dark_noise(run, flat(), flat(), np.random.default_rng(5), "low_reset")
    assert quiet * gain / LSB == pytest.approx(1 / math.sqrt(6), rel=0.03)
    assert spreads.max() == pytest.approx(0.5, abs=0.02) and spreads.min() < 0.05


def test_dark_noise_is_referred_at_the_gain_at_dark():
    run = expanding_run(expansion=0.5)
    found, _, _ = sensor.dark_noise(run, flat(), flat(), np.random.default_rng(5), "low_reset")
    assert found == pytest.approx(LSB / math.sqrt(6) / (0.8 * pixel.HIGH_GAIN), rel=0.03)
    assert pixel.column_gains(run)["hg"] > 1.1 * 0.8 * pixel.HIGH_GAIN


def test_dark_noise_of_a_read_zeroed_on_its_own_reset():
    # both conversions of a zero charge sit on the comparator's trip point, so each flips one code
    # with even odds, and a cds of -1, 0 or 1 has a spread of 1 / sqrt(2) codes
    run = linear_run(CHARGES)
    found, spreads, _ = sensor.dark_noise(run, flat(), fine(1e-6), np.random.default_rng(5), "open_reset")
    assert spreads[0] == pytest.approx(1 / math.sqrt(2), rel=0.03)
    assert spreads[1:].min() == pytest.approx(0.5, rel=0.03)


def test_known_figures_of_a_linear_pixel():
    result = sensor.normal_mode(linear_run(CHARGES), flat(50e-6), seed=1)
    assert result["read_noise_e"] == pytest.approx(sensor.dithered_noise(LSB, 50e-6) / 36e-6, rel=0.03)
    assert result["read_noise_formula_e"] == pytest.approx(math.sqrt(LSB ** 2 / 6 + 2 * 50e-6 ** 2) / 36e-6)
    assert result["largest_charge_e"] == pytest.approx(959 * LSB / 12e-6)
    assert result["largest_limit"] == "read"
    assert result["knee_charge_e"] == pytest.approx(719.25 * LSB / 36e-6)
    assert result["gain_ratio"] == pytest.approx(3.0, rel=2e-4)
    assert abs(result["stitch_step_e"]) < 2
    assert result["transfer_error_pct"] < 1.0


def test_gain_mode_of_a_linear_pixel():
    result = sensor.gain_mode(linear_run(CHARGES), flat(50e-6), fine(12.5e-6), seed=1, zero="held_reset")
    assert result["gain_ratio"] == pytest.approx(12.0, rel=2e-4)
    assert result["knee_charge_e"] == pytest.approx(719.25 * LSB / 4 / 36e-6)
    assert result["largest_charge_e"] == pytest.approx(959 * LSB / 12e-6)
    assert result["high_lsb_v"] == pytest.approx(LSB / 4) and result["low_lsb_v"] == pytest.approx(LSB)
    assert abs(result["stitch_step_e"]) < 1


def expanding_figures(run, low, high, expansion):
    """The overlap ratio and the step at the knee of expanding_run, from its polynomials."""
    knee = sensor.knee_charge(run, high.lsb)
    lower, upper = sensor.window(run, high.lsb, sensor.OVERLAP)
    polynomials = {}
    for read, volts in (("lg", pixel.LOW_GAIN), ("hg", pixel.HIGH_GAIN)):
        fall = np.polynomial.Polynomial([0, volts])
        polynomials[read] = 0.8 * (fall + expansion * fall ** 2 / 2)
    low_codes, high_codes = polynomials["lg"] / low.lsb, polynomials["hg"] / high.lsb
    integral = lambda polynomial: polynomial.integ()(upper) - polynomial.integ()(lower)  # noqa: E731
    ratio = integral(high_codes * low_codes) / integral(low_codes * low_codes)
    step = (ratio * low_codes(knee) - high_codes(knee)) / high_codes.deriv()(knee)
    return ratio, step


@pytest.mark.parametrize("fine, expansion", [(1, 0.5), (4, 3.0)])
def test_expanding_pixel_has_its_known_ratio(fine, expansion):
    run = expanding_run(expansion=expansion)
    low = flat(50e-6)
    high = flat(50e-6 / fine, LSB / fine, sensor.GAIN_4_WINDOW if fine > 1 else sensor.GAIN_1_WINDOW)
    ratio, _ = expanding_figures(run, low, high, expansion)
    result = sensor.charge_sweep(run, low, high, 3, "low_reset" if fine == 1 else "held_reset")
    # the pixel run is sampled every 500 e-, and its straight pieces move the fit by up to 3e-4
    assert result["gain_ratio"] == pytest.approx(ratio, rel=1e-3)
    # the dark ratio is that of the capacitances, and the overlap window's lies well above it
    assert result["gain_ratio"] / fine > 1.02 * 10.3 / 3.42


def test_expanding_pixel_has_its_known_step_at_the_knee():
    run = expanding_run(expansion=0.5)
    ratio, step = expanding_figures(run, flat(50e-6), flat(50e-6), 0.5)
    result = sensor.normal_mode(run, flat(50e-6), seed=3)
    error = 3 * result["stitch_step_spread_e"] / math.sqrt(sensor.KNEE_ROWS)
    assert step > 3 * error
    assert result["stitch_step_e"] == pytest.approx(step, abs=error + 0.05 * step)
    assert result["stitch_step_sigma"] == pytest.approx(result["stitch_step_e"] / math.sqrt(result["knee_charge_e"]))


def test_knee_step_spreads_over_many_pixels():
    run = linear_run(CHARGES)
    low, high = flat(50e-6), flat(50e-6)
    knee = sensor.knee_charge(run, LSB)
    step, spread, percent = sensor.knee_step(run, low, high, np.random.default_rng(2), "low_reset", 3.3, knee)
    assert percent == pytest.approx(10.0, abs=0.2)
    assert step == pytest.approx(0.1 * knee, rel=0.02)
    assert spread > 0


def test_transfer_error_picks_the_worst_inside_the_window_in_both_orders():
    charges = [1000, 5000, 10000, 20000, 40000]
    assert sensor.transfer_error(charges, [50, 1.0, -2.0, 0.5, 9], 10000) == (2.0, 10000)
    assert sensor.transfer_error(charges, [50, -2.0, 1.0, 0.5, 9], 10000) == (2.0, 5000)
    with pytest.raises(ValueError):
        sensor.transfer_error(charges, [50, 1.0, -2.0, 0.5, 9], 100)


def test_largest_charge_is_the_first_saturation_in_both_orders():
    assert sensor.largest_charge(70000, 50000) == (50000, "pixel")
    assert sensor.largest_charge(50000, 70000) == (50000, "read")
    assert sensor.largest_charge(None, 90000) == (90000, "pixel")
    with pytest.raises(ValueError):
        sensor.largest_charge(None, None)


def test_a_pixel_that_saturates_first_sets_the_largest_charge():
    run = linear_run(CHARGES)
    charges = run.charges
    saturating = pixel.PixelRun(charges, run.lg_reset, run.lg_reset - 12e-6 * np.minimum(charges, 40000),
                                run.hg_reset, run.hg_signal)
    assert sensor.pixel_saturation(saturating) == 40000
    assert sensor.read_saturation(saturating, flat()) is None
    result = sensor.normal_mode(saturating, flat(), seed=1)
    assert (result["largest_charge_e"], result["largest_limit"]) == (40000, "pixel")


def test_truncated_sweep_fails():
    with pytest.raises(ValueError):
        sensor.normal_mode(linear_run((0, 1000, 2000, 5000)), flat(), seed=1)
    with pytest.raises(ValueError):
        sensor.normal_mode(linear_run((0, 1000)), flat(), seed=1)
    with pytest.raises(ValueError):
        sensor.normal_mode(linear_run(CHARGES), flat(), seed=1, charges=[500, 130000])


def test_ramp_that_is_short_or_falls_or_noise_that_is_not_a_level_fails():
    with pytest.raises(ValueError):
        sensor.Ramp(ideal()[:-1], 0.0)
    with pytest.raises(ValueError):
        sensor.Ramp(ideal()[::-1], 0.0)
    levels = ideal()
    levels[500] = np.nan
    with pytest.raises(ValueError):
        sensor.Ramp(levels, 0.0)
    for noise in (-1e-6, math.nan, math.inf):
        with pytest.raises(ValueError):
            sensor.Ramp(ideal(), noise)


def test_conversion_on_a_ramp_that_steps_back_latches_the_first_code_that_reaches_the_fall():
    levels = ideal()
    levels[[400, 401]] = levels[[401, 400]]
    falls = [levels[959] - levels[401], levels[959] - levels[400], levels[959] - levels[399]]
    codes, saturated, _ = sensor.convert(sensor.ramp(levels), falls, 1023, 1024)
    assert list(codes) == [401, 401, 399]
    assert not saturated.any()


STORED_LSB = 0.982e-3
STORED_NOISE = 57.7e-6

# the sensor's figures from the stored pixel run at typical, with the fine ramp as a quarter of the
# normal one. A case that misses stays in, marked with its reason.
STORED_CASES = [
    pytest.param("normal", "low_reset", "read_noise_e", 9.5, 11.5, id="normal read noise"),
    pytest.param("normal", "low_reset", "dynamic_range_db", 76, 78, id="normal dynamic range"),
    pytest.param("normal", "low_reset", "gain_ratio", 2.99, 3.05, id="normal gain ratio"),
    pytest.param("normal", "low_reset", "stitch_step_sigma", -0.5, 0.5, id="normal stitch step"),
    pytest.param("gain", "held_reset", "read_noise_e", 2.3, 3.0, id="gain read noise, zeroed before dcg opens"),
    pytest.param("gain", "held_reset", "dynamic_range_db", 87, 90, id="gain dynamic range, zeroed before dcg opens"),
    pytest.param("gain", "open_reset", "read_noise_e", 2.3, 3.0, id="gain read noise, zeroed after dcg opens",
                 marks=pytest.mark.xfail(strict=True, reason="miss: a zero after dcg opens stores the sense node's "
                                         "kTC offset, so the dark conversions sit on the trip point (3.6 e-)")),
    pytest.param("gain", "open_reset", "dynamic_range_db", 87, 90, id="gain dynamic range, zeroed after dcg opens",
                 marks=pytest.mark.xfail(strict=True, reason="miss: 86.0 dB, for the reason above")),
    pytest.param("gain", "held_reset", "gain_ratio", 11.9, 12.2, id="gain ratio in codes"),
]


@pytest.mark.parametrize("mode, zero, name, least, most", STORED_CASES)
def test_stored_pixel_run_at_typical(mode, zero, name, least, most):
    run = pixel.read(CASES / "pixel_tt")
    normal = flat(STORED_NOISE, STORED_LSB)
    if mode == "normal":
        result = sensor.normal_mode(run, normal, seed=1)
    else:
        high = flat(STORED_NOISE / 4, STORED_LSB / 4, sensor.GAIN_4_WINDOW)
        result = sensor.gain_mode(run, normal, high, seed=1, zero=zero)
    assert result["largest_limit"] == "read"
    assert least <= result[name] <= most


def test_sweep_file_round_trip(tmp_path):
    result = sensor.normal_mode(linear_run(CHARGES), flat(50e-6), seed=1)
    sensor.write_sweep(tmp_path / sensor.SWEEP, result)
    back = sensor.read_sweep(tmp_path / sensor.SWEEP)
    for name in sensor.FIGURES + sensor.COLUMNS:
        assert back[name] == pytest.approx(result[name], rel=1e-8)


def test_missing_sweep_file_fails(tmp_path):
    with pytest.raises(ValueError):
        sensor.read_sweep(tmp_path / sensor.SWEEP)


@pytest.mark.parametrize("edit", [
    lambda lines: lines[:-1] + ["1e5 7e4 x 900 959"],
    lambda lines: lines[:-1] + ["1e5 7e4 -3 900"],
    lambda lines: lines[:-1] + ["1e5 nan -3 900 959"],
    lambda lines: [line for line in lines if not line.startswith("# knee_charge_e")],
    lambda lines: [line.replace("# read_noise_e =", "# read_noise_e") for line in lines],
    lambda lines: lines[:len(sensor.FIGURES) + 2],
])
def test_garbled_sweep_file_fails(tmp_path, edit):
    result = sensor.normal_mode(linear_run(CHARGES), flat(50e-6), seed=1)
    path = tmp_path / sensor.SWEEP
    sensor.write_sweep(path, result)
    path.write_text("\n".join(edit(path.read_text().splitlines())) + "\n")
    with pytest.raises(ValueError):
        sensor.read_sweep(path)
