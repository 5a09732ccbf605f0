import numpy as np
import pytest

from model import dac
from model.linearity import CODES, fit_error, transfer_errors, worst

UNIT = 250e-6 / 1023
WEIGHTS = np.array([32.0] * 31 + [1, 2, 4, 8, 16])
LOAD = [0.0, 1 / 4000.0, 0.0, 0.0]


def test_ideal_cells_on_a_resistor_give_a_straight_transfer():
    levels = dac.code_levels(WEIGHTS * UNIT, np.zeros(36), LOAD)
    lsb, dnl, inl = transfer_errors(levels)
    assert lsb == pytest.approx(4000 * UNIT, rel=1e-9)
    assert worst(dnl) < 1e-6
    assert worst(inl) < 1e-6


def test_output_conductance_bows_as_its_closed_form():
    conductance = WEIGHTS / 1023 * 1e-6
    levels = dac.code_levels(WEIGHTS * UNIT, conductance, LOAD)
    codes = np.arange(CODES)
    expected = 4000 * UNIT * codes / (1 + 4000 * 1e-6 * codes / 1023)
    assert levels == pytest.approx(expected, rel=1e-9)
    _, _, inl = transfer_errors(levels)
    assert inl[512] > 0.2
    assert np.argmax(inl) in range(480, 544)


def test_a_weak_unary_cell_shows_at_its_carry():
    for cell in (3, 27):
        currents = WEIGHTS * UNIT
        currents[cell] *= 0.99
        _, dnl, _ = transfer_errors(dac.code_levels(currents, np.zeros(36), LOAD))
        carry = 32 * (cell + 1) - 1
        assert dnl[carry] == pytest.approx(-0.32, abs=0.01)
        assert worst(dnl) == pytest.approx(abs(dnl[carry]))


def test_off_cells_leak_in_proportion_to_their_share():
    off = dac.pattern_levels(np.zeros(36), WEIGHTS * UNIT, np.zeros(36), LOAD, leak=(1e-9, 0.0))
    half = dac.pattern_levels(np.r_[np.ones(18), np.zeros(18)], np.zeros(36), np.zeros(36), LOAD, leak=(1e-9, 0.0))
    assert off[0] == pytest.approx(4e-6)
    assert half[0] == pytest.approx(2e-6)


def test_cell_lines_recover_current_and_conductance():
    volts = np.linspace(0, 1.1, 23)
    currents = np.array([7.8e-6 - 2e-12 * volts, 0.24e-6 - 1e-13 * volts])
    i0, g = dac.cell_lines(volts, currents)
    assert i0 == pytest.approx([7.8e-6, 0.24e-6], rel=1e-9)
    assert g == pytest.approx([2e-12, 1e-13], rel=1e-6)


def test_dead_cell_short_sweep_or_falling_load_fails():
    volts = np.linspace(0, 1.1, 23)
    with pytest.raises(ValueError):
        dac.cell_lines(volts, np.array([np.full(23, 1e-6), np.zeros(23)]))
    with pytest.raises(ValueError):
        dac.cell_lines(volts[:2], np.ones((1, 2)))
    with pytest.raises(ValueError):
        dac.load_curve(volts, -volts / 4000)
    with pytest.raises(ValueError):
        dac.load_curve(volts[:3], volts[:3] / 4000)
    curve = dac.load_curve(volts, volts / 4000 + 1e-3 * volts ** 2)
    assert curve == pytest.approx([0, 1 / 4000, 1e-3, 0], abs=1e-12)


def ramp(turn_on, turn_off, currents=WEIGHTS * UNIT):
    codes = [448] * 3 + list(range(448, 577)) + list(range(576, 447, -1))
    return dac.ramp_samples(codes, currents, np.zeros(36), LOAD, (0.0, 0.0), 40e-9, 50e-9,
                            np.asarray(turn_on, dtype=float), np.asarray(turn_off, dtype=float), 25e-9)


def test_equal_delays_give_a_straight_ramp():
    samples = ramp(np.full(36, 1e-9), np.full(36, 1e-9))
    rising = samples[20:130]
    assert worst(fit_error(rising, 4000 * UNIT)) < 1e-3


def test_skew_on_the_carry_is_seen_whichever_side_is_late():
    straight = ramp(np.full(36, 1e-9), np.full(36, 1e-9))
    for late_on, late_off in ((3e-9, 1e-9), (1e-9, 3e-9)):
        skewed = ramp(np.full(36, late_on), np.full(36, late_off))
        difference = (skewed - straight) / (4000 * UNIT)
        carry = 512 - 448 + 2
        assert abs(difference[carry]) > 10 * np.median(np.abs(difference))
    late_unary = np.full(36, 1e-9)
    late_unary[:31] = 3e-9
    one_sided = (ramp(late_unary, np.full(36, 1e-9)) - straight) / (4000 * UNIT)
    # a 32 lsb cell joining 2 ns late through a 40 ns pole, seen 25 ns later: 32 (e^(2/40) - 1) e^(-25/40)
    assert abs(one_sided[carry]) == pytest.approx(32 * (np.exp(2 / 40) - 1) * np.exp(-25 / 40), rel=0.05)


