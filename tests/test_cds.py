import numpy as np
import pytest

from model.cds import cds_errors, printed_codes, windows

PERIOD = 50e-9
STEP = 0.978e-3


def synthetic_row(reset_levels=(2.10, 2.08), signal_drops=(0.060, 0.036), step=STEP, crossings=(38, 99, 38, 75), drift=0.0):
    """Four windows of 64, 128, 64 and 128 clocks, a falling ramp in each, a column level for each read
    (drifting by drift volts a second), and a decision that falls at the given clock of each window."""
    lengths = (64, 128, 64, 128)
    time = np.arange(0, 600 * PERIOD, PERIOD / 10)
    clock = ((time / PERIOD) % 1 < 0.5).astype(float)
    window = np.zeros_like(time)
    column = np.zeros_like(time)
    decision = np.zeros_like(time)
    ramp = np.full_like(time, 0.95)
    start = 10 * PERIOD
    levels = [reset_levels[0], reset_levels[0] - signal_drops[0], reset_levels[1], reset_levels[1] - signal_drops[1]]
    for length, level, crossing in zip(lengths, levels, crossings):
        inside = (time >= start) & (time < start + length * PERIOD)
        window[inside] = 1
        column[time >= start] = level + drift * (time[time >= start] - start)
        ramp[inside] = 0.95 - step * np.floor((time[inside] - start) / PERIOD)
        decision[inside & (time < start + crossing * PERIOD)] = 1
        start += (length + 10) * PERIOD
    return time, clock, window, column, ramp, decision


def codes(lg=(991, 930), hg=(991, 954)):
    return {"lg_reset_code": lg[0], "lg_signal_code": lg[1], "hg_reset_code": hg[0], "hg_signal_code": hg[1]}


def test_known_answer():
    time, clock, window, column, ramp, decision = synthetic_row()
    results = cds_errors(time, clock, window, column, ramp, decision, codes(), 0.5)
    assert results["lg"]["input"] == pytest.approx(0.060 / STEP, rel=1e-3)
    assert results["hg"]["input"] == pytest.approx(0.036 / STEP, rel=1e-3)
    assert results["lg"]["code"] == 61
    assert results["lg"]["error"] == pytest.approx(61 - 0.060 / STEP, abs=0.01)
    assert results["hg"]["step"] == pytest.approx(STEP, rel=1e-3)


def test_cds_sign_is_reset_less_signal():
    time, clock, window, column, ramp, decision = synthetic_row()
    swapped = cds_errors(time, clock, window, column, ramp, decision, codes(lg=(930, 991)), 0.5)
    assert swapped["lg"]["code"] == -61
    assert abs(swapped["lg"]["error"]) > 100


def test_step_off_by_two_is_caught():
    time, clock, window, column, ramp, decision = synthetic_row(step=2 * STEP)
    results = cds_errors(time, clock, window, column, ramp, decision, codes(), 0.5)
    assert abs(results["lg"]["error"]) > 25


def test_missing_window_fails():
    time, clock, window, column, ramp, decision = synthetic_row()
    window[time > 300 * PERIOD] = 0
    with pytest.raises(ValueError):
        cds_errors(time, clock, window, column, ramp, decision, codes(), 0.5)


def test_input_is_taken_where_the_comparator_decided():
    time, clock, window, column, ramp, decision = synthetic_row(drift=-200.0)
    results = cds_errors(time, clock, window, column, ramp, decision, codes(), 0.5)
    # each read's column falls 10 uV a clock from the start of its window, and the signal decision comes
    # 99 clocks in against 38 for the reset, where a window mean would take 64 against 32
    moved = 200.0 * (99 - 38) * PERIOD
    assert results["lg"]["input"] == pytest.approx((0.060 + moved) / STEP, rel=1e-3)


def test_decision_that_never_falls_fails():
    time, clock, window, column, ramp, decision = synthetic_row(crossings=(38, 200, 38, 75))
    with pytest.raises(ValueError):
        cds_errors(time, clock, window, column, ramp, decision, codes(), 0.5)


def test_windows_at_the_ends_of_the_run():
    time = np.arange(10.0)
    assert windows(time, np.array([1, 1, 0, 0, 1, 1, 0, 1, 1, 1])) == [(0, 2), (4, 6), (7, 9)]


def test_printed_codes_are_read_and_garbage_fails():
    text = "lg_reset_code = 9.910000e+02\nlg_signal_code = 930\nhg_reset_code = 991\nhg_signal_code = 954\n"
    assert printed_codes(text)["lg_reset_code"] == 991
    with pytest.raises(ValueError):
        printed_codes(text.replace("hg_signal_code = 954", "hg_signal_code = 95.4"))
    with pytest.raises(ValueError):
        printed_codes(text.replace("hg_reset_code = 991\n", ""))
