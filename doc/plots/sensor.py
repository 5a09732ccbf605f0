"""Draws the stitched transfer and the noise against charge of the sensor conversion in normal and gain mode
from a model run."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from model.sensor import SWEEP, read_sweep  # noqa: E402

MODES = (("normal mode", ""), ("gain mode", "fine_"))


def noise(sweep):
    """Shot noise and the read noise of the output, in e-, against charge, below and above the knee."""
    charge = sweep["charge_e"]
    high = sweep["high_code"] < sweep["knee_code"]
    step = np.where(high, sweep["high_lsb_v"], sweep["gain_ratio"] * sweep["high_lsb_v"]) / sweep["column_gain_v"]
    quantisation = step / np.sqrt(6)
    analog = np.where(high, sweep["analog_read_noise_e"],
                      sweep["gain_ratio"] * sweep["low_cds_noise_v"] * sweep["high_lsb_v"]
                      / sweep["low_lsb_v"] / sweep["column_gain_v"])
    read = np.hypot(quantisation, analog)
    return charge, np.sqrt(charge), read, np.hypot(np.sqrt(charge), read)


def main(folder, out_png):
    sweeps = []
    for name, prefix in MODES:
        path = Path(folder) / f"{prefix}{SWEEP}"
        sweeps.append((name, read_sweep(path)))

    figure, axes = plt.subplots(2, 2, figsize=(9, 5.5), sharex=True, height_ratios=(3, 2))
    for column, (name, sweep) in enumerate(sweeps):
        upper, lower = axes[0, column], axes[1, column]
        charge, knee = sweep["charge_e"], sweep["knee_charge_e"]
        high = sweep["high_code"] < sweep["knee_code"]
        upper.loglog(charge, charge, color="0.6", lw=0.8, ls="--", label="charge")
        upper.loglog(charge[high], sweep["stitched_e"][high], ".", ms=2.5, label="high-gain read")
        upper.loglog(charge[~high], sweep["stitched_e"][~high], ".", ms=2.5, label="low-gain read x ratio")
        upper.set_title(f"{name}: {sweep['dynamic_range_db']:.1f} dB, read noise {sweep['read_noise_e']:.2f} e-, "
                        f"ratio {sweep['gain_ratio']:.3f}", fontsize=8)
        upper.legend(fontsize=7, loc="upper left")

        charge, shot, read, total = noise(sweep)
        lower.loglog(charge, shot, color="0.6", lw=0.8, ls="--", label="shot noise")
        lower.loglog(charge, read, lw=0.8, label="quantisation and analog noise")
        lower.loglog(charge, total, lw=1.0, label="total")
        lower.axhline(sweep["read_noise_e"], color="0.3", lw=0.5, ls=":")
        lower.text(charge[0], sweep["read_noise_e"], f" dark {sweep['read_noise_e']:.2f} e- (own conversions)",
                   fontsize=6, va="bottom")
        lower.set_xlabel("charge (e-)")
        lower.legend(fontsize=6, loc="upper left")
        for axis in (upper, lower):
            axis.axvline(knee, color="0.3", lw=0.6, ls=":")
        upper.text(knee, charge[0], f" knee {knee / 1e3:.1f} ke-, step {sweep['stitch_step_e']:.1f} e- "
                   f"({sweep['stitch_step_sigma']:.2f} sigma)", fontsize=6, va="bottom")
    axes[0, 0].set_ylabel("stitched (e-)")
    axes[1, 0].set_ylabel("noise (e- rms)")
    figure.tight_layout()
    figure.savefig(out_png, dpi=100)
    plt.close(figure)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: sensor.py RUN_FOLDER OUT_PNG")
    main(sys.argv[1], sys.argv[2])
