"""Draws the datasheet's plots from a finished sign-off run; the PNG files beside it are its output."""

import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from model.linearity import read_wrdata, transfer_errors  # noqa: E402

here = Path(__file__).resolve().parent
runs = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/bramp/spec")

# linearity, tt sample 1
levels = np.loadtxt(runs / "linearity" / "tt_sample_1" / "levels.txt")[:, 1]
_, dnl, inl = transfer_errors(levels)
figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.2), sharex=True)
upper.plot(np.arange(1, 1024), dnl, lw=0.6)
upper.set_ylabel("DNL (LSB)")
lower.plot(np.arange(1024), inl, lw=0.8)
lower.set_ylabel("INL (LSB)")
lower.set_xlabel("code")
figure.suptitle("array (extracted), load and reference, tt, mismatch sample 1", fontsize=9)
figure.tight_layout()
figure.savefig(here / "linearity_tt.png", dpi=90)

# one pixel row, tt, and one in gain mode
sys.path.insert(0, str(here))
import function  # noqa: E402

function.draw(runs / "function" / "tt", here / "function_tt.png",
              "whole circuit converting one exposure at both gains, tt (drawn blocks extracted)")
function.draw(runs / "function_gain" / "tt", here / "function_gain_tt.png",
              "gain mode: low-gain read at gain 1, high-gain read at gain 4, tt (drawn blocks extracted)")

# the trim search at ss_cold
subprocess.run([sys.executable, str(here / "trim_settling.py"), str(runs / "calibration" / "ss_cold_temp_27")], check=True)

# the model's inl against the transistors' at the codes that it chose, tt sample 1
model = np.loadtxt(runs / "model" / "tt_sample_1" / "levels.txt")
checked = np.loadtxt(runs / "model" / "tt_sample_1" / "checked.txt")
figure, axis = plt.subplots(figsize=(6.4, 3.0))
axis.plot(model[:, 0], model[:, 2], lw=0.8, label="model, every code")
axis.plot(checked[:, 0], checked[:, 2], "o", ms=4, mfc="none", label="transistors, operating points")
axis.set_xlabel("code")
axis.set_ylabel("INL (LSB)")
axis.legend(fontsize=7)
figure.suptitle("model and extracted transistors on one mismatch sample, tt sample 1", fontsize=9)
figure.tight_layout()
figure.savefig(here / "model_inl_tt.png", dpi=90)
plt.close(figure)

# worst dnl and inl of many arrays drawn from the model's unit mismatch, and the linearity samples, tt
sys.path.insert(0, str(here))
import arrays  # noqa: E402

arrays.main(runs, here / "model_virtual_tt.png")

# the sensor's stitched transfer, tt sample 1
import sensor  # noqa: E402

sensor.main(runs / "model" / "tt_sample_1", here / "sensor_tt.png")

# the sensor's signal-to-noise ratio against charge, tt sample 1
import snr  # noqa: E402

snr.main(runs / "model" / "tt_sample_1", here / "sensor_snr_tt.png")
