import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.append(str(Path(__file__).resolve().parents[1] / "benches"))
from array_cells import spread  # noqa: E402


def test_known_spread():
    currents = np.full(31, 7.8e-6)
    currents[:15] *= 1.002
    currents[15:30] *= 0.998
    mean, sigma, width = spread(currents)
    assert mean == pytest.approx(7.8e-6, rel=1e-4)
    assert sigma == pytest.approx(0.2 * np.sqrt(30 / 31), rel=1e-3)
    assert width == pytest.approx(0.4, rel=1e-3)


def test_one_weak_cell_in_either_place():
    for place in (0, 30):
        currents = np.full(31, 7.8e-6)
        currents[place] *= 0.98
        _, sigma, width = spread(currents)
        assert width == pytest.approx(2.0, rel=0.01)
        assert sigma > 0.3


@pytest.mark.parametrize("currents", [np.full(30, 7.8e-6), np.append(np.full(30, 7.8e-6), np.nan),
                                      np.append(np.full(30, 7.8e-6), 0.0)])
def test_short_or_garbled_currents_fail(currents):
    with pytest.raises(ValueError):
        spread(currents)
