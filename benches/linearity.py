import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model.linearity import read_wrdata, sample_staircase, transfer_errors, worst  # noqa: E402

folder = Path(os.environ["SIGNOFF_DIR"])
time, volts = read_wrdata(folder / "linearity.txt")
levels = sample_staircase(time, volts)
lsb, dnl, inl = transfer_errors(levels)
np_codes = "\n".join(f"{code} {level:.9e}" for code, level in enumerate(levels))
(folder / "levels.txt").write_text(np_codes + "\n")

print(f"dnl_lsb = {worst(dnl):.4f}")
print(f"inl_lsb = {worst(inl):.4f}")
print(f"lsb_mv = {lsb * 1e3:.5f}")
print(f"full_scale_v = {levels[-1] - levels[0]:.6f}")