def test_a_cell_that_steers_after_the_sample_fails():
    with pytest.raises(ValueError):
        ramp(np.full(36, 30e-9), np.full(36, 1e-9))


def test_white_noise_over_a_band():
    frequency = np.logspace(3, 8, 101)
    assert dac.band_noise(frequency, np.full(101, 40e-9), 1e3, 1e6) == pytest.approx(40e-9 * np.sqrt(1e6 - 1e3), rel=1e-6)
    with pytest.raises(ValueError):
        dac.band_noise(frequency, np.full(101, 40e-9), 1e2, 1e6)
    with pytest.raises(ValueError):
        dac.band_noise(frequency[::-1], np.full(101, 40e-9), 1e3, 1e6)
    with pytest.raises(ValueError):
        dac.band_noise(frequency, np.full(101, np.nan), 1e3, 1e6)


def test_extreme_codes_in_either_order():
    inl = np.zeros(CODES)
    inl[[100, 700]] = [0.4, -0.6]
    assert dac.extreme_codes(inl, 1, 16) == [0, CODES - 1, 100, 700]
    assert dac.extreme_codes(-inl, 1, 16) == [0, CODES - 1, 700, 100]
    inl[[101, 300]] = [0.39, 0.3]
    assert dac.extreme_codes(inl, 2, 16)[2:4] == [100, 300]


def test_endpoint_inl_and_agreement():
    levels = {0: 0.0, 1023: 1.023, 500: 0.5003}
    inl = dac.endpoint_inl(levels)
    assert inl[500] == pytest.approx(0.3)
    model = np.zeros(CODES)
    model[500] = 0.5
    assert dac.inl_agreement(model, inl) == pytest.approx((0.2, 0.2))
    model[500] = 0.1
    model[800] = -0.45
    assert dac.inl_agreement(model, inl) == pytest.approx((0.15, 0.2))
    with pytest.raises(ValueError):
        dac.endpoint_inl({0: 0.0, 500: 0.5})
    with pytest.raises(ValueError):
        dac.endpoint_inl({0: 0.0, 1023: 1.0, 500: float("nan")})
    with pytest.raises(ValueError):
        dac.inl_agreement(model[:1000], inl)


def write_levels(path, levels):
    path.write_text("".join(f"{code} {level:.9e} 0\n" for code, level in enumerate(levels)))


def test_model_check_passes_a_straight_transfer_and_names_a_wide_step(tmp_path):
    from model import check
    straight = np.arange(CODES) * 1e-3
    write_levels(tmp_path / "levels.txt", straight)
    assert check.misses(check.read_levels(tmp_path / "levels.txt")) == []
    weak = straight.copy()
    weak[512:] -= 0.9e-3
    write_levels(tmp_path / "levels.txt", weak)
    found = check.misses(check.read_levels(tmp_path / "levels.txt"))
    assert len(found) == 1 and "model dnl" in found[0] and "code 511" in found[0]
    bowed = straight + 2.5e-3 * np.sin(np.pi * np.arange(CODES) / (CODES - 1))
    assert "model inl" in check.misses(bowed)[0]


def test_model_check_fails_on_a_missing_short_or_garbled_file(tmp_path):
    from model import check
    with pytest.raises(ValueError):
        check.read_levels(tmp_path / "levels.txt")
    write_levels(tmp_path / "levels.txt", np.arange(1000) * 1e-3)
    with pytest.raises(ValueError):
        check.read_levels(tmp_path / "levels.txt")
    write_levels(tmp_path / "levels.txt", np.arange(CODES) * 1e-3)
    text = (tmp_path / "levels.txt").read_text().replace("\n7 ", "\n7 x", 1)
    (tmp_path / "levels.txt").write_text(text)
    with pytest.raises(ValueError):
        check.read_levels(tmp_path / "levels.txt")


def held_current(step_at=1e-9, step=-2e-6, pulse_at=3e-9, pulse=1e-6):
    """A held output's current: 100 ua, a step at step_at after an edge at 10 ns, and a 1 ns pulse."""
    time = np.linspace(0, 60e-9, 60001)
    current = np.full(time.size, 100e-6)
    current += step * (time >= 10e-9 + step_at)
    current += pulse * ((time >= 10e-9 + pulse_at) & (time < 11e-9 + pulse_at))
    return time, current


