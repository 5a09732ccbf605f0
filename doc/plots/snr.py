"""Draws the sensor's signal-to-noise ratio against charge in normal and gain mode from a model run."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from model.sensor import SWEEP, read_sweep  # noqa: E402
from sensor import MODES, noise  # noqa: E402


def main(folder, out_png):
    figure, axis = plt.subplots(figsize=(6.4, 3.4))
    for (name, prefix), color in zip(MODES, ("C0", "C1")):
        sweep = read_sweep(Path(folder) / f"{prefix}{SWEEP}")
        charge, shot, read, total = noise(sweep)
        kept = charge <= sweep["largest_charge_e"]
        read = np.where(sweep["high_code"] < sweep["knee_code"], sweep["read_noise_e"], read)
        ratio = 20 * np.log10(charge / np.hypot(shot, read))
        axis.semilogx(charge[kept], ratio[kept], color=color, lw=1.0,
                      label=f"{name}: {sweep['dynamic_range_db']:.1f} dB, read noise {sweep['read_noise_e']:.2f} e-")
        axis.axvline(sweep["knee_charge_e"], color=color, lw=0.6, ls=":")
        axis.axvline(sweep["largest_charge_e"], color=color, lw=0.6, ls="--")
    charge = np.geomspace(100, 1e5, 50)
    axis.semilogx(charge, 10 * np.log10(charge), color="0.6", lw=0.8, ls="--", label="shot noise alone")
    axis.set_xlabel("charge (e-)")
    axis.set_ylabel("SNR (dB)")
    axis.legend(fontsize=7, loc="lower right")
    axis.grid(True, which="both", lw=0.3, color="0.85")
    figure.tight_layout()
    figure.savefig(out_png, dpi=100)
    plt.close(figure)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: snr.py RUN_FOLDER OUT_PNG")
    main(sys.argv[1], sys.argv[2])
