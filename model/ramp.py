import numpy as np

from model.linearity import fit_error, worst

# samples from 0.45 to 0.55 v lie in the middle of the 448 to 576 ramp, clear of both its ends
WINDOW = (0.45, 0.55)
LEAST_SAMPLES = 80
STEP_RANGE = (0.8e-3, 1.2e-3)


def split_directions(samples):
    """Clocked samples of a ramp that rises to its top and falls back, as (rising, falling)."""
    samples = np.asarray(samples, dtype=float)
    if samples.size < 3 or not np.all(np.isfinite(samples)):
        raise ValueError("the ramp has fewer than three finite clocked samples")
    top = int(np.argmax(samples))
    return samples[:top + 1], samples[top:]


def direction_error(samples, direction, window=WINDOW, least=LEAST_SAMPLES, step_range=STEP_RANGE):
    """Worst fit error in LSB, the step in volts and the sample count of one direction inside the window."""
    samples = np.asarray(samples, dtype=float)
    chosen = samples[(samples > window[0]) & (samples < window[1])]
    if chosen.size < least:
        raise ValueError(f"only {chosen.size} {direction} samples lie between {window[0]} and {window[1]} V")
    step = np.polyfit(np.arange(chosen.size), chosen, 1)[0]
    sign = 1 if direction == "rising" else -1
    if not step_range[0] < sign * step < step_range[1]:
        raise ValueError(f"the {direction} ramp moves {step * 1e3:.3f} mV a clock, not one lsb")
    return worst(fit_error(chosen, abs(step))), abs(step), chosen.size


def scaled(gain):
    """The window and step range of a ramp whose slope is 1/gain of the full-scale ramp's."""
    return {"window": (WINDOW[0] / gain, WINDOW[1] / gain), "step_range": (STEP_RANGE[0] / gain, STEP_RANGE[1] / gain)}


def ramp_errors(samples, window=WINDOW, step_range=STEP_RANGE):
    """Fit error, step and count for the rising and the falling ramp."""
    rising, falling = split_directions(samples)
    return {direction: direction_error(part, direction, window, LEAST_SAMPLES, step_range)
            for direction, part in (("rising", rising), ("falling", falling))}


def falling_errors(samples, gain):
    """Fit error, step and count of a ramp that only falls, after a start at its top code."""
    _, falling = split_directions(samples)
    return {"falling": direction_error(falling, "falling", **scaled(gain))}
