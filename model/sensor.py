import math
from pathlib import Path

import numpy as np

from model import pixel
from model.linearity import CODES

AZ_CODE = 959
RESET_START, RESET_CODES = 1023, 128
SIGNAL_START, SIGNAL_CODES = 1023, 1024

# sqrt(kT/C) at the sense gate, on the joined 10.3 fF and on the 3.42 fF sense node alone
KTC = (0.63e-3, 1.1e-3)

# the knee sits at this share of the codes that a signal conversion can fall below the auto-zero code
KNEE_SHARE = 0.75

# the pixel saturates where the low-gain swing rises at less than this share of its small-signal gain
PIXEL_SLOPE_SHARE = 0.5

# High Dynamic Range Pinned Photodiode Pixel with Floating Gate Readout and Dual Gain, section III:
# a dynamic range of 47500
PAPER_DR_DB = 93.5

SWEEP = "sensor_sweep.txt"
COLUMNS = ("charge_e", "stitched_e", "error_pct", "low_code", "high_code")
FIGURES = ("lsb_v", "ramp_noise_v", "follower_gain", "gain_ratio", "column_gain_v", "knee_code", "knee_charge_e",
           "read_noise_e", "largest_charge_e", "dynamic_range_db", "transfer_error_pct", "transfer_error_charge_e",
           "knee_jump_pct")


def ramp(levels):
    """The ramp's DC levels by code, checked to hold 1024 finite values and a positive full scale. A ramp
    that falls at some code (a cell far off its weight) is still converted."""
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (CODES,) or not np.all(np.isfinite(levels)):
        raise ValueError(f"the ramp needs {CODES} finite levels")
    if not levels[-1] > levels[0]:
        raise ValueError("the ramp's full scale is not positive")
    return levels


def lsb(levels):
    """Mean step of the ramp, (V_1023 - V_0) / 1023."""
    return float((levels[-1] - levels[0]) / (CODES - 1))


def convert(levels, falls, start, count):
    """Codes latched by conversions that run the ramp down from start through count codes, for pixels that
    have fallen by falls volts from their auto-zero level, and whether each is saturated.

    A conversion latches the first code c at which V_959 - V_c >= fall. One that does not flip latches
    its last code and is flagged."""
    codes = start - np.arange(count)
    reached = np.maximum.accumulate(levels[AZ_CODE] - levels[codes])
    steps = np.searchsorted(reached, np.asarray(falls, dtype=float), side="left")
    saturated = steps == count
    return codes[np.minimum(steps, count - 1)], saturated


def transfer(run, charges):
    """The CDS swing of each read at the given charges, interpolated in the pixel run."""
    charges = np.asarray(charges, dtype=float)
    if charges.min() < run.charges[0] or charges.max() > run.charges[-1]:
        raise ValueError(f"charges from {charges.min():.0f} to {charges.max():.0f} e- leave the pixel run's "
                         f"{run.charges[0]:.0f} to {run.charges[-1]:.0f} e-")
    return {read: np.interp(charges, run.charges, swing) for read, swing in pixel.cds_swings(run).items()}


def conversions(levels, run, charges, ramp_noise_v, generator, ktc=KTC):
    """CDS codes of both reads of one row for each charge, and whether either conversion of a read saturated.

    The comparator is zeroed on the low-gain reset level, so that read's reset falls by nothing. The
    high-gain reset falls by the run's mean reset step d = V_lg,reset - V_hg,reset plus the difference of
    the row's kTC offsets, k_lg - k_hg, each drawn at the column as follower gain times sqrt(kT/C). A
    signal falls by its reset's fall plus the swing. Every conversion adds its own ramp noise."""
    charges = np.asarray(charges, dtype=float)
    rows = charges.size
    swings = transfer(run, charges)
    gain = pixel.follower_gain(run)
    offset_low = gain * ktc[0] * generator.standard_normal(rows)
    offset_high = gain * ktc[1] * generator.standard_normal(rows)
    high_reset = float(np.mean(run.lg_reset - run.hg_reset)) + offset_low - offset_high
    falls = {
        "lg": (np.zeros(rows), swings["lg"]),
        "hg": (high_reset, high_reset + swings["hg"]),
    }
    results = {}
    for read, (reset, signal) in falls.items():
        reset_code, reset_saturated = convert(levels, reset + ramp_noise_v * generator.standard_normal(rows),
                                              RESET_START, RESET_CODES)
        signal_code, signal_saturated = convert(levels, signal + ramp_noise_v * generator.standard_normal(rows),
                                                SIGNAL_START, SIGNAL_CODES)
        results[read] = reset_code - signal_code
        results[f"{read}_saturated"] = reset_saturated | signal_saturated
    return results


