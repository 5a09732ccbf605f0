import numpy as np

from model.linearity import CODES

WEIGHTS = np.array([32.0] * 31 + [1.0, 2.0, 4.0, 8.0, 16.0])
BITS = np.array([[(low >> bit) & 1 for low in range(32)] for bit in range(5)], dtype=float)


def unit_sigma(currents):
    """Relative standard deviation of the 31 unary cells of one array."""
    unary = np.asarray(currents, dtype=float)[:31]
    if unary.shape != (31,) or not np.all(np.isfinite(unary)) or np.any(unary <= 0):
        raise ValueError("the unit mismatch needs 31 positive unary currents")
    return float(np.std(unary, ddof=1) / np.mean(unary))


def worst_errors(currents, shape=None):
    """Worst |DNL| and worst |endpoint INL| in LSB of each array, from rows of 36 cell currents.

    The output is taken as the sum of the selected cells, plus shape (INL in LSB at every code)
    for the bow that the load and the output conductance add alike to every array."""
    currents = np.atleast_2d(np.asarray(currents, dtype=float))
    if currents.shape[1] != WEIGHTS.size or not np.all(np.isfinite(currents)):
        raise ValueError(f"every array needs {WEIGHTS.size} finite cell currents")

    # the upper five bits count unary lines, the lower five select binary cells
    unary = np.concatenate([np.zeros((len(currents), 1)), np.cumsum(currents[:, :31], axis=1)], axis=1)
    codes = np.arange(CODES)
    levels = unary[:, codes >> 5] + (currents[:, 31:] @ BITS)[:, codes & 31]
    lsb = (levels[:, -1] - levels[:, 0]) / (CODES - 1)
    if np.any(lsb <= 0):
        raise ValueError("an array's full scale is not positive")
    levels = (levels - levels[:, :1]) / lsb[:, None]
    if shape is not None:
        shape = np.asarray(shape, dtype=float)
        if shape.shape != (CODES,) or not np.all(np.isfinite(shape)):
            raise ValueError(f"the common bow needs {CODES} finite values")
        levels = levels + shape - shape[0] - (shape[-1] - shape[0]) * np.arange(CODES) / (CODES - 1)
    dnl = np.diff(levels, axis=1) - 1
    inl = levels - np.arange(CODES)
    return np.max(np.abs(dnl), axis=1), np.max(np.abs(inl), axis=1)


def draw_currents(sigma, count, generator):
    """count rows of 36 cell currents in LSB, each cell off its weight by a normal draw.

    A binary cell is built from 1/32 of the unary cell's fingers for each LSB of its weight, so its
    relative sigma is sigma times sqrt(32 / weight)."""
    if not np.isfinite(sigma) or sigma < 0 or count < 1:
        raise ValueError("the arrays need a finite sigma of zero or more and a count of one or more")
    return WEIGHTS * (1 + sigma * np.sqrt(32 / WEIGHTS) * generator.standard_normal((count, WEIGHTS.size)))


def virtual_arrays(sigma, count, seed, shape=None, chunk=2000):
    """Worst |DNL| and |INL| of count arrays drawn with a unary cell's relative sigma."""
    generator = np.random.default_rng(seed)
    dnl, inl = [], []
    for done in range(0, count, chunk):
        worst = worst_errors(draw_currents(sigma, min(chunk, count - done), generator), shape)
        dnl.append(worst[0])
        inl.append(worst[1])
    if not dnl:
        raise ValueError("no arrays were drawn")
    return np.concatenate(dnl), np.concatenate(inl)


def band(values):
    """Median and the 5 and 95 % points."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("no finite values")
    low, median, high = np.percentile(values, [5, 50, 95])
    return float(median), float(low), float(high)


def yield_pct(dnl, inl, dnl_limit, inl_limit):
    """Share of the arrays within both limits, in percent."""
    dnl = np.asarray(dnl, dtype=float)
    inl = np.asarray(inl, dtype=float)
    if dnl.shape != inl.shape or dnl.size == 0 or not (np.all(np.isfinite(dnl)) and np.all(np.isfinite(inl))):
        raise ValueError("the yield needs a finite worst dnl and inl for every array")
    return float(100 * np.mean((dnl <= dnl_limit) & (inl <= inl_limit)))
