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


def read_sweeps(path, vectors):
    """The swept voltage and a row of values for each vector of an ngspice dc wrdata file."""
    sweep, values = read_wrdata(path, vectors=vectors)
    values = np.atleast_2d(np.array(values))
    if np.any(np.diff(sweep) <= 0):
        raise ValueError(f"{path}: the sweep does not rise")
    return sweep, values


def selected(code):
    """1 for each of the 31 thermometer and 5 binary cells that a code steers to out."""
    if not 0 <= code < CODES:
        raise ValueError(f"code {code} is out of range")
    return np.array([code >= 32 * (line + 1) for line in range(31)] + [(code >> bit) & 1 for bit in range(5)], dtype=float)


def split_total(channels, total):
    """Cell currents that add up to the measured total, shared in proportion to each cell's channel current."""
    channels = np.asarray(channels, dtype=float)
    total = np.asarray(total, dtype=float)
    if channels.ndim != 2 or total.shape != (channels.shape[1],):
        raise ValueError("the total needs one value for each point of the cells' sweep")
    summed = channels.sum(axis=0)
    if np.any(summed <= 0) or np.any(np.abs(total / summed - 1) > 1e-3):
        raise ValueError("the cells' channel currents and the total into out differ by more than 0.1 %")
    return channels * (total / summed)


def sweep_transfer(volts, cells, load, leak):
    """Output voltage at every code, from each cell's current into out, the load's current and the off-switch leakage.

    The cells share only the output node at dc, so at each code the output settles where the load
    takes the sum of the selected cells' currents and the leakage of the others."""
    volts = np.asarray(volts, dtype=float)
    cells = np.asarray(cells, dtype=float)
    load = np.asarray(load, dtype=float)
    leak = np.asarray(leak, dtype=float)
    if cells.shape != (36, volts.size) or load.shape != volts.shape or leak.shape != volts.shape:
        raise ValueError("every sweep needs 36 cells and a load and leakage on the same voltages")
    if not np.all(np.isfinite(cells)) or np.any(cells <= 0):
        raise ValueError("a cell gives no current into out")
    levels = np.empty(CODES)
    for code in range(CODES):
        chosen = selected(code)
        surplus = chosen @ cells + leak * (36 - chosen.sum()) / 36 - load
        below = np.nonzero(surplus <= 0)[0]
        if below.size == 0:
            raise ValueError(f"code {code} settles above the top of the sweep, {volts[-1]:.3f} V")
        index = below[0]
        if index == 0:
            levels[code] = volts[0]
            continue
        share = surplus[index - 1] / (surplus[index - 1] - surplus[index])
        levels[code] = volts[index - 1] + share * (volts[index] - volts[index - 1])
    return levels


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


def read_nested_sweeps(path, vectors, steps):
    """The inner swept voltage, and for each of the outer sweep's steps a row of values for each
    vector, from an ngspice dc wrdata file of a nested sweep."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError:
        raise ValueError(f"{path} is not numeric") from None
    if table.shape[1] != 2 * vectors or table.shape[0] < 2 * steps or table.shape[0] % steps or not np.all(np.isfinite(table)):
        raise ValueError(f"{path} does not hold {steps} sweeps of {vectors} finite vectors")
    count = table.shape[0] // steps
    sweeps = table[:, 0].reshape(steps, count)
    if np.any(np.diff(sweeps, axis=1) <= 0) or np.any(sweeps != sweeps[0]):
        raise ValueError(f"{path}: the inner sweeps do not rise alike")
    values = table[:, 1::2].T
    return sweeps[0], [values[:, step * count:(step + 1) * count] for step in range(steps)]
