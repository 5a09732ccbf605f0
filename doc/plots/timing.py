"""Generates timing_row.png, timing_row_gain.png and timing_trim.png in doc/plots from an Icarus run of
the whole-circuit benches' bench top (benches/sequencer.sv with rtl/bramp_ctrl.sv) inside
doc/plots/timing.sv, which stands a behavioural pixel, ramp and comparator in for the circuit:
python3 doc/plots/timing.py"""

import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
HERE = ROOT / "doc" / "plots"
BUILD = ROOT / "build" / "timing"
WINDOWS = ("low-gain reset", "low-gain signal", "high-gain reset", "high-gain signal")


def deck_arguments(deck):
    text = (ROOT / "benches" / deck).read_text()
    starts = re.search(r'"\+lg_start=(\d+)" "\+hg_start=(\d+)"', text)
    packet = re.search(r"^xpixel .* packet=(\d+)", text, re.M)
    if not starts or not packet:
        raise SystemExit(f"benches/{deck}: no window starts or packet")
    return [f"+lg_start={starts[1]}", f"+hg_start={starts[2]}", f"+packet={packet[1]}"]


def simulate(mode, arguments):
    BUILD.mkdir(parents=True, exist_ok=True)
    image = BUILD / f"{mode}.vvp"
    sources = [ROOT / "rtl" / "bramp_ctrl.sv", ROOT / "benches" / "sequencer.sv", HERE / "timing.sv"]
    subprocess.run(["iverilog", "-g2012", "-Wall", f"-DBENCH_{mode.upper()}", "-s", "timing_top", "-o", str(image),
                    *map(str, sources)], check=True)
    output = subprocess.run(["vvp", "-n", str(image), *arguments], check=True, capture_output=True, text=True).stdout
    (BUILD / f"{mode}.log").write_text(output)

    changes = []
    for line in output.splitlines():
        fields = line.split()
        if not fields or not re.fullmatch(r"[\d.]+", fields[0]):
            continue
        values = dict(field.split("=") for field in fields[1:])
        if "x" in values.values():
            continue
        changes.append((float(fields[0]), {name: int(value) for name, value in values.items()}))
    codes = re.search(r"^codes (.*)$", output, re.M)
    if not changes or not codes:
        raise SystemExit(f"{mode}: the run printed no changes or no codes")
    return changes, dict(field.split("=") for field in codes[1].split())


def trace(changes, name, start, end):
    times, values = [start], [changes[0][1][name]]
    for time, state in changes:
        if time > end:
            break
        if time <= start:
            values[0] = state[name]
        elif state[name] != values[-1]:
            times.append(time)
            values.append(state[name])
    times.append(end)
    values.append(values[-1])
    return times, values


def draw(changes, lanes, start, end, title, path, marks=()):
    figure, axis = plt.subplots(figsize=(9.0, 0.42 * sum(2 if lane == "code" else 1 for lane in lanes) + 1.0))
    level = 0.0
    ticks = []
    for lane in reversed(lanes):
        times, values = trace(changes, lane, start, end)
        times = [(time - start) / 1000 for time in times]
        if lane == "code":
            low, high = min(values), max(values)
            scale = 1.4 / max(high - low, 1)
            axis.step(times, [level + 0.2 + (value - low) * scale for value in values], where="post", lw=0.8,
                      color="tab:blue")
            for time, value, before in zip(times[1:], values[1:], values[:-1]):
                if abs(value - before) > 2:
                    axis.text(time, level + 1.75, str(value), fontsize=6, ha="left", va="bottom")
            ticks.append((level + 0.9, "code"))
            level += 2.2
        elif lane == "trim":
            for left, right, value in zip(times[:-1], times[1:], values[:-1]):
                if right > left:
                    axis.plot([left, right, right, left, left], [level + 0.1, level + 0.1, level + 0.8, level + 0.8,
                              level + 0.1], color="k", lw=0.6)
                    axis.text((left + right) / 2, level + 0.45, f"{value:05b} ({value})", fontsize=6, ha="center",
                              va="center")
            ticks.append((level + 0.45, "trim"))
            level += 1.1
        else:
            axis.step(times, [level + 0.1 + 0.7 * value for value in values], where="post", lw=0.8, color="k")
            if lane == "window_open":
                windows = trace(changes, "window", start, end)
                for left, right, value in zip(times[:-1], times[1:], values[:-1]):
                    if value:
                        index = windows[1][max(i for i, t in enumerate(windows[0]) if (t - start) / 1000 <= left)]
                        axis.text((left + right) / 2, level + 0.45, WINDOWS[index], fontsize=6, ha="center",
                                  va="center")
            ticks.append((level + 0.45, "clk, 20 MHz" if lane == "clk" else lane))
            level += 1.1
    for time, text in marks:
        axis.axvline((time - start) / 1000, color="0.5", lw=0.6, ls="--")
        axis.text((time - start) / 1000, level + 0.05, text, fontsize=6, ha="center", va="bottom")
    axis.set_yticks([tick for tick, _ in ticks], [name for _, name in ticks], fontsize=8)
    axis.set_xlim(0, (end - start) / 1000)
    axis.set_ylim(-0.1, level + 0.5)
    axis.set_xlabel("time (us)")
    for side in ("top", "right", "left"):
        axis.spines[side].set_visible(False)
    axis.tick_params(axis="y", length=0)
    axis.set_title(title, fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)
    print(f"wrote {path.relative_to(ROOT)}")


def first(changes, name, value, after=0.0):
    return next(time for time, state in changes if time >= after and state[name] == value)


ROW_LANES = ["clk", "az", "preset", "cal_sel", "cal_low", "gain", "code", "pix_sel", "pix_rst", "pix_tx", "pix_dcg",
             "window_open", "cmp", "busy"]


def row(mode, deck, name, title):
    changes, codes = simulate(mode, deck_arguments(deck) + ["+stop_ns=26000"])
    start = first(changes, "pix_sel", 1) - 100
    end = max(time for time, state in changes if state["window_open"]) + 300
    low = int(codes["lg_reset"]) - int(codes["lg_signal"])
    high = int(codes["hg_reset"]) - int(codes["hg_signal"])
    draw(changes, ROW_LANES, start, end, f"{title}; CDS codes {low} and {high}", HERE / name)


def trim():
    changes, codes = simulate("calibration", ["+vref_permille=-30", "+stop_ns=9000"])
    start = first(changes, "cal_sel", 1) - 150
    second = first(changes, "az", 1, first(changes, "cal_low", 1))
    end = second + 400
    decision = next(time for time, state in changes if time > start and state["cal_low"] == 0
                    and time > first(changes, "cal_low", 1))
    draw(changes, ["clk", "az", "cal_sel", "cal_low", "code", "trim", "cmp", "busy"], start, end,
         f"first trial of the trim search, vref 3 % low as in the calibration bench at tt; the search ends at "
         f"code {codes['trim']}", HERE / "timing_trim.png", marks=[(decision, "decision")])


if __name__ == "__main__":
    row("function", "function.sp", "timing_row.png",
        "one row in normal mode, as the function bench runs it (8000 e-)")
    row("gain", "function_gain.sp", "timing_row_gain.png",
        "one row in gain mode, as the gain-mode function bench runs it (3000 e-)")
    trim()
    sys.exit(0)
