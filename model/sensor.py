import math
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from model import pixel
from model.linearity import CODES

AZ_CODE = 959

# each read's reset window, start code and length, at gain 1 and in gain mode's gain-4 read. The signal
# conversion runs from the same start code to code 0.
GAIN_1_WINDOW = (975, 64)
GAIN_4_WINDOW = (1023, 128)

# in normal mode the high-gain reset carries the sense node's own kTC offset about the low-gain auto-zero
# level, so its window starts 8 codes higher
NORMAL_HIGH_RESET_START = 983

# a window must start at least this far above its crossing, at gain 1 and at gain 4, for the comparator
# to leave its clamp along the path of a full ramp: the largest lead over the three corners at which the
# comparator delay bench still found the delay more than half a code from that of steady tracking
# (10.6 mV and 7.5 mV at ff_hot), rounded up
ARMING_LEAD = (11e-3, 8e-3)

# the column counter reads cmp through two flip-flops, so a code is latched two clocks after cmp falls
SYNC_CLOCKS = 2

# sqrt(kT/C) at 300 K on the joined 10.3 fF and on the 3.42 fF sense node alone
KTC = (0.63e-3, 1.1e-3)

# the knee sits at this share of the codes that a signal conversion can fall below the auto-zero code
KNEE_SHARE = 0.75

# the gain ratio is fitted on rows whose high-gain swing lies between these shares of the same codes
OVERLAP = (0.5, 0.95)

# the pixel saturates where the low-gain swing rises at less than this share of its small-signal gain
PIXEL_SLOPE_SHARE = 0.5

# rows of the Monte Carlo figures: the ratio fit, the step at the knee, and each dark charge
FIT_ROWS = 4000
KNEE_ROWS = 4000
DARK_ROWS = 20000
DARK_POSITIONS = 8

# the rows at the knee spread over this many low-gain codes either side of it, as neighbouring pixels
# in a smooth gradient would
KNEE_BAND_CODES = 2

# how the comparator is zeroed for the high-gain read: once on the low-gain reset (normal mode), or on
# its own ramp while the sense gate is held in reset before dcg opens, or after dcg has opened
ZEROS = ("low_reset", "held_reset", "open_reset")

# High Dynamic Range Pinned Photodiode Pixel with Floating Gate Readout and Dual Gain, section IV:
# 93.5 dB, from 114 ke- over 2.4 e-
PAPER_DR_DB = 93.5
PAPER_FULL_WELL_E = 114e3
PAPER_READ_NOISE_E = 2.4

SWEEP = "sensor_sweep.txt"
COLUMNS = ("charge_e", "stitched_e", "error_pct", "low_code", "high_code")
FIGURES = ("low_lsb_v", "high_lsb_v", "low_cds_noise_v", "high_cds_noise_v", "chain_gain", "dark_gain_v",
           "small_signal_ratio", "gain_ratio", "overlap_low_e", "overlap_high_e", "column_gain_v", "knee_code",
           "knee_charge_e", "read_noise_e", "read_noise_formula_e", "quantisation_noise_e", "analog_read_noise_e",
           "dark_spread_min_lsb", "dark_spread_max_lsb", "dark_rows", "lost_crossings", "lost_codes", "largest_charge_e",
           "dynamic_range_db", "transfer_error_pct", "transfer_error_charge_e", "stitch_step_e",
           "stitch_step_sigma", "stitch_step_pct", "stitch_step_spread_e")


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


@dataclass(frozen=True)
class Ramp:
    """The DC levels of the ramp that one read converts on, with that read's noise, windows and comparator.

    noise_v is the rms noise of one conversion and cds_noise_v that of the difference of the read's two
    conversions, both at the column (sqrt(2) noise_v, two independent conversions, if not given). The reset
    window starts at code reset_start and runs reset_codes codes, and the comparator latches delay_codes
    codes after its crossing once it has started at least arming_v above it."""

    levels: np.ndarray
    noise_v: float = 0.0
    cds_noise_v: float = None
    reset_start: int = GAIN_1_WINDOW[0]
    reset_codes: int = GAIN_1_WINDOW[1]
    delay_codes: int = 0
    arming_v: float = 0.0

    def __post_init__(self):
        object.__setattr__(self, "levels", ramp(self.levels))
        if not (math.isfinite(self.noise_v) and self.noise_v >= 0):
            raise ValueError(f"the ramp noise {self.noise_v} V is not a finite level of zero or more")
        if self.cds_noise_v is None:
            object.__setattr__(self, "cds_noise_v", math.sqrt(2) * self.noise_v)
        if not (math.isfinite(self.cds_noise_v) and 0 <= self.cds_noise_v <= 2 * self.noise_v):
            raise ValueError(f"a CDS noise of {self.cds_noise_v} V needs a conversion noise of at least half of it")
        if not (AZ_CODE < self.reset_start < CODES and 0 < self.reset_codes <= self.reset_start + 1):
            raise ValueError(f"a reset window from {self.reset_start} over {self.reset_codes} codes does not start "
                             f"above the auto-zero code inside the ramp")
        if not (self.delay_codes >= 0 and math.isfinite(self.arming_v) and self.arming_v >= 0):
            raise ValueError("the comparator's delay and arming lead must be zero or more")

    @property
    def lsb(self):
        return lsb(self.levels)

    def noise_pairs(self, generator, rows):
        """Noise of each row's reset and signal conversions, drawn as one correlated pair, so that their
        difference has the CDS variance."""
        first = self.noise_v * generator.standard_normal(rows)
        if self.noise_v == 0:
            return first, first.copy()
        correlation = 1 - self.cds_noise_v ** 2 / (2 * self.noise_v ** 2)
        second = correlation * first + self.noise_v * math.sqrt(1 - correlation ** 2) * generator.standard_normal(rows)
        return first, second


