import numpy as np
import pytest

from model import dac, virtual
from model.linearity import CODES, transfer_errors, worst

RESISTOR = [0.0, 1 / 4000.0, 0.0, 0.0]


def test_ideal_cells_have_no_error():
    dnl, inl = virtual.worst_errors(virtual.WEIGHTS)
    assert dnl[0] < 1e-12 and inl[0] < 1e-12


def test_the_sum_of_cells_matches_the_model_transfer():
    generator = np.random.default_rng(5)
    currents = virtual.WEIGHTS * (1 + 0.01 * generator.standard_normal((3, 36)))
    dnl, inl = virtual.worst_errors(currents)
    for row, (row_dnl, row_inl) in enumerate(zip(dnl, inl)):
        _, expected_dnl, expected_inl = transfer_errors(dac.code_levels(currents[row] * 1e-6, np.zeros(36), RESISTOR))
        assert row_dnl == pytest.approx(worst(expected_dnl), rel=1e-9)
        assert row_inl == pytest.approx(worst(expected_inl), rel=1e-9)


def test_a_weak_or_strong_unary_cell_gives_the_same_worst():
    for sign in (-1, 1):
        currents = virtual.WEIGHTS.copy()
        currents[10] *= 1 + sign * 0.01
        dnl, inl = virtual.worst_errors(currents)
        # 0.32 lsb more or less at the cell's carry into code 352, against an endpoint line that moves too
        scale = 1023 / (1023 + 0.32 * sign)
        assert dnl[0] == pytest.approx(abs((1 + 0.32 * sign) * scale - 1), rel=1e-9)
        assert inl[0] == pytest.approx(0.32 * (1023 - 352) / (1023 + 0.32 * sign), rel=1e-9)


def test_a_common_bow_adds_to_every_array():
    bow = 0.3 * np.sin(np.pi * np.arange(CODES) / (CODES - 1))
    dnl, inl = virtual.worst_errors(np.vstack([virtual.WEIGHTS, virtual.WEIGHTS]), bow)
    assert inl == pytest.approx([0.3, 0.3], rel=1e-5)
    tilted = bow + 0.5 * np.arange(CODES) / (CODES - 1) + 0.2
    assert virtual.worst_errors(virtual.WEIGHTS, tilted)[1][0] == pytest.approx(0.3, rel=1e-5)


def test_binary_cells_spread_as_the_root_of_their_share():
    currents = virtual.draw_currents(0.002, 40000, np.random.default_rng(1))
    spread = np.std(currents / virtual.WEIGHTS, axis=0)
    assert spread[:31] == pytest.approx(np.full(31, 0.002), rel=0.03)
    assert spread[31:] == pytest.approx(0.002 * np.sqrt(32 / np.array([1, 2, 4, 8, 16])), rel=0.03)


def test_the_distribution_at_the_unit_sigma_of_the_array():
    dnl, inl = virtual.virtual_arrays(0.0017, 10000, 1)
    median, low, high = virtual.band(inl)
    assert median == pytest.approx(0.27, abs=0.015)
    assert low == pytest.approx(0.17, abs=0.015)
    assert high == pytest.approx(0.42, abs=0.02)
    twice = virtual.band(virtual.virtual_arrays(0.0034, 10000, 1)[1])[0]
    assert twice == pytest.approx(2 * median, rel=0.05)
    assert virtual.band(virtual.virtual_arrays(0.0, 10, 1)[0]) == (0.0, 0.0, 0.0)


def test_unit_sigma_and_band_known_answers():
    currents = np.r_[np.tile([0.99, 1.01], 15), 1.0, np.ones(5)]
    assert virtual.unit_sigma(currents) == pytest.approx(np.std(currents[:31], ddof=1), rel=1e-12)
    assert virtual.band(np.arange(101.0)) == pytest.approx((50.0, 5.0, 95.0))


def test_yield_counts_a_miss_of_either_limit_in_either_order():
    assert virtual.yield_pct([0.5, 0.9], [1.0, 1.0], 0.8, 2.0) == pytest.approx(50.0)
    assert virtual.yield_pct([0.9, 0.5], [1.0, 1.0], 0.8, 2.0) == pytest.approx(50.0)
    assert virtual.yield_pct([0.5, 0.5, 0.5, 0.5], [1.0, 2.5, 1.0, 1.0], 0.8, 2.0) == pytest.approx(75.0)


def test_missing_or_garbled_inputs_fail():
    with pytest.raises(ValueError):
        virtual.worst_errors(np.ones(35))
    with pytest.raises(ValueError):
        virtual.worst_errors(np.r_[virtual.WEIGHTS[:-1], np.nan])
    with pytest.raises(ValueError):
        virtual.worst_errors(virtual.WEIGHTS, np.zeros(1000))
    with pytest.raises(ValueError):
        virtual.unit_sigma(np.ones(30))
    with pytest.raises(ValueError):
        virtual.virtual_arrays(-0.001, 10, 1)
    with pytest.raises(ValueError):
        virtual.virtual_arrays(0.001, 0, 1)
    with pytest.raises(ValueError):
        virtual.yield_pct([0.5], [1.0, 1.0], 0.8, 2.0)
    with pytest.raises(ValueError):
        virtual.yield_pct([np.nan], [1.0], 0.8, 2.0)
    with pytest.raises(ValueError):
        virtual.band([])
