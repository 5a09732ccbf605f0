import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model.cds import cds_errors, gain_ratio, printed_codes, sense_hold, sense_ktc_step, worst_error  # noqa: E402
from model.linearity import read_wrdata  # noqa: E402

CLOCK = 50e-9

# the sense node has taken its kTC charge within 1.5 clocks of dcg opening (pixel model, time constant 10 ns)
KTC_SETTLE = 75e-9


def measure(folder, dvdd):
    """The latched codes, each read's CDS result, the gain ratio, the sense node's hold and the worst
    CDS error of one row's run."""
    codes = printed_codes((folder / "run.log").read_text())
    time, (clock, window, column, ramp, decision, sense) = read_wrdata(folder / "function.txt", vectors=6)
    results = cds_errors(time, clock, window, column, ramp, decision, codes, dvdd / 2)
    error, read = worst_error(results)
    droop, excursion = sense_hold(time, sense, window, CLOCK)
    time, (az, dcg, sense, drawn) = read_wrdata(folder / "ktc.txt", vectors=4)
    step, from_zero = sense_ktc_step(time, sense, az, dcg, dvdd / 2, KTC_SETTLE)
    return {"codes": codes, "results": results, "gain_ratio": gain_ratio(results),
            "gain_ratio_input": gain_ratio(results, "input"), "droop": droop, "excursion": excursion,
            "error": error, "worst_read": read, "ktc_step": step, "ktc_from_zero": from_zero,
            "ktc_drawn": float(drawn[0])}


if __name__ == "__main__":
    row = measure(Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_DVDD"]))
    for read, result in row["results"].items():
        print(f"{read}_cds_code = {result['code']}")
        print(f"{read}_cds_input_lsb = {result['input']:.3f}")
        print(f"{read}_step_mv = {result['step'] * 1e3:.4f}")
    print(f"gain_ratio = {row['gain_ratio']:.4f}")
    print(f"gain_ratio_input = {row['gain_ratio_input']:.4f}")
    print(f"sense_droop_mv = {row['droop'] * 1e3:.4f}")
    print(f"sense_excursion_mv = {row['excursion'] * 1e3:.4f}")
    print(f"sense_ktc_drawn_mv = {row['ktc_drawn'] * 1e3:.4f}")
    print(f"sense_ktc_step_mv = {row['ktc_step'] * 1e3:.4f}")
    print(f"sense_ktc_from_zero_mv = {row['ktc_from_zero'] * 1e3:.4f}")
    print(f"cds_error_lsb = {row['error']:.3f}")