def crossing(charges, values, level):
    """The charge at which values first reach level, interpolated, or None if they never do."""
    above = np.nonzero(values >= level)[0]
    if above.size == 0:
        return None
    index = above[0]
    if index == 0:
        return float(charges[0])
    share = (level - values[index - 1]) / (values[index] - values[index - 1])
    return float(charges[index - 1] + share * (charges[index] - charges[index - 1]))


def knee_code():
    """The high-gain CDS code above which the low-gain read takes over, KNEE_SHARE x 959."""
    return KNEE_SHARE * AZ_CODE


def knee_charge(run, step):
    """The charge at which the high-gain swing reaches the knee code, s_hg(q) = knee x LSB."""
    charge = crossing(run.charges, pixel.cds_swings(run)["hg"], knee_code() * step)
    if charge is None:
        raise ValueError(f"the pixel run ends before the high-gain swing reaches the knee, "
                         f"{knee_code() * step:.3f} V")
    return charge


def stitch(low, high, high_saturated, ratio):
    """The high-gain code below the knee, and above it (or where the high-gain read saturated) the
    low-gain code times the gain ratio, in high-gain codes."""
    return np.where((high < knee_code()) & ~high_saturated, high, ratio * low)


def read_noise(step, ramp_noise_v, column_gain):
    """Dark read noise of the high-gain path in e- rms, sqrt(LSB^2 / 12 + 2 sigma_ramp^2) / g_hg, with g_hg the
    column volts per electron."""
    return math.sqrt(step ** 2 / 12 + 2 * ramp_noise_v ** 2) / column_gain


def read_saturation(run, levels):
    """The charge at which the low-gain swing reaches V_959 - V_0, the furthest a signal conversion can
    fall, or None beyond the run."""
    return crossing(run.charges, pixel.cds_swings(run)["lg"], levels[AZ_CODE] - levels[0])


def pixel_saturation(run):
    """The first charge from which the low-gain swing rises, up to the next charge of the run, at less than
    PIXEL_SLOPE_SHARE of its small-signal gain, or None if it never does."""
    slopes = np.diff(pixel.cds_swings(run)["lg"]) / np.diff(run.charges)
    flat = np.nonzero(slopes < PIXEL_SLOPE_SHARE * pixel.column_gains(run)["lg"])[0]
    return float(run.charges[flat[0]]) if flat.size else None


def largest_charge(read_limit, pixel_limit):
    """The smaller of the low-gain read's and the pixel's saturation charges, and which it is."""
    limits = {name: charge for name, charge in (("read", read_limit), ("pixel", pixel_limit)) if charge is not None}
    if not limits:
        raise ValueError("the pixel run ends before the low-gain read or the pixel saturates")
    name = min(limits, key=limits.get)
    return limits[name], name


def dynamic_range_db(largest, noise):
    """20 log10(largest charge / read noise)."""
    if not largest > 0 or not noise > 0:
        raise ValueError("the dynamic range needs a positive charge and noise")
    return 20 * math.log10(largest / noise)


def transfer_error(charges, error_pct, knee):
    """The relative error of largest magnitude between knee / 2 and 2 x knee, in %, and its charge."""
    charges = np.asarray(charges, dtype=float)
    error_pct = np.asarray(error_pct, dtype=float)
    inside = np.nonzero((charges >= knee / 2) & (charges <= 2 * knee))[0]
    if inside.size == 0:
        raise ValueError(f"no charge of the sweep lies between {knee / 2:.0f} and {2 * knee:.0f} e-")
    if not np.all(np.isfinite(error_pct[inside])):
        raise ValueError("the stitch error is not finite around the knee")
    worst = inside[np.argmax(np.abs(error_pct[inside]))]
    return float(abs(error_pct[worst])), float(charges[worst])


