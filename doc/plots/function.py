"""Draws one pixel row from a function run folder (function.txt and run.log), as
`python3 doc/plots/function.py RUN_FOLDER OUT.png`. make function-plot draws doc/plots/function_tt.png
from the run that make function leaves."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from model.cds import windows  # noqa: E402
from model.linearity import read_wrdata  # noqa: E402

NAMES = ("low-gain reset", "low-gain signal", "high-gain reset", "high-gain signal")


def draw(folder, out, title):
    time, (clock, window, column, ramp, cmp, sense) = read_wrdata(Path(folder) / "function.txt", vectors=6)
    spans = windows(time, window)
    if len(spans) != 4:
        raise ValueError(f"the run has {len(spans)} conversion windows, not 4")
    micro = time * 1e6
    settled = time > spans[0][0] - 1e-6
    shift = np.median(column[settled]) - np.median(ramp[settled])

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(7.0, 4.4), sharex=True, gridspec_kw={"height_ratios": [3, 1]})
    upper.plot(micro, ramp, lw=0.8, label="ramp")
    upper.plot(micro, column - shift, lw=0.8, label=f"pixel column, shifted by {shift:+.3f} V")
    inside = np.zeros_like(time, dtype=bool)
    for (start, end), name in zip(spans, NAMES):
        upper.axvspan(start * 1e6, end * 1e6, color="0.9", zorder=0)
        upper.text((start + end) / 2 * 1e6, 1.0, name, transform=upper.get_xaxis_transform(), ha="center", va="bottom", fontsize=6)
        inside |= (time >= start) & (time <= end)
    low = min(ramp[inside].min(), (column - shift)[inside].min())
    high = max(ramp[inside].max(), (column - shift)[inside].max())
    upper.set_ylim(low - 0.05 * (high - low), high + 0.1 * (high - low))
    upper.set_ylabel("V")
    upper.legend(fontsize=7, loc="lower left")

    lower.step(micro, cmp > np.max(cmp) / 2, lw=0.7, where="post", label="cmp")
    lower.set_yticks([0, 1], ["low", "high"])
    lower.set_ylim(-0.3, 1.3)
    lower.set_ylabel("cmp")
    lower.set_xlabel("time (us)")
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    plt.close(figure)


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: function.py RUN_FOLDER OUT.png [TITLE]")
    draw(sys.argv[1], sys.argv[2], sys.argv[3] if len(sys.argv) == 4 else
         "whole circuit converting one exposure at both gains, tt (drawn blocks extracted)")
