import math
from pathlib import Path

import numpy as np

CODES = 1024


def read_wrdata(path, vectors=1):
    """Time and value columns of an ngspice wrdata file, which repeats the time before each vector."""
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
        if len(values) != 2 * vectors or not all(map(math.isfinite, values)):
            raise ValueError(f"{path}:{number} needs {vectors} finite time and value pairs")
        rows.append(values)
    if len(rows) < 2:
        raise ValueError(f"{path} holds no waveform")
    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) < 0):
        raise ValueError(f"{path}: time runs backwards")
    if vectors == 1:
        return table[:, 0], table[:, 1]
    return table[:, 0], [table[:, 2 * k + 1] for k in range(vectors)]


def sample_staircase(time, volts, codes=CODES, margin=0.03):
    """The value at the end of each code's slot; the run holds code k from k*T to (k+1)*T, so T is its length / codes."""
    period = time[-1] / codes
    if time[0] > 0 or period <= 0 or len(time) < codes:
        raise ValueError(f"a staircase of {codes} codes needs a run from 0 with at least {codes} points")
    instants = (np.arange(codes) + 1 - margin) * period
    return np.interp(instants, time, volts)


def transfer_errors(volts):
    """LSB, DNL and endpoint INL (both in LSB) of a transfer sampled at every code."""
    volts = np.asarray(volts, dtype=float)
    if volts.shape != (CODES,):
        raise ValueError(f"the sweep has {volts.size} codes, not {CODES}")
    if not np.all(np.isfinite(volts)):
        raise ValueError("the sweep holds a value that is not finite")
    lsb = (volts[-1] - volts[0]) / (CODES - 1)
    if lsb <= 0:
        raise ValueError("full scale is not positive")
    dnl = np.diff(volts) / lsb - 1
    inl = (volts - volts[0]) / lsb - np.arange(CODES)
    return lsb, dnl, inl


def rising_edges(time, volts, threshold):
    """Times at which a waveform rises through the threshold, interpolated."""
    above = volts > threshold
    starts = np.nonzero(~above[:-1] & above[1:])[0]
    share = (threshold - volts[starts]) / (volts[starts + 1] - volts[starts])
    return time[starts] + share * (time[starts + 1] - time[starts])


def clocked_samples(time, volts, clock, threshold):
    """The waveform at every rising clock edge."""
    edges = rising_edges(time, clock, threshold)
    if edges.size < 3:
        raise ValueError("the clock has fewer than three rising edges")
    return np.interp(edges, time, volts)


def fit_error(volts, lsb):
    """Distances of samples from their least-squares line, in LSB."""
    volts = np.asarray(volts, dtype=float)
    if volts.size < 3 or not np.all(np.isfinite(volts)) or not lsb > 0:
        raise ValueError("a line fit needs three finite samples and a positive lsb")
    steps = np.arange(volts.size)
    slope, offset = np.polyfit(steps, volts, 1)
    return (volts - (offset + slope * steps)) / lsb


def worst(values):
    """The largest magnitude."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("no finite values")
    return float(np.max(np.abs(values)))
