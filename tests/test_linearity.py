import numpy as np
import pytest

from model.linearity import CODES, fit_error, read_wrdata, sample_staircase, transfer_errors, worst

LSB = 1.0 / (CODES - 1)


def ideal():
    return np.arange(CODES) * LSB


def test_ideal_ramp_has_zero_dnl_and_inl():
    lsb, dnl, inl = transfer_errors(ideal())
    assert lsb == pytest.approx(LSB)
    assert worst(dnl) < 1e-9
    assert worst(inl) < 1e-9


def test_swapped_code_pair_is_caught():
    levels = ideal()
    levels[[300, 301]] = levels[[301, 300]]
    _, dnl, _ = transfer_errors(levels)
    assert worst(dnl) == pytest.approx(2.0)
    assert dnl[300] == pytest.approx(-2.0)


def test_bow_of_known_inl_is_measured():
    codes = np.arange(CODES)
    for peak in (1.5, -0.7):
        levels = (codes + 4 * peak * codes * (CODES - 1 - codes) / (CODES - 1) ** 2) * LSB
        _, _, inl = transfer_errors(levels)
        assert worst(inl) == pytest.approx(abs(peak), rel=1e-3)
        assert inl[CODES // 2] == pytest.approx(peak, rel=1e-2)


def test_one_wide_step_gives_its_dnl():
    steps = np.ones(CODES - 1)
    steps[511] = 1.5
    levels = np.concatenate([[0], np.cumsum(steps)]) * LSB
    _, dnl, _ = transfer_errors(levels)
    assert dnl[511] == pytest.approx(0.5 - 0.5 / (CODES - 1) * 1.5 / (1 + 0.5 / (CODES - 1)), abs=2e-3)
    assert dnl[100] < 0


def test_truncated_sweep_fails():
    with pytest.raises(ValueError):
        transfer_errors(ideal()[:1000])


def test_inverted_sweep_fails():
    with pytest.raises(ValueError):
        transfer_errors(ideal()[::-1])


def test_worst_picks_the_largest_magnitude_in_either_order():
    assert worst([0.3, -0.5]) == 0.5
    assert worst([-0.5, 0.3]) == 0.5
    assert worst([0.5, -0.3]) == 0.5
    with pytest.raises(ValueError):
        worst([])


def test_staircase_sampling_takes_the_end_of_each_slot(tmp_path):
    period = 100e-9
    time = np.linspace(0, CODES * period, CODES * 10 + 1)
    volts = np.maximum(np.floor(time / period - 0.05), 0) * LSB
    path = tmp_path / "stairs.txt"
    path.write_text("".join(f"{t:.12e} {v:.12e}\n" for t, v in zip(time, volts)))
    levels = sample_staircase(*read_wrdata(path))
    assert levels[0] == pytest.approx(0, abs=1e-12)
    assert levels[-1] == pytest.approx(1.0)
    assert worst(transfer_errors(levels)[1]) < 1e-6


def test_garbled_or_missing_waveform_fails(tmp_path):
    with pytest.raises(ValueError):
        read_wrdata(tmp_path / "absent.txt")
    path = tmp_path / "garbled.txt"
    path.write_text("0 0\n1e-9 nan\n")
    with pytest.raises(ValueError):
        read_wrdata(path)
    path.write_text("0 0\n1e-9 abc\n")
    with pytest.raises(ValueError):
        read_wrdata(path)


def test_short_run_is_not_a_staircase():
    time = np.linspace(0, 1e-6, 100)
    with pytest.raises(ValueError):
        sample_staircase(time, time)


def test_fit_error_of_a_line_is_zero_and_a_kink_is_seen():
    samples = 0.5 + np.arange(128) * LSB
    assert worst(fit_error(samples, LSB)) < 1e-9
    samples[64:] += 0.8 * LSB
    assert 0.3 < worst(fit_error(samples, LSB)) < 0.8
    assert worst(fit_error(samples, LSB / 2)) == pytest.approx(2 * worst(fit_error(samples, LSB)))
