import numpy as np
import pytest

from model.cds import cds_errors, gain_ratio, printed_codes, sense_hold, sense_ktc_step, windows, worst_error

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


def result(lg_code=30, lg_error=0.4, hg_code=90, hg_error=-1.2):
    return {"lg": {"code": lg_code, "error": lg_error}, "hg": {"code": hg_code, "error": hg_error}}


def test_worst_error_is_picked_in_both_orders():
    assert worst_error(result(lg_error=0.4, hg_error=-1.2)) == (pytest.approx(1.2), "hg")
    assert worst_error(result(lg_error=-1.5, hg_error=0.3)) == (pytest.approx(1.5), "lg")


def test_worst_error_of_a_missing_or_garbled_read_fails():
    with pytest.raises(ValueError):
        worst_error({"lg": {"code": 30, "error": 0.1}})
    with pytest.raises(ValueError):
        worst_error(result(hg_error=float("nan")))


def test_gain_ratio_is_high_over_low():
    assert gain_ratio(result(lg_code=34, hg_code=105)) == pytest.approx(105 / 34)
    assert gain_ratio(result(lg_code=105, hg_code=34)) == pytest.approx(34 / 105)


def test_gain_ratio_of_the_inputs():
    both = {"lg": {"code": 97, "input": 96.4}, "hg": {"code": 308, "input": 307.9}}
    assert gain_ratio(both, "input") == pytest.approx(307.9 / 96.4)
    both["lg"]["input"] = float("nan")
    with pytest.raises(ValueError):
        gain_ratio(both, "input")


def test_gain_ratio_of_a_reversed_read_fails():
    with pytest.raises(ValueError):
        gain_ratio(result(lg_code=-34, hg_code=105))
    with pytest.raises(ValueError):
        gain_ratio(result(lg_code=0, hg_code=105))


def test_one_exposure_read_twice_gives_its_gain_ratio():
    time, clock, window, column, ramp, decision = synthetic_row(signal_drops=(0.034, 0.102), crossings=(38, 70, 38, 40))
    both = cds_errors(time, clock, window, column, ramp, decision, codes(lg=(991, 956), hg=(991, 887)), 0.5)
    assert both["hg"]["input"] / both["lg"]["input"] == pytest.approx(3.0, rel=1e-3)
    assert gain_ratio(both) == pytest.approx(104 / 35)


def test_droop_inside_a_window_is_measured():
    time, clock, window, column, ramp, decision = synthetic_row()
    start, end = windows(time, window)[2]
    sense = np.full_like(time, 3.3)
    inside = (time >= start) & (time <= end)
    sense[inside] -= 0.2e-3 * (time[inside] - start) / (end - start)
    sense[time > end] -= 0.2e-3
    droop, excursion = sense_hold(time, sense, window, PERIOD)
    assert droop == pytest.approx(0.2e-3 * (1 - 2 * PERIOD / (end - start)), rel=0.02)
    assert excursion == pytest.approx(droop, rel=0.02)


def test_coupling_that_comes_back_is_no_droop():
    time, clock, window, column, ramp, decision = synthetic_row()
    start, end = windows(time, window)[1]
    sense = np.full_like(time, 3.3)
    sense[(time > start + 20 * PERIOD) & (time < start + 22 * PERIOD)] += 0.15e-3
    droop, excursion = sense_hold(time, sense, window, PERIOD)
    assert droop < 1e-12
    assert excursion == pytest.approx(0.15e-3)


def test_steps_at_the_ends_of_a_window_are_left_out():
    time, clock, window, column, ramp, decision = synthetic_row()
    sense = np.full_like(time, 3.3)
    for start, end in windows(time, window):
        sense[time > start - PERIOD / 2] += 0.03
        sense[time > end - PERIOD / 2] -= 0.05
    assert sense_hold(time, sense, window, PERIOD) == (pytest.approx(0), pytest.approx(0))


def test_droop_with_a_missing_window_or_garbled_node_fails():
    time, clock, window, column, ramp, decision = synthetic_row()
    sense = np.full_like(time, 3.3)
    cut = window.copy()
    cut[time > 250 * PERIOD] = 0
    with pytest.raises(ValueError):
        sense_hold(time, sense, cut, PERIOD)
    sense[5] = np.inf
    with pytest.raises(ValueError):
        sense_hold(time, sense, window, PERIOD)


def ktc_row(step=1.0e-3, from_zero=0.0, dcg_opens=True):
    """An auto-zero that ends at 1 us, then a sense node that moves by from_zero before dcg opens at 2 us and
    then steps by step with a 10 ns time constant."""
    time = np.arange(0, 3e-6, 1e-9)
    az = ((time > 0.2e-6) & (time < 1e-6)).astype(float) * 1.2
    dcg = np.where(time < 2e-6, 1.2, 0.0) if dcg_opens else np.full_like(time, 1.2)
    sense = 2.85 + from_zero * (time > 1.5e-6) + step * (1 - np.exp(-np.clip(time - 2e-6, 0, None) / 10e-9))
    return time, sense, az, dcg


def test_ktc_step_and_distance_from_the_zeroed_level():
    time, sense, az, dcg = ktc_row(step=0.8e-3, from_zero=0.3e-3)
    step, from_zero = sense_ktc_step(time, sense, az, dcg, 0.6, 75e-9)
    assert step == pytest.approx(0.8e-3, rel=1e-3)
    assert from_zero == pytest.approx(1.1e-3, rel=1e-3)


def test_ktc_step_needs_dcg_to_open():
    time, sense, az, dcg = ktc_row(dcg_opens=False)
    with pytest.raises(ValueError):
        sense_ktc_step(time, sense, az, dcg, 0.6, 75e-9)


def test_ktc_step_needs_the_run_to_last_past_the_settling():
    time, sense, az, dcg = ktc_row()
    inside = time < 2.05e-6
    with pytest.raises(ValueError):
        sense_ktc_step(time[inside], sense[inside], az[inside], dcg[inside], 0.6, 75e-9)


def test_run_may_end_inside_the_last_window_after_its_crossing():
    time, clock, window, column, ramp, decision = synthetic_row()
    last_start = (10 + 64 + 10 + 128 + 10 + 64 + 10) * PERIOD
    kept = time < last_start + 90 * PERIOD
    results = cds_errors(*(wave[kept] for wave in (time, clock, window, column, ramp, decision)), codes(), 0.5)
    assert results["hg"]["input"] == pytest.approx(0.036 / STEP, rel=1e-3)
