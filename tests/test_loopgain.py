import numpy as np
import pytest

from model.loopgain import phase_margin, read_loop_gain, unity_crossing

FREQUENCY = np.logspace(1, 10, 181)


def two_pole(dc_gain, first, second):
    s = 1j * FREQUENCY
    return dc_gain / ((1 + s / first) * (1 + s / second))


def test_single_pole_loop_has_90_degrees():
    gain = 1000 / (1 + 1j * FREQUENCY / 1e3)
    assert unity_crossing(FREQUENCY, gain) == pytest.approx(1e6, rel=0.02)
    assert phase_margin(FREQUENCY, gain) == pytest.approx(90, abs=0.5)


def test_two_pole_loop_margin_matches_the_closed_form():
    gain = two_pole(1e4, 1e3, 1e7)
    unity = unity_crossing(FREQUENCY, gain)
    expected = 180 - np.degrees(np.arctan(unity / 1e3) + np.arctan(unity / 1e7))
    assert phase_margin(FREQUENCY, gain) == pytest.approx(expected, abs=0.5)
    assert 40 < expected < 60


def test_a_closer_second_pole_gives_less_margin():
    wide = phase_margin(FREQUENCY, two_pole(1e4, 1e3, 1e8))
    close = phase_margin(FREQUENCY, two_pole(1e4, 1e3, 1e6))
    assert wide > close + 20


def test_positive_feedback_or_no_crossing_fails():
    with pytest.raises(ValueError):
        phase_margin(FREQUENCY, -two_pole(1e4, 1e3, 1e7))
    with pytest.raises(ValueError):
        phase_margin(FREQUENCY, two_pole(0.5, 1e3, 1e7))
    with pytest.raises(ValueError):
        phase_margin(FREQUENCY, np.full(FREQUENCY.size, 10 + 0j))


def test_loop_gain_file_is_read_and_bad_files_fail(tmp_path):
    gain = two_pole(100, 1e4, 1e8)
    path = tmp_path / "loop.txt"
    path.write_text("".join(f"{f:.8e} {g.real:.8e} {g.imag:.8e}\n" for f, g in zip(FREQUENCY, gain)))
    frequency, read = read_loop_gain(path)
    assert np.allclose(read, gain, rtol=1e-6)
    with pytest.raises(ValueError):
        read_loop_gain(tmp_path / "absent.txt")
    path.write_text("1e3 1.0 nan\n" * 20)
    with pytest.raises(ValueError):
        read_loop_gain(path)
    path.write_text("1e3 1.0\n" * 20)
    with pytest.raises(ValueError):
        read_loop_gain(path)
