"""Draws vbp and the ramp through the trim search from a calibration run at ss_cold; trim_settling_ss_cold.png is its output."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from model.linearity import read_wrdata  # noqa: E402

here = Path(__file__).resolve().parent
run = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/bramp.sim.calibration/spec/calibration/ss_cold_temp_27")

time, (vbp, ramp, az) = read_wrdata(run / "calibration.txt", vectors=3)
high = az > 0.5 * az.max()
falls = time[1:][high[:-1] & ~high[1:]]
if len(falls) < 5:
    raise SystemExit(f"{run}: {len(falls)} falls of az, the search makes 5")

figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.2), sharex=True)
upper.plot(time * 1e6, vbp, lw=0.8)
upper.set_ylabel("vbp (V)")
lower.plot(time * 1e6, ramp, lw=0.8)
lower.set_ylabel("ramp (V)")
lower.set_xlabel("time (us)")
for axis in (upper, lower):
    for start, end in zip(time[1:][~high[:-1] & high[1:]], falls):
        axis.axvspan(start * 1e6, end * 1e6, color="0.85", lw=0)
    for fall in falls:
        axis.axvline(fall * 1e6, color="0.4", lw=0.5, ls="--")
lower.set_ylim(0.9, 1.1)
figure.suptitle("trim search, whole circuit (drawn blocks extracted), ss_cold at 27 C;\naz shaded, dashed where full scale is stored",
                fontsize=8)
figure.tight_layout()
figure.savefig(here / "trim_settling_ss_cold.png", dpi=90)
print("az_falls_us = " + " ".join(f"{fall * 1e6:.3f}" for fall in falls))
