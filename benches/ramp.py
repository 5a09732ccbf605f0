import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model.linearity import clocked_samples, read_wrdata  # noqa: E402
from model.ramp import falling_errors, ramp_errors  # noqa: E402

# the fine ramp, at gain 4, falls only
GAIN = 4

folder = Path(os.environ["SIGNOFF_DIR"])
dvdd = float(os.environ["SIGNOFF_DVDD"])
time, (ramp, clock) = read_wrdata(folder / "ramp.txt", vectors=2)
samples = clocked_samples(time, ramp, clock, dvdd / 2)
results = falling_errors(samples, GAIN) if sys.argv[1:] == ["fine"] else ramp_errors(samples)

for direction, (error, step, count) in results.items():
    print(f"fit_error_{direction}_lsb = {error:.4f}")
    print(f"step_{direction}_mv = {step * 1e3:.5f}")
    print(f"samples_{direction} = {count}")
print(f"fit_error_lsb = {max(error for error, _, _ in results.values()):.4f}")