def knee_jump(run, knee):
    """The step of the stitched transfer at the knee, 100 (r s_lg(q) / s_hg(q) - 1) at q = knee, in %."""
    swings = transfer(run, [knee])
    return float(100 * (pixel.gain_ratio(run) * swings["lg"][0] / swings["hg"][0] - 1))


def charge_sweep(levels, run, ramp_noise_v, seed, charges=None):
    """One row for each charge through the pixel run and the ramp, stitched, with the sensor's figures.

    The stitched code becomes electrons through the high-gain column gain, q' = code x LSB / g_hg, and
    its error is 100 (q' / q - 1) against the line through the origin with the high-gain slope. Without
    charges, 241 are spaced evenly on a log scale from 100 e- to the run's largest."""
    levels = ramp(levels)
    step = lsb(levels)
    if charges is None:
        charges = np.geomspace(100, run.charges[-1], 241)
    charges = np.asarray(charges, dtype=float)
    if charges.ndim != 1 or np.any(charges <= 0):
        raise ValueError("the sweep needs charges above zero")

    codes = conversions(levels, run, charges, ramp_noise_v, np.random.default_rng(seed))
    ratio = pixel.gain_ratio(run)
    column_gain = pixel.column_gains(run)["hg"]
    knee = knee_charge(run, step)
    stitched = stitch(codes["lg"], codes["hg"], codes["hg_saturated"], ratio) * step / column_gain
    error_pct = 100 * (stitched / charges - 1)

    noise = read_noise(step, ramp_noise_v, column_gain)
    largest, limit = largest_charge(read_saturation(run, levels), pixel_saturation(run))
    worst, worst_charge = transfer_error(charges, error_pct, knee)
    return {
        "charge_e": charges,
        "stitched_e": stitched,
        "error_pct": error_pct,
        "low_code": codes["lg"],
        "high_code": codes["hg"],
        "low_saturated": codes["lg_saturated"],
        "high_saturated": codes["hg_saturated"],
        "lsb_v": step,
        "ramp_noise_v": ramp_noise_v,
        "follower_gain": pixel.follower_gain(run),
        "gain_ratio": ratio,
        "column_gain_v": column_gain,
        "knee_code": knee_code(),
        "knee_charge_e": knee,
        "read_noise_e": noise,
        "largest_charge_e": largest,
        "largest_limit": limit,
        "dynamic_range_db": dynamic_range_db(largest, noise),
        "transfer_error_pct": worst,
        "transfer_error_charge_e": worst_charge,
        "knee_jump_pct": knee_jump(run, knee),
    }


def write_sweep(path, result):
    """The figures as '# name = value' lines, then a header line and one row of COLUMNS for each charge."""
    lines = [f"# {name} = {result[name]:.9g}" for name in FIGURES]
    lines.append("# " + " ".join(COLUMNS))
    rows = np.column_stack([result[name] for name in COLUMNS])
    lines += [" ".join(f"{value:.9g}" for value in row) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def read_sweep(path):
    """The figures and columns that write_sweep wrote, as one dict."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    result, rows = {}, []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.lstrip("# ").split()
        if not words or line.strip() == "# " + " ".join(COLUMNS):
            continue
        try:
            if line.startswith("#"):
                if len(words) != 3 or words[1] != "=" or words[0] not in FIGURES:
                    raise ValueError
                result[words[0]] = float(words[2])
            else:
                if len(words) != len(COLUMNS):
                    raise ValueError
                rows.append([float(word) for word in words])
        except ValueError:
            raise ValueError(f"{path}:{number} is garbled: {line.strip()[:60]}") from None
    missing = [name for name in FIGURES if name not in result]
    if missing:
        raise ValueError(f"{path} lacks {', '.join(missing)}")
    table = np.array(rows)
    if len(rows) < 2 or not np.all(np.isfinite(table)) or not all(map(math.isfinite, result.values())):
        raise ValueError(f"{path} holds fewer than two rows or a value that is not finite")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise ValueError(f"{path}: the charges do not rise")
    result.update(zip(COLUMNS, table.T))
    return result