def convert(levels, falls, start, count, delay=0, arming=0.0):
    """Codes latched by conversions that run the ramp down from start through count codes, for pixels that
    have fallen by falls volts from their auto-zero level, whether each latched its window's last code
    (saturated), and whether that was because its crossing was lost.

    The comparator crosses at the first code c at which V_959 - V_c >= fall and latches delay codes later.
    A conversion whose window starts less than arming above its crossing, V_start - V_959 + fall < arming,
    never sees the comparator above its crossing and latches its last code, as does one that does not
    latch within the window."""
    falls = np.asarray(falls, dtype=float)
    codes = start - np.arange(count)
    reached = np.maximum.accumulate(levels[AZ_CODE] - levels[codes])
    steps = np.searchsorted(reached, falls, side="left") + delay
    lost = levels[start] - levels[AZ_CODE] + falls < arming
    saturated = (steps >= count) | lost
    return np.where(saturated, codes[-1], codes[np.minimum(steps, count - 1)]), saturated, lost


def transfer(run, charges):
    """The CDS swing of each read at the given charges, interpolated in the pixel run."""
    charges = np.asarray(charges, dtype=float)
    if charges.min() < run.charges[0] or charges.max() > run.charges[-1]:
        raise ValueError(f"charges from {charges.min():.0f} to {charges.max():.0f} e- leave the pixel run's "
                         f"{run.charges[0]:.0f} to {run.charges[-1]:.0f} e-")
    return {read: np.interp(charges, run.charges, swing) for read, swing in pixel.cds_swings(run).items()}


def conversions(run, low, high, charges, generator, zero="low_reset", ktc=KTC):
    """CDS codes of both reads of one row for each charge, each read on its own ramp, with the reset codes
    and whether either conversion of a read saturated.

    The comparator is zeroed on the low-gain reset level, so that read's reset falls by nothing. The row's
    kTC offsets k_lg and k_hg are drawn at the column as the chain's gain at dark times sqrt(kT/C). With
    zero="low_reset" the high-gain reset falls by the run's mean reset step d = V_lg,reset - V_hg,reset
    plus k_lg - k_hg. With "held_reset" the high-gain read is zeroed again while the sense gate is held
    at its reset level, so it falls by d - k_hg, and with "open_reset" it is zeroed after dcg has opened
    and falls by nothing. A signal falls by its reset's fall plus the swing. Each read draws its two
    conversions' noise as one correlated pair (see Ramp.noise_pairs), and converts in its own windows."""
    if zero not in ZEROS:
        raise ValueError(f"the high-gain read is zeroed on one of {', '.join(ZEROS)}, not {zero}")
    charges = np.asarray(charges, dtype=float)
    rows = charges.size
    swings = transfer(run, charges)
    gain = pixel.dark_gains(run)["hg"] / pixel.HIGH_GAIN
    offset_low = gain * ktc[0] * generator.standard_normal(rows)
    offset_high = gain * ktc[1] * generator.standard_normal(rows)
    step = float(np.mean(run.lg_reset - run.hg_reset))
    high_reset = {
        "low_reset": step + offset_low - offset_high,
        "held_reset": step - offset_high,
        "open_reset": np.zeros(rows),
    }[zero]
    falls = {
        "lg": (low, np.zeros(rows), swings["lg"]),
        "hg": (high, high_reset, high_reset + swings["hg"]),
    }
    results = {}
    for read, (source, reset, signal) in falls.items():
        first, second = source.noise_pairs(generator, rows)
        timing = (source.delay_codes, source.arming_v)
        reset_code, reset_saturated, reset_lost = convert(source.levels, reset + first, source.reset_start,
                                                          source.reset_codes, *timing)
        signal_code, signal_saturated, signal_lost = convert(source.levels, signal + second, source.reset_start,
                                                             source.reset_start + 1, *timing)
        results[read] = reset_code - signal_code
        results[f"{read}_reset"] = reset_code
        results[f"{read}_saturated"] = reset_saturated | signal_saturated
        results[f"{read}_lost"] = reset_lost | signal_lost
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


