from pathlib import Path

import numpy as np
import pytest

from model import pixel, sensor
from test_pixel import linear_run

CASES = Path(__file__).parent / "cases"
CHARGES = (0, 1000, 2000, 5000, 10000, 20000, 40000, 80000, 120000)
LSB = 1 / 1023


def ideal(step=LSB):
    return np.arange(1024) * step


def quiet_codes(levels, run, charges):
    return sensor.conversions(levels, run, np.array(charges, dtype=float), 0.0, np.random.default_rng(1), ktc=(0, 0))


def test_known_cds_codes():
    codes = quiet_codes(ideal(), linear_run(CHARGES), [0, 10000])
    # 0.12 v and 0.36 v are 122.76 and 368.28 steps, and a conversion flips on the step that reaches them
    assert list(codes["lg"]) == [0, 123]
    assert list(codes["hg"]) == [0, 369]
    assert not codes["lg_saturated"].any() and not codes["hg_saturated"].any()


def test_double_steps_halve_the_codes():
    codes = quiet_codes(ideal(2 * LSB), linear_run(CHARGES), [10000])
    assert codes["lg"][0] == 62 and codes["hg"][0] == 185


def test_conversion_latches_the_first_code_that_reaches_the_fall():
    levels = ideal()
    codes, saturated = sensor.convert(levels, [-0.01, 0.0, 0.0005, 0.05], sensor.RESET_START, sensor.RESET_CODES)
    assert list(codes) == [969, 959, 958, 907]
    assert not saturated.any()


def test_conversion_that_never_flips_is_saturated():
    levels = ideal()
    codes, saturated = sensor.convert(levels, [0.2, 0.9, 0.95], sensor.RESET_START, sensor.RESET_CODES)
    assert list(codes) == [896, 896, 896] and saturated.all()
    codes, saturated = sensor.convert(levels, [0.9, 0.95], sensor.SIGNAL_START, sensor.SIGNAL_CODES)
    assert list(codes) == [38, 0] and list(saturated) == [False, True]


def test_ktc_moves_a_read_on_the_ramp_and_cds_cancels_it():
    run = linear_run(CHARGES)
    charges = np.full(2000, 10000.0)
    codes = sensor.conversions(ideal(), run, charges, 0.0, np.random.default_rng(7))
    assert set(codes["lg"]) == {123}
    assert set(codes["hg"]) == {368, 369}
    assert codes["hg"].mean() == pytest.approx(0.36 / LSB, abs=0.05)


def test_ramp_noise_is_drawn_from_the_seed():
    run = linear_run(CHARGES)
    charges = np.full(200, 5000.0)
    first = sensor.conversions(ideal(), run, charges, 0.5e-3, np.random.default_rng(3))
    again = sensor.conversions(ideal(), run, charges, 0.5e-3, np.random.default_rng(3))
    other = sensor.conversions(ideal(), run, charges, 0.5e-3, np.random.default_rng(4))
    assert np.array_equal(first["hg"], again["hg"])
    assert not np.array_equal(first["hg"], other["hg"])
    assert np.std(first["lg"]) > 0.3


def test_known_figures_of_a_linear_pixel():
    result = sensor.charge_sweep(ideal(), linear_run(CHARGES), 50e-6, seed=1)
    assert result["read_noise_e"] == pytest.approx(8.0809, rel=1e-4)
    assert result["largest_charge_e"] == pytest.approx(959 * LSB / 12e-6)
    assert result["largest_limit"] == "read"
    assert result["dynamic_range_db"] == pytest.approx(79.706, abs=0.01)
    assert result["knee_charge_e"] == pytest.approx(719.25 * LSB / 36e-6)
    assert result["gain_ratio"] == pytest.approx(3.0)
    assert result["knee_jump_pct"] == pytest.approx(0.0, abs=1e-9)
    assert result["transfer_error_pct"] < 1.0


