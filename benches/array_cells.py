import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.append(str(ROOT / "benches"))
from decks import command_deck, command_inputs, fail, measured, output_switches, simulate  # noqa: E402

UNARY = 31
SHIFT = 1e-3


def spread(currents):
    """Mean, standard deviation over the mean in percent, and range over the mean in percent."""
    currents = np.asarray(currents, dtype=float)
    if currents.shape != (UNARY,) or not np.all(np.isfinite(currents)) or np.any(currents <= 0):
        raise ValueError(f"the array needs {UNARY} positive unary currents")
    mean = currents.mean()
    return mean, 100 * currents.std() / mean, 100 * np.ptp(currents) / mean


if __name__ == "__main__":
    folder, header, netlist_path = command_inputs()
    probes = output_switches(netlist_path.read_text())[:UNARY]
    body = (ROOT / "benches/array.sp").read_text().split("\n", 1)[1]
    names = [f"cell{k}" for k in range(UNARY)]
    control = [".control", "set numdgt=12", "op"]
    control += [f"let {name} = abs({probe})" for name, probe in zip(names, probes)]
    control += ["print " + " ".join(names), f"alter vshift dc={SHIFT}", "op"]
    control += [f"let shifted{k} = abs({probe})" for k, probe in enumerate(probes)]
    control += ["print " + " ".join(f"shifted{k}" for k in range(UNARY)), ".endc", ".end", ""]
    log = simulate(folder, "array", command_deck("unary cell currents of the array", header, netlist_path, folder,
                                                 body + "\n" + "\n".join(control)))

    cells = np.array([measured(log, name) for name in names])
    shifted = np.array([measured(log, f"shifted{k}") for k in range(UNARY)])
    try:
        mean, sigma, width = spread(cells)
    except ValueError as error:
        fail(str(error))
    print(f"unary_mean_ua = {mean * 1e6:.4f}")
    print(f"unary_sigma_pct = {sigma:.4f}")
    print(f"unary_spread_pct = {width:.4f}")
    print(f"unary_gm_over_id = {np.mean((cells - shifted) / cells) / SHIFT:.3f}")
