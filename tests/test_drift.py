import pytest

from model.drift import REFERENCE, read_full_scales, worst_drift

CONDITIONS = [REFERENCE, (-40, 3.0, 1.08), (85, 3.6, 1.32)]


def printed(levels):
    lines = ["Circuit: full scale with the trim code held", "Doing analysis at TEMP = 27.000000"]
    for index, (top, bottom) in enumerate(levels):
        lines += [f"ramp_top_{index} = {top:.10e}", f"ramp_bottom_{index} = {bottom:.10e}"]
    return "\n".join(lines) + "\n"


def test_known_answer():
    text = printed([(1.001, 0.001), (1.0045, 0.0005), (0.998, 0.0)])
    scales = read_full_scales(text, CONDITIONS)
    assert scales[REFERENCE] == pytest.approx(1.0)
    drift, where, base = worst_drift(scales)
    assert drift == pytest.approx(0.4)
    assert where == (-40, 3.0, 1.08)
    assert base == pytest.approx(1.0)


def test_factor_of_two_is_caught():
    drift, where, _ = worst_drift({REFERENCE: 1.0, (85, 3.6, 1.32): 2.0})
    assert drift == pytest.approx(100.0)
    assert where == (85, 3.6, 1.32)
    drift, _, _ = worst_drift({REFERENCE: 1.0, (-40, 3.0, 1.08): 0.5})
    assert drift == pytest.approx(50.0)


def test_worst_is_picked_in_either_order():
    low, high = (-40, 3.0, 1.08), (85, 3.6, 1.32)
    forward = {REFERENCE: 1.0, low: 0.995, high: 1.003}
    backward = {high: 1.003, low: 0.995, REFERENCE: 1.0}
    for scales in (forward, backward):
        drift, where, _ = worst_drift(scales)
        assert drift == pytest.approx(0.5)
        assert where == low
    drift, where, _ = worst_drift({REFERENCE: 1.0, low: 1.002, high: 0.993})
    assert (drift, where) == (pytest.approx(0.7), high)


def test_missing_reference_fails():
    with pytest.raises(ValueError):
        worst_drift({(-40, 3.0, 1.08): 1.0})
    with pytest.raises(ValueError):
        worst_drift({REFERENCE: 0.0, (-40, 3.0, 1.08): 1.0})


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("ramp_bottom_2", "ramp_other_2"),
    lambda text: text.replace("ramp_top_1 = 1.0045000000e+00", "ramp_top_1 = nan"),
    lambda text: text.replace("ramp_top_1 = 1.0045000000e+00", "ramp_top_1 = 1.00x5"),
    lambda text: text + "ramp_top_0 = 1.0\n",
    lambda text: text.split("ramp_top_2")[0],
    lambda text: "",
])
def test_missing_or_garbled_levels_fail(damage):
    text = damage(printed([(1.001, 0.001), (1.0045, 0.0005), (0.998, 0.0)]))
    with pytest.raises(ValueError):
        read_full_scales(text, CONDITIONS)


def test_gain_ratio_drift_from_both_prefixes():
    lines = ["Circuit: full scale at both gains"]
    for index, (top, fine_top) in enumerate([(1.0, 0.25), (1.002, 0.25), (0.999, 0.2503)]):
        lines += [f"ramp_top_{index} = {top}", f"ramp_bottom_{index} = 0.0",
                  f"ramp_fine_top_{index} = {fine_top}", f"ramp_fine_bottom_{index} = 0.0"]
    text = "\n".join(lines) + "\n"
    scales = read_full_scales(text, CONDITIONS)
    fine = read_full_scales(text, CONDITIONS, "ramp_fine")
    ratios = {condition: scales[condition] / fine[condition] for condition in CONDITIONS}
    drift, where, base = worst_drift(ratios)
    assert base == pytest.approx(4.0)
    assert where == (85, 3.6, 1.32)
    assert drift == pytest.approx(100 * (1 - 0.999 / 0.2503 / 4))


def test_missing_fine_levels_fail():
    text = printed([(1.0, 0.0), (1.0, 0.0), (1.0, 0.0)])
    with pytest.raises(ValueError):
        read_full_scales(text, CONDITIONS, "ramp_fine")
