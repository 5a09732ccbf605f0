import numpy as np
import pytest

from model.ramp import direction_error, falling_errors, ramp_errors, split_directions

LSB = 0.978e-3


def up_and_down(start=448, count=128, lsb=LSB):
    rising = (start + np.arange(count + 1)) * lsb
    return np.concatenate([rising, rising[-2::-1]])


def test_straight_ramps_have_no_fit_error():
    results = ramp_errors(up_and_down())
    for direction in ("rising", "falling"):
        error, step, count = results[direction]
        assert error < 1e-9
        assert step == pytest.approx(LSB)
        assert count > 90


def test_a_known_bump_is_measured_in_its_direction_only():
    samples = up_and_down()
    top = int(np.argmax(samples))
    samples[top + 64] += 0.5 * LSB
    results = ramp_errors(samples)
    assert results["falling"][0] == pytest.approx(0.5, abs=0.02)
    assert results["rising"][0] < 1e-9


def test_the_worse_direction_is_either_one():
    for bumped in ("rising", "falling"):
        samples = up_and_down()
        top = int(np.argmax(samples))
        samples[top - 64 if bumped == "rising" else top + 64] += 0.3 * LSB
        results = ramp_errors(samples)
        other = "falling" if bumped == "rising" else "rising"
        assert results[bumped][0] > results[other][0] + 0.25


def test_split_at_the_top():
    rising, falling = split_directions([1.0, 2.0, 3.0, 2.0])
    assert list(rising) == [1.0, 2.0, 3.0]
    assert list(falling) == [3.0, 2.0]


def test_a_ramp_that_never_falls_fails():
    rising = (448 + np.arange(129)) * LSB
    with pytest.raises(ValueError):
        ramp_errors(rising)


def test_a_step_of_two_lsb_fails():
    with pytest.raises(ValueError):
        ramp_errors(up_and_down(start=224, count=64, lsb=2 * LSB))


def test_a_falling_window_run_as_rising_fails():
    falling = (576 - np.arange(129)) * LSB
    with pytest.raises(ValueError):
        direction_error(falling, "rising")


def test_too_few_samples_fail():
    with pytest.raises(ValueError):
        ramp_errors(up_and_down(start=470, count=60))


def test_garbled_samples_fail():
    samples = up_and_down()
    samples[10] = np.nan
    with pytest.raises(ValueError):
        ramp_errors(samples)


def test_fine_ramp_is_judged_in_its_own_window_and_step():
    samples = np.concatenate([np.full(20, 576 * LSB / 4), 576 * LSB / 4 - np.arange(129) * LSB / 4])
    results = falling_errors(samples, 4)
    error, step, count = results["falling"]
    assert error == pytest.approx(0.0, abs=1e-9)
    assert step == pytest.approx(LSB / 4)
    assert count >= 80
    bumped = samples.copy()
    bumped[20 + 64] += 0.3 * LSB / 4
    assert falling_errors(bumped, 4)["falling"][0] > 0.2


def test_a_full_lsb_fine_ramp_fails():
    samples = 576 * LSB - np.arange(129) * LSB
    with pytest.raises(ValueError):
        falling_errors(samples, 4)


def test_a_quarter_step_needs_its_own_window_and_range():
    fine = up_and_down(lsb=LSB / 4)
    with pytest.raises(ValueError):
        ramp_errors(fine)
    results = ramp_errors(fine, (0.45 / 4, 0.55 / 4), (0.2e-3, 0.3e-3))
    assert results["rising"][1] == pytest.approx(LSB / 4)
    assert results["rising"][0] < 1e-9
