import re

import numpy as np

from model.linearity import rising_edges

READS = ("lg", "hg")


def windows(time, level, threshold=0.5):
    """(start, end) of each interval in which a 0/1 level is high."""
    high = np.asarray(level) > threshold
    edges = np.diff(high.astype(int))
    starts = list(time[1:][edges == 1])
    ends = list(time[1:][edges == -1])
    if high[0]:
        starts.insert(0, time[0])
    if high[-1]:
        ends.append(time[-1])
    return list(zip(starts, ends))


def printed_codes(log_text):
    """The four latched codes that the deck prints, as {name: code}."""
    found = {}
    for read in READS:
        for half in ("reset", "signal"):
            name = f"{read}_{half}_code"
            match = re.search(rf"(?m)^{name}\s*=\s*(\S+)\s*$", log_text)
            if not match:
                raise ValueError(f"the log has no line {name} = N")
            value = float(match[1])
            if value != round(value) or not 0 <= value <= 1023:
                raise ValueError(f"{name} = {match[1]} is not a 10-bit code")
            found[name] = int(value)
    return found


def ramp_step(time, ramp, clock, start, end, threshold, skip=8):
    """Volts a clock by which the ramp falls inside one window, from a line through its clocked samples."""
    edges = rising_edges(time, clock, threshold)
    edges = edges[(edges > start) & (edges < end)][skip:-2]
    if edges.size < 16:
        raise ValueError("a conversion window holds too few clocks to measure the ramp step")
    slope = np.polyfit(np.arange(edges.size), np.interp(edges, time, ramp), 1)[0]
    if slope >= 0:
        raise ValueError("the ramp does not fall inside a conversion window")
    return -slope


def decision_level(time, column, decision, start, end, threshold):
    """The column voltage at the decision's first fall inside a window, after it has been high there."""
    inside = (time > start) & (time < end)
    high = decision[inside] > threshold
    if not high.any():
        raise ValueError("the comparator is never high inside a conversion window")
    first_high = np.argmax(high)
    falls = np.nonzero(high[first_high:-1] & ~high[first_high + 1:])[0]
    if falls.size == 0:
        raise ValueError("the comparator never falls inside a conversion window")
    return float(np.interp(time[inside][first_high + falls[0] + 1], time, column))


def cds_errors(time, clock, window, column, ramp, decision, codes, threshold):
    """For each read, the CDS code (reset less signal), its input in ramp steps, and their difference.

    The input is the column voltage where the comparator decided, so that a pixel that is still moving
    is converted at the level it had then.
    """
    spans = windows(time, window)
    if len(spans) != 4:
        raise ValueError(f"the row has {len(spans)} conversion windows, not 4")
    levels = [decision_level(time, column, decision, start, end, threshold) for start, end in spans]
    results = {}
    for index, read in enumerate(READS):
        reset, signal = levels[2 * index], levels[2 * index + 1]
        step = ramp_step(time, ramp, clock, *spans[2 * index + 1], threshold)
        code = codes[f"{read}_reset_code"] - codes[f"{read}_signal_code"]
        wanted = (reset - signal) / step
        results[read] = {"code": code, "input": wanted, "error": code - wanted, "step": step}
    return results


def worst_error(results):
    """The CDS error of largest magnitude over the reads, with its read."""
    missing = [read for read in READS if read not in results]
    if missing:
        raise ValueError(f"no CDS result for {', '.join(missing)}")
    for read in READS:
        if not np.isfinite(results[read]["error"]):
            raise ValueError(f"the {read} CDS error is not finite")
    read = max(READS, key=lambda name: abs(results[name]["error"]))
    return abs(results[read]["error"]), read


def gain_ratio(results, key="code"):
    """High-gain over low-gain CDS result of one exposure: the codes, or with key="input" the column
    steps in LSB, which carry no quantisation."""
    low, high = results["lg"][key], results["hg"][key]
    if not (np.isfinite(low) and np.isfinite(high)) or low <= 0 or high <= 0:
        raise ValueError(f"a CDS {key} is not positive (lg {low}, hg {high})")
    return high / low


def sense_hold(time, sense, window, guard):
    """Worst net change of the sense node across a conversion window, and its worst excursion there, in volts.

    No charge moves during a window, so a net change is charge lost or gained, while an excursion that
    comes back is coupling from the column. A window opens a clock before bramp_ctrl raises preset and moves
    the code, and the ramp jumps half a clock after that, so the hold starts half a guard after the opening.
    The pixel's next step starts on the clock that closes a window, so a guard before the close is left out.
    """
    spans = windows(time, window)
    if len(spans) != 4:
        raise ValueError(f"the row has {len(spans)} conversion windows, not 4")
    sense = np.asarray(sense, dtype=float)
    if not np.all(np.isfinite(sense)):
        raise ValueError("the sense node holds a value that is not finite")
    droop = excursion = 0.0
    for start, end in spans:
        if end - start < 4 * guard:
            raise ValueError("a conversion window is too short for its guards")
        first = np.interp(start + guard / 2, time, sense)
        inside = (time >= start + guard / 2) & (time <= end - guard)
        droop = max(droop, abs(float(np.interp(end - guard, time, sense) - first)))
        excursion = max(excursion, float(np.max(np.abs(sense[inside] - first))))
    return droop, excursion


def falls(time, level, threshold):
    """Times at which a waveform falls through the threshold, interpolated."""
    level = np.asarray(level, dtype=float)
    above = level > threshold
    starts = np.nonzero(above[:-1] & ~above[1:])[0]
    share = (level[starts] - threshold) / (level[starts] - level[starts + 1])
    return time[starts] + share * (time[starts + 1] - time[starts])


def sense_ktc_step(time, sense, az, dcg, threshold, settle):
    """The sense node's step as dcg opens for the high-gain read, and its distance then from the level that the
    last auto-zero saw, in volts.

    The step is taken from just before the last fall of dcg to settle seconds after it, and the auto-zero's level
    at the last fall of az, which must come before dcg opens.
    """
    sense = np.asarray(sense, dtype=float)
    if not np.all(np.isfinite(sense)):
        raise ValueError("the sense node holds a value that is not finite")
    opened, zeroed = falls(time, dcg, threshold), falls(time, az, threshold)
    if opened.size == 0 or zeroed.size == 0:
        raise ValueError("dcg never opens or az never falls in the row")
    opened, zeroed = opened[-1], zeroed[zeroed < opened[-1]]
    if zeroed.size == 0:
        raise ValueError("no auto-zero ends before dcg opens")
    if opened + settle > time[-1]:
        raise ValueError("the run ends before the sense node has settled after dcg opens")
    before = np.interp(opened - 1e-9, time, sense)
    after = np.interp(opened + settle, time, sense)
    return float(after - before), float(after - np.interp(zeroed[-1], time, sense))
