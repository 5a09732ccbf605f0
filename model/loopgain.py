import math
from pathlib import Path

import numpy as np


def read_loop_gain(path):
    """Frequency and complex loop gain from an ngspice wrdata file of one complex ac vector."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise ValueError(f"{path}:{number} is not numeric: {line.strip()[:60]}") from None
        if len(values) != 3 or not all(map(math.isfinite, values)):
            raise ValueError(f"{path}:{number} needs a frequency and a finite real and imaginary part")
        rows.append(values)
    if len(rows) < 10:
        raise ValueError(f"{path} holds too few frequencies for a loop gain")
    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) <= 0):
        raise ValueError(f"{path}: the frequency does not rise")
    return table[:, 0], table[:, 1] + 1j * table[:, 2]


def unity_crossing(frequency, gain):
    """Frequency where |gain| first falls through 1, interpolated in log-log."""
    magnitude = np.abs(np.asarray(gain))
    if magnitude[0] <= 1:
        raise ValueError("the loop gain is not above unity at the lowest frequency")
    below = np.nonzero(magnitude <= 1)[0]
    if below.size == 0:
        raise ValueError("the loop gain never falls to unity")
    index = below[0]
    low, high = np.log10(magnitude[index - 1]), np.log10(magnitude[index])
    share = low / (low - high)
    return 10 ** (np.log10(frequency[index - 1]) + share * (np.log10(frequency[index]) - np.log10(frequency[index - 1])))


def phase_margin(frequency, gain):
    """180 degrees plus the phase of the loop gain at its unity crossing, phase taken from 0 at dc."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain)
    if abs(np.angle(gain[0], deg=True)) > 45:
        raise ValueError(f"the loop gain starts at {np.angle(gain[0], deg=True):.0f} degrees, so the loop is not negative feedback")
    unity = unity_crossing(frequency, gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    return float(180 + np.interp(np.log10(unity), np.log10(frequency), phase))