def read_saturation(run, low):
    """The charge at which the low-gain swing reaches V_959 - V_d, the furthest a signal conversion can fall
    and still latch before the ramp ends d codes later (d the comparator's delay), or None beyond the run."""
    return crossing(run.charges, pixel.cds_swings(run)["lg"], low.levels[AZ_CODE] - low.levels[low.delay_codes])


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


def window(run, step, shares):
    """The charges at which the high-gain swing reaches the given shares of the codes below the auto-zero
    code, on a ramp of the given step."""
    swings = pixel.cds_swings(run)["hg"]
    edges = [crossing(run.charges, swings, share * AZ_CODE * step) for share in shares]
    if None in edges:
        raise ValueError(f"the pixel run ends before the high-gain swing reaches {max(shares) * AZ_CODE * step:.3f} V")
    return edges


def overlap_ratio(run, low, high, generator, zero, rows=FIT_ROWS):
    """The gain ratio in codes, the least-squares r of c_hg = r c_lg over rows spread evenly across the
    overlap window (see OVERLAP), where both reads convert, with the window's charges."""
    lower, upper = window(run, high.lsb, OVERLAP)
    codes = conversions(run, low, high, np.linspace(lower, upper, rows), generator, zero)
    kept = ~(codes["lg_saturated"] | codes["hg_saturated"])
    if np.count_nonzero(kept) < rows // 2:
        raise ValueError("most rows of the overlap window saturate a read")
    lows, highs = codes["lg"][kept].astype(float), codes["hg"][kept].astype(float)
    if not lows @ lows > 0:
        raise ValueError("the low-gain codes of the overlap window are all zero")
    return float(highs @ lows / (lows @ lows)), (lower, upper)


def dithered_noise(step, cds_noise_v):
    """Closed form of the dark CDS noise in volts, sqrt(LSB^2 / 6 + sigma_cds^2): two conversions quantised
    with an offset that dithers them by well over a code, and the noise of their difference, averaged over
    the charge's position within a code."""
    return math.sqrt(step ** 2 / 6 + cds_noise_v ** 2)


def dark_noise(run, low, high, generator, zero, rows=DARK_ROWS, positions=DARK_POSITIONS):
    """Read noise in e- at the high-gain gain at dark: the standard deviation of the high-gain CDS output less
    the charge, over rows at zero and at evenly spaced charges within one high-gain code. Also the standard
    deviation of the output at each of those charges, in codes, and how many rows lost a crossing of the
    high-gain read. A lost row keeps the code that the column would hand out."""
    gain = pixel.dark_gains(run)["hg"]
    charges = np.repeat(np.arange(positions) / positions * high.lsb / gain, rows)
    codes = conversions(run, low, high, charges, generator, zero)
    if np.any(codes["hg_saturated"] & ~codes["hg_lost"]) or np.any((codes["hg"] >= knee_code()) & ~codes["hg_lost"]):
        raise ValueError("a dark row saturated or passed the knee")
    errors = codes["hg"] * high.lsb / gain - charges
    spreads = np.std(codes["hg"].reshape(positions, rows), axis=1)
    return float(np.std(errors)), spreads, int(np.count_nonzero(codes["hg_lost"]))


def knee_step(run, low, high, generator, zero, ratio, knee, rows=KNEE_ROWS):
    """The step of the stitched transfer at the knee over many pixels: the mean and spread of r c_lg - c_hg,
    in e- at the high-gain read's incremental gain there, on rows spread over KNEE_BAND_CODES low-gain codes
    either side of the knee, and the mean step in % of the high-gain code."""
    band = KNEE_BAND_CODES * low.lsb / pixel.slope(run, "lg", knee)
    codes = conversions(run, low, high, np.linspace(knee - band, knee + band, rows), generator, zero)
    if np.any(codes["lg_saturated"] | codes["hg_saturated"]):
        raise ValueError("a row at the knee saturated a read")
    steps = ratio * codes["lg"] - codes["hg"]
    volts = high.lsb / pixel.slope(run, "hg", knee)
    return float(np.mean(steps) * volts), float(np.std(steps) * volts), float(100 * np.mean(steps) / np.mean(codes["hg"]))