def test_stitched_transfer_of_a_linear_pixel_follows_the_charge():
    result = sensor.charge_sweep(ideal(), linear_run(CHARGES), 0.0, seed=2, charges=[5000, 15000, 30000, 60000])
    assert result["stitched_e"] == pytest.approx([5000, 15000, 30000, 60000], rel=0.01)
    assert list(result["high_code"] < sensor.knee_code()) == [True, True, False, False]
    assert result["low_code"][3] == pytest.approx(0.72 / LSB, abs=1.5)


def test_low_gain_read_saturates_and_the_stitched_transfer_stops():
    result = sensor.charge_sweep(ideal(), linear_run(CHARGES), 0.0, seed=2, charges=[20000, 100000])
    assert list(result["low_saturated"]) == [False, True]
    assert result["error_pct"][1] < -15


def test_mismatched_gain_ratio_shows_at_the_knee():
    charges = np.array(sorted(CHARGES + (15000,)), dtype=float)
    run = linear_run(charges)
    bent = pixel.PixelRun(charges, run.lg_reset, run.lg_reset - np.where(charges > 12000, 13.2e-6, 12e-6) * charges,
                          run.hg_reset, run.hg_signal)
    result = sensor.charge_sweep(ideal(), bent, 0.0, seed=1)
    assert result["knee_jump_pct"] == pytest.approx(10.0, abs=1e-6)
    assert result["transfer_error_pct"] == pytest.approx(10.0, abs=1.0)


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
    flat = pixel.PixelRun(charges, run.lg_reset, run.lg_reset - 12e-6 * np.minimum(charges, 40000),
                          run.hg_reset, run.hg_signal)
    assert sensor.pixel_saturation(flat) == 40000
    assert sensor.read_saturation(flat, ideal()) is None
    result = sensor.charge_sweep(ideal(), flat, 0.0, seed=1)
    assert (result["largest_charge_e"], result["largest_limit"]) == (40000, "pixel")


def test_truncated_sweep_fails():
    with pytest.raises(ValueError):
        sensor.charge_sweep(ideal(), linear_run((0, 1000, 2000, 5000)), 0.0, seed=1)
    with pytest.raises(ValueError):
        sensor.charge_sweep(ideal(), linear_run((0, 1000)), 0.0, seed=1)
    with pytest.raises(ValueError):
        sensor.charge_sweep(ideal(), linear_run(CHARGES), 0.0, seed=1, charges=[500, 130000])


def test_ramp_that_is_short_or_falls_fails():
    with pytest.raises(ValueError):
        sensor.ramp(ideal()[:-1])
    with pytest.raises(ValueError):
        sensor.ramp(ideal()[::-1])
    levels = ideal()
    levels[500] = np.nan
    with pytest.raises(ValueError):
        sensor.ramp(levels)


def test_conversion_on_a_ramp_that_steps_back_latches_the_first_code_that_reaches_the_fall():
    levels = ideal()
    levels[[400, 401]] = levels[[401, 400]]
    falls = [levels[959] - levels[401], levels[959] - levels[400], levels[959] - levels[399]]
    codes, saturated = sensor.convert(sensor.ramp(levels), falls, sensor.SIGNAL_START, sensor.SIGNAL_CODES)
    assert list(codes) == [401, 401, 399]
    assert not saturated.any()


def test_stored_pixel_run_at_typical():
    run = pixel.read(CASES / "pixel_tt")
    result = sensor.charge_sweep(ideal(0.978e-3), run, 57.7e-6, seed=1)
    assert 7 < result["read_noise_e"] < 8.5
    assert result["largest_limit"] == "read"
    assert 78 < result["dynamic_range_db"] < 81
    assert result["dynamic_range_db"] < sensor.PAPER_DR_DB


def test_sweep_file_round_trip(tmp_path):
    result = sensor.charge_sweep(ideal(), linear_run(CHARGES), 50e-6, seed=1)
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
    result = sensor.charge_sweep(ideal(), linear_run(CHARGES), 50e-6, seed=1)
    path = tmp_path / sensor.SWEEP
    sensor.write_sweep(path, result)
    path.write_text("\n".join(edit(path.read_text().splitlines())) + "\n")
    with pytest.raises(ValueError):
        sensor.read_sweep(path)