def test_excess_charge_of_a_pulse_beside_a_step():
    time, current = held_current()
    bins, charges = dac.excess_charge(time, current, 10e-9, [(1e-9, -2e-6)], 24e-9, 0.5e-9, 2e-9)
    assert bins[0] == pytest.approx(0.25e-9) and bins.size == 48
    assert np.sum(charges) == pytest.approx(1e-15, rel=0.01)
    assert np.sum(charges[6:8]) == pytest.approx(1e-15, rel=0.01)
    # the step given with the wrong sign leaves 4 ua over the 23 ns after it
    _, wrong = dac.excess_charge(time, current, 10e-9, [(1e-9, 2e-6)], 24e-9, 0.5e-9, 2e-9)
    assert np.sum(wrong) == pytest.approx(1e-15 - 4e-6 * 23e-9, rel=0.01)


def test_a_late_step_shows_as_its_missing_charge():
    time, current = held_current(step_at=1.1e-9, pulse=0.0)
    _, charges = dac.excess_charge(time, current, 10e-9, [(1e-9, -2e-6)], 24e-9, 0.5e-9, 2e-9)
    assert np.sum(charges) == pytest.approx(2e-6 * 0.1e-9, rel=0.02)


def test_excess_charge_fails_outside_or_on_a_garbled_waveform():
    time, current = held_current()
    with pytest.raises(ValueError):
        dac.excess_charge(time, current, 50e-9, [], 24e-9, 0.5e-9, 2e-9)
    with pytest.raises(ValueError):
        dac.excess_charge(time[::-1], current, 10e-9, [], 24e-9, 0.5e-9, 2e-9)
    broken = current.copy()
    broken[100] = np.nan
    with pytest.raises(ValueError):
        dac.excess_charge(time, broken, 10e-9, [], 24e-9, 0.5e-9, 2e-9)


def glitched(join, leave, capacitance=10e-12):
    packets = {"join": ([0.1e-9], [join]), "leave": ([0.1e-9], [leave])}
    codes = [448] * 3 + list(range(448, 577)) + list(range(576, 447, -1))
    return dac.ramp_samples(codes, WEIGHTS * UNIT, np.zeros(36), LOAD, (0.0, 0.0), 40e-9, 50e-9,
                            np.full(36, 1e-9), np.full(36, 1e-9), 25e-9, packets, capacitance)


def test_a_carry_charge_moves_its_own_sample_and_decays_after():
    straight = ramp(np.full(36, 1e-9), np.full(36, 1e-9))
    for join, leave in ((1e-15, 0.0), (0.0, -2e-15)):
        difference = glitched(join, leave) - straight
        up = 512 - 448 + 2
        down = 2 + 129 + (576 - 511)
        # 1 fc on 10 pf is 0.1 mv, seen 24.9 ns later through a 40 ns pole, and a clock later again
        assert difference[up] == pytest.approx(join / 10e-12 * np.exp(-24.9 / 40), rel=1e-6)
        assert difference[up + 1] == pytest.approx(join / 10e-12 * np.exp(-74.9 / 40), rel=1e-6)
        assert difference[down] == pytest.approx(leave / 10e-12 * np.exp(-24.9 / 40), rel=1e-6)
        assert abs(difference[up - 1]) < 1e-12 and abs(difference[down - 1]) < 1e-12


def test_glitches_without_capacitance_or_with_a_packet_outside_the_clock_fail():
    with pytest.raises(ValueError):
        glitched(1e-15, 0.0, capacitance=None)
    with pytest.raises(ValueError):
        dac.ramp_samples([448, 449, 450], WEIGHTS * UNIT, np.zeros(36), LOAD, (0.0, 0.0), 40e-9, 50e-9,
                         np.full(36, 1e-9), np.full(36, 1e-9), 25e-9, {"join": ([60e-9], [1e-15]), "leave": ([0.0], [0.0])}, 10e-12)
    with pytest.raises(ValueError):
        dac.ramp_samples([448, 449, 450], WEIGHTS * UNIT, np.zeros(36), LOAD, (0.0, 0.0), 40e-9, 50e-9,
                         np.full(36, 1e-9), np.full(36, 1e-9), 25e-9, {"join": ([0.0], [1e-15])}, 10e-12)


def test_the_level_before_an_edge_is_read_clear_of_a_kick_that_leads_it():
    time, current = held_current(pulse_at=-1e-9, pulse=5e-6)
    _, clear = dac.excess_charge(time, current, 10e-9, [(1e-9, -2e-6)], 24e-9, 0.5e-9, 2e-9)
    assert abs(np.sum(clear)) < 1e-16
    _, inside = dac.excess_charge(time, current, 10e-9, [(1e-9, -2e-6)], 24e-9, 0.5e-9, 0.5e-9)
    assert np.sum(inside) == pytest.approx(-5e-6 * 24e-9, rel=0.01)
