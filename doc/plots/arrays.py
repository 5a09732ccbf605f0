"""Draws model_virtual_tt.png: the worst DNL and INL that the model bench predicts for many arrays
from the unit mismatch of its tt sample 1, with the linearity bench's eight tt samples on the
extracted array against it. Both come from the same sign-off run, whose spec folder is the argument
(default build/signoff/bramp/spec). make_plots.py calls it too."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from model.check import DNL_LIMIT, INL_LIMIT  # noqa: E402
from model.linearity import transfer_errors, worst  # noqa: E402


def transistor_samples(folders):
    """Worst DNL and INL of each linearity sample, from its levels file."""
    found = []
    for folder in folders:
        _, dnl, inl = transfer_errors(np.loadtxt(folder / "levels.txt")[:, 1])
        found.append((worst(dnl), worst(inl)))
    if len(found) < 2:
        raise SystemExit("fewer than two linearity samples to draw")
    return np.array(found)


def main(runs, output):
    predicted = np.loadtxt(runs / "model" / "tt_sample_1" / "virtual.txt")
    heading = (runs / "model" / "tt_sample_1" / "virtual.txt").read_text().splitlines()[0]
    sigma = 100 * float(heading.split()[3].rstrip(","))
    measured = transistor_samples(sorted((runs / "linearity").glob("tt_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1])))

    figure, axes = plt.subplots(1, 2, figsize=(6.4, 3.0))
    for column, (axis, name, limit) in enumerate(zip(axes, ("DNL", "INL"), (DNL_LIMIT, INL_LIMIT))):
        values = np.sort(predicted[:, column])
        axis.plot(values, (np.arange(values.size) + 0.5) / values.size, lw=0.9, label=f"model, {values.size} arrays")
        low, high = np.percentile(values, [5, 95])
        axis.axvspan(low, high, color="C0", alpha=0.12, label="5 to 95 %")
        points = np.sort(measured[:, column])
        axis.plot(points, (np.arange(points.size) + 0.5) / points.size, "o", ms=4, mfc="none", color="C1",
                  label=f"transistors, {points.size} samples")
        axis.set_xlim(0, max(values.max(), points.max()) * 1.1)
        axis.set_xlabel(f"worst |{name}| (LSB), limit {limit:g}")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("share of arrays at or below")
    axes[1].legend(fontsize=7, loc="lower right")
    figure.suptitle(f"arrays drawn with the unit sigma of tt sample 1 ({sigma:.3f} %), and the extracted array's samples, tt", fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    plt.close(figure)


if __name__ == "__main__":
    main(Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/bramp/spec"), Path(__file__).resolve().parent / "model_virtual_tt.png")
