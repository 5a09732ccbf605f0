import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model.cds import cds_errors, gain_ratio, printed_codes, sense_hold, worst_error  # noqa: E402
from model.linearity import read_wrdata  # noqa: E402

CLOCK = 50e-9

folder = Path(os.environ["SIGNOFF_DIR"])
dvdd = float(os.environ["SIGNOFF_DVDD"])
codes = printed_codes((folder / "run.log").read_text())
time, (clock, window, column, ramp, decision, sense) = read_wrdata(folder / "function.txt", vectors=6)
results = cds_errors(time, clock, window, column, ramp, decision, codes, dvdd / 2)
error, _ = worst_error(results)

for read, result in results.items():
    print(f"{read}_cds_code = {result['code']}")
    print(f"{read}_cds_input_lsb = {result['input']:.3f}")
    print(f"{read}_step_mv = {result['step'] * 1e3:.4f}")
print(f"gain_ratio = {gain_ratio(results):.4f}")
print(f"gain_ratio_input = {gain_ratio(results, 'input'):.4f}")
droop, excursion = sense_hold(time, sense, window, CLOCK)
print(f"sense_droop_mv = {droop * 1e3:.4f}")
print(f"sense_excursion_mv = {excursion * 1e3:.4f}")
print(f"cds_error_lsb = {error:.3f}")