def charge_sweep(run, low, high, seed, zero, charges=None):
    """One row for each charge through the pixel run and the ramps of the two reads, stitched, with the
    sensor's figures from the model's own conversions.

    The stitched code becomes electrons through the high-gain column gain over the linear charges,
    q' = code x LSB / g_hg, and its error is 100 (q' / q - 1). Read noise is referred at the gain at dark.
    Without charges, 241 are spaced evenly on a log scale from 100 e- to the run's largest."""
    if charges is None:
        charges = np.geomspace(100, run.charges[-1], 241)
    charges = np.asarray(charges, dtype=float)
    if charges.ndim != 1 or np.any(charges <= 0):
        raise ValueError("the sweep needs charges above zero")
    generator = np.random.default_rng(seed)

    ratio, (lower, upper) = overlap_ratio(run, low, high, generator, zero)
    knee = knee_charge(run, high.lsb)
    codes = conversions(run, low, high, charges, generator, zero)
    column_gain = pixel.column_gains(run)["hg"]
    stitched = stitch(codes["lg"], codes["hg"], codes["hg_saturated"], ratio) * high.lsb / column_gain
    error_pct = 100 * (stitched / charges - 1)
    worst, worst_charge = transfer_error(charges, error_pct, knee)
    step_e, spread_e, step_pct = knee_step(run, low, high, generator, zero, ratio, knee)

    dark_gain = pixel.dark_gains(run)["hg"]
    noise, spreads, lost = dark_noise(run, low, high, generator, zero)
    quiet = [replace(source, noise_v=0.0, cds_noise_v=0.0) for source in (low, high)]
    quantisation, _, _ = dark_noise(run, *quiet, generator, zero)
    read_limit = read_saturation(run, low)
    largest, limit = largest_charge(read_limit, pixel_saturation(run))
    return {
        "charge_e": charges,
        "stitched_e": stitched,
        "error_pct": error_pct,
        "low_code": codes["lg"],
        "high_code": codes["hg"],
        "low_saturated": codes["lg_saturated"],
        "high_saturated": codes["hg_saturated"],
        "low_lsb_v": low.lsb,
        "high_lsb_v": high.lsb,
        "low_cds_noise_v": low.cds_noise_v,
        "high_cds_noise_v": high.cds_noise_v,
        "chain_gain": pixel.chain_gain(run),
        "dark_gain_v": dark_gain,
        "small_signal_ratio": pixel.gain_ratio(run),
        "gain_ratio": ratio,
        "overlap_low_e": lower,
        "overlap_high_e": upper,
        "column_gain_v": column_gain,
        "knee_code": knee_code(),
        "knee_charge_e": knee,
        "read_noise_e": noise,
        "read_noise_formula_e": dithered_noise(high.lsb, high.cds_noise_v) / dark_gain,
        "quantisation_noise_e": quantisation,
        "analog_read_noise_e": high.cds_noise_v / dark_gain,
        "dark_spread_min_lsb": float(spreads.min()),
        "dark_spread_max_lsb": float(spreads.max()),
        "dark_rows": DARK_ROWS * DARK_POSITIONS,
        "lost_crossings": lost,
        "lost_codes": low.delay_codes,
        "largest_charge_e": largest,
        "largest_limit": limit,
        "read_saturation_e": read_limit if read_limit is not None else math.nan,
        "dynamic_range_db": dynamic_range_db(largest, noise),
        "transfer_error_pct": worst,
        "transfer_error_charge_e": worst_charge,
        "stitch_step_e": step_e,
        "stitch_step_sigma": step_e / math.sqrt(knee),
        "stitch_step_pct": step_pct,
        "stitch_step_spread_e": spread_e,
    }


def normal_mode(run, ramp_levels, seed, charges=None):
    """Both reads on one ramp, zeroed once on the low-gain reset, the high-gain reset window from
    NORMAL_HIGH_RESET_START."""
    high = replace(ramp_levels, reset_start=max(ramp_levels.reset_start, NORMAL_HIGH_RESET_START))
    return charge_sweep(run, ramp_levels, high, seed, "low_reset", charges)


def gain_mode(run, low, fine, seed, zero, charges=None):
    """The low-gain read on the normal ramp, the high-gain read on the fine ramp, each zeroed on its own
    ramp, the high-gain read with the pixel held in reset ("held_reset") or after dcg opens ("open_reset")."""
    if zero == "low_reset":
        raise ValueError("in gain mode the high-gain read is zeroed on its own ramp")
    return charge_sweep(run, low, fine, seed, zero, charges)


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
