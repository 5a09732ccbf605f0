import numpy as np
import pytest

from model.linearity import read_nested_sweeps


def write_nested(path, inner, outer, rows=None):
    lines = []
    for level in outer:
        for volts in inner:
            lines.append(f"{volts:.6e} {level * 1e-3 + volts * 1e-4:.9e} {volts:.6e} {-level:.6e}")
    path.write_text("\n".join(rows or lines) + "\n")


def test_two_outer_steps_split_in_order(tmp_path):
    inner = np.linspace(0, 1.1, 23)
    write_nested(tmp_path / "sweep.txt", inner, [0.0, 1.2])
    sweep, (first, second) = read_nested_sweeps(tmp_path / "sweep.txt", 2, 2)
    assert sweep == pytest.approx(inner)
    assert first.shape == (2, 23)
    assert first[0] == pytest.approx(inner * 1e-4)
    assert second[0] == pytest.approx(1.2e-3 + inner * 1e-4)
    assert second[1] == pytest.approx(np.full(23, -1.2))


def test_a_short_garbled_or_uneven_file_fails(tmp_path):
    inner = np.linspace(0, 1.1, 23)
    with pytest.raises(ValueError):
        read_nested_sweeps(tmp_path / "sweep.txt", 2, 2)
    write_nested(tmp_path / "sweep.txt", inner, [0.0, 1.2])
    with pytest.raises(ValueError):
        read_nested_sweeps(tmp_path / "sweep.txt", 2, 3)
    with pytest.raises(ValueError):
        read_nested_sweeps(tmp_path / "sweep.txt", 1, 2)
    text = (tmp_path / "sweep.txt").read_text().splitlines()
    write_nested(tmp_path / "sweep.txt", inner, [0.0, 1.2], text[:-1] + [text[-1].replace("e", "x", 1)])
    with pytest.raises(ValueError):
        read_nested_sweeps(tmp_path / "sweep.txt", 2, 2)
    write_nested(tmp_path / "sweep.txt", inner, [0.0, 1.2], text[:23] + text[24:] + [text[23]])
    with pytest.raises(ValueError):
        read_nested_sweeps(tmp_path / "sweep.txt", 2, 2)
