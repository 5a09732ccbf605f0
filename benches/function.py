import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model.cds import cds_errors, printed_codes  # noqa: E402
from model.linearity import read_wrdata  # noqa: E402

folder = Path(os.environ["SIGNOFF_DIR"])
dvdd = float(os.environ["SIGNOFF_DVDD"])
codes = printed_codes((folder / "run.log").read_text())
time, (clock, window, column, ramp, decision) = read_wrdata(folder / "function.txt", vectors=5)
results = cds_errors(time, clock, window, column, ramp, decision, codes, dvdd / 2)

for read, result in results.items():
    print(f"{read}_cds_code = {result['code']}")
    print(f"{read}_cds_input_lsb = {result['input']:.3f}")
    print(f"{read}_step_mv = {result['step'] * 1e3:.4f}")
print(f"cds_error_lsb = {max(abs(result['error']) for result in results.values()):.3f}")
