import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model.linearity import clocked_samples, read_wrdata  # noqa: E402
from model.ramp import ramp_errors  # noqa: E402

folder = Path(os.environ["SIGNOFF_DIR"])
dvdd = float(os.environ["SIGNOFF_DVDD"])
time, (ramp, clock) = read_wrdata(folder / "ramp.txt", vectors=2)
results = ramp_errors(clocked_samples(time, ramp, clock, dvdd / 2))

for direction, (error, step, count) in results.items():
    print(f"fit_error_{direction}_lsb = {error:.4f}")
    print(f"step_{direction}_mv = {step * 1e3:.5f}")
    print(f"samples_{direction} = {count}")
print(f"fit_error_lsb = {max(error for error, _, _ in results.values()):.4f}")
