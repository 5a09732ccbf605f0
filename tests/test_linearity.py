import numpy as np
import pytest

from model.linearity import CODES, fit_error, read_sweeps, read_wrdata, selected, split_total, sweep_transfer, transfer_errors, worst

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


def cell_sweep(volts, output_ohm=None):
    """36 ideal cells of 32 and 1 to 16 LSB of 0.25 uA, with an optional output resistance each."""
    weights = np.array([32.0] * 31 + [1, 2, 4, 8, 16])
    currents = np.outer(weights * 0.25e-6, np.ones(volts.size))
    if output_ohm:
        currents -= np.outer(weights / 32, volts) / output_ohm
    return currents


def test_ideal_cells_on_a_resistor_give_zero_dnl():
    volts = np.linspace(0, 1.15, 116)
    levels = sweep_transfer(volts, cell_sweep(volts), volts / 4000, np.zeros(volts.size))
    lsb, dnl, inl = transfer_errors(levels)
    assert lsb == pytest.approx(1e-3, rel=1e-6)
    assert worst(dnl) < 1e-6 and worst(inl) < 1e-6


def test_output_resistance_bows_the_transfer_as_expected():
    volts = np.linspace(0, 1.15, 116)
    # 4 Mohm for the whole array at full code, so about 1023 / 4 * 4 kohm / 4 Mohm = 0.26 LSB of bow
    levels = sweep_transfer(volts, cell_sweep(volts, output_ohm=128e6), volts / 4000, np.zeros(volts.size))
    codes = np.arange(CODES)
    exact = 0.25e-6 * codes * 4000 / (1 + 4000 * codes / 32 / 128e6)
    assert np.max(np.abs(levels - exact)) < 2e-6
    inl = transfer_errors(levels)[2]
    assert worst(inl) == pytest.approx(worst(transfer_errors(exact)[2]), abs=0.01)
    assert 0.2 < worst(inl) < 0.3


def test_a_weak_unary_cell_shows_at_its_carry_in_either_order():
    volts = np.linspace(0, 1.15, 116)
    for line in (3, 27):
        cells = cell_sweep(volts)
        cells[line] *= 0.99
        dnl = transfer_errors(sweep_transfer(volts, cells, volts / 4000, np.zeros(volts.size)))[1]
        assert worst(dnl) == pytest.approx(0.32, abs=0.01)
        assert np.argmax(np.abs(dnl)) == 32 * (line + 1) - 1


def test_a_sweep_too_short_or_a_dead_cell_fails():
    volts = np.linspace(0, 0.8, 81)
    with pytest.raises(ValueError):
        sweep_transfer(volts, cell_sweep(volts), volts / 4000, np.zeros(volts.size))
    volts = np.linspace(0, 1.15, 116)
    cells = cell_sweep(volts)
    cells[35] = 0
    with pytest.raises(ValueError):
        sweep_transfer(volts, cells, volts / 4000, np.zeros(volts.size))
    with pytest.raises(ValueError):
        sweep_transfer(volts, cell_sweep(volts)[:35], volts / 4000, np.zeros(volts.size))


def test_the_total_is_shared_in_proportion_and_a_mismatch_fails():
    channels = np.array([[1.0, 2.0], [3.0, 2.0]])
    shared = split_total(channels, np.array([4.004, 4.002]))
    assert shared.sum(axis=0) == pytest.approx([4.004, 4.002])
    assert shared[1, 0] / shared[0, 0] == pytest.approx(3)
    with pytest.raises(ValueError):
        split_total(channels, np.array([4.1, 4.0]))
    with pytest.raises(ValueError):
        split_total(channels, np.array([4.0]))


def test_selection_follows_the_thermometer_and_the_binary_bits():
    assert selected(0).sum() == 0
    assert selected(1023).sum() == 36
    assert list(selected(37)[:2]) == [1, 0] and list(selected(37)[31:]) == [1, 0, 1, 0, 0]
    with pytest.raises(ValueError):
        selected(1024)


def test_dc_sweep_files_are_read_and_a_falling_sweep_fails(tmp_path):
    path = tmp_path / "cells.txt"
    path.write_text("".join(f"{v:.3f} {1e-6:.6e} {v:.3f} {2e-6:.6e}\n" for v in np.linspace(0, 1, 11)))
    volts, values = read_sweeps(path, 2)
    assert values.shape == (2, 11) and values[1, 0] == pytest.approx(2e-6)
    path.write_text("".join(f"{v:.3f} 1e-6\n" for v in np.linspace(1, 0, 11)))
    with pytest.raises(ValueError):
        read_sweeps(path, 1)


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


def test_fit_error_of_a_line_is_zero_and_a_kink_is_seen():
    samples = 0.5 + np.arange(128) * LSB
    assert worst(fit_error(samples, LSB)) < 1e-9
    samples[64:] += 0.8 * LSB
    assert 0.3 < worst(fit_error(samples, LSB)) < 0.8
    assert worst(fit_error(samples, LSB / 2)) == pytest.approx(2 * worst(fit_error(samples, LSB)))
