"""Draws the stitched transfer of the sensor conversion and its error against charge from a model run."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from model.sensor import SWEEP, read_sweep  # noqa: E402

# errors below this share of the knee are mostly quantisation and would swamp the error axis
ERROR_FROM = 0.1


def main(folder, out_png):
    sweep = read_sweep(Path(folder) / SWEEP)
    charge, knee = sweep["charge_e"], sweep["knee_charge_e"]
    high = sweep["high_code"] < sweep["knee_code"]

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4), sharex=True, height_ratios=(3, 2))
    upper.loglog(charge, charge, color="0.6", lw=0.8, ls="--", label="high-gain line")
    upper.loglog(charge[high], sweep["stitched_e"][high], ".", ms=2.5, label="high-gain read")
    upper.loglog(charge[~high], sweep["stitched_e"][~high], ".", ms=2.5, label="low-gain read x ratio")
    upper.set_ylabel("stitched (e-)")
    upper.legend(fontsize=7, loc="upper left")

    shown = charge >= ERROR_FROM * knee
    lower.semilogx(charge[shown], sweep["error_pct"][shown], lw=0.8)
    lower.axhline(0, color="0.6", lw=0.5)
    lower.axvspan(knee / 2, 2 * knee, color="0.9", lw=0)
    lower.set_ylim(-15, 15)
    lower.set_ylabel("error (%)")
    lower.set_xlabel("charge (e-)")

    for axis in (upper, lower):
        axis.axvline(knee, color="0.3", lw=0.6, ls=":")
    lower.text(knee, 12, f" knee {knee / 1e3:.1f} ke-", fontsize=7, va="top")
    figure.suptitle(f"dynamic range {sweep['dynamic_range_db']:.1f} dB, read noise {sweep['read_noise_e']:.1f} e-\n"
                    f"stitch error {abs(sweep['knee_jump_pct']):.1f} %, transfer error {sweep['transfer_error_pct']:.1f} % (shaded), gain ratio {sweep['gain_ratio']:.3f}",
                    fontsize=8)
    figure.tight_layout()
    figure.savefig(out_png, dpi=100)
    plt.close(figure)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: sensor.py RUN_FOLDER OUT_PNG")
    main(sys.argv[1], sys.argv[2])
