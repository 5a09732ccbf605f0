import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model.linearity import clocked_samples, fit_error, read_wrdata, worst  # noqa: E402

# samples from 0.45 to 0.55 v lie in the middle of the 448 to 576 ramp, clear of its start
WINDOW = (0.45, 0.55)

folder = Path(os.environ["SIGNOFF_DIR"])
dvdd = float(os.environ["SIGNOFF_DVDD"])
time, (ramp, clock) = read_wrdata(folder / "ramp.txt", vectors=2)
samples = clocked_samples(time, ramp, clock, dvdd / 2)
chosen = samples[(samples > WINDOW[0]) & (samples < WINDOW[1])]
if chosen.size < 80:
    raise SystemExit(f"only {chosen.size} clocked samples lie between {WINDOW[0]} and {WINDOW[1]} V")
step = np.polyfit(np.arange(chosen.size), chosen, 1)[0]
if not 0.8e-3 < step < 1.2e-3:
    raise SystemExit(f"the ramp moves {step * 1e3:.3f} mV a clock, not one lsb")

print(f"fit_error_lsb = {worst(fit_error(chosen, step)):.4f}")
print(f"step_mv = {step * 1e3:.5f}")
print(f"samples = {chosen.size}")
