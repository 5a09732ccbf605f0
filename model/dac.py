import numpy as np

from model.linearity import CODES, selected

CELLS = 36


def cell_lines(volts, currents):
    """Each cell's current into out as i0 - g v, fitted by least squares over the swept output voltage.

    i0 holds the unit mismatch of every cell, and g its output conductance, which bows the transfer."""
    volts = np.asarray(volts, dtype=float)
    currents = np.atleast_2d(np.asarray(currents, dtype=float))
    if volts.ndim != 1 or volts.size < 3 or currents.shape[1] != volts.size:
        raise ValueError("a cell line needs three or more points, one current of each cell at every voltage")
    if not np.all(np.isfinite(currents)) or np.any(currents <= 0):
        raise ValueError("a cell gives no current into out")
    slopes, offsets = np.polyfit(volts, currents.T, 1)
    return offsets, -slopes


def load_curve(volts, currents, degree=3):
    """The load's current as a polynomial in its voltage, lowest power first."""
    volts = np.asarray(volts, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if volts.shape != currents.shape or volts.size <= degree or not np.all(np.isfinite(currents)):
        raise ValueError(f"a load curve of degree {degree} needs more than {degree} finite points")
    if np.any(np.diff(currents) <= 0):
        raise ValueError("the load's current does not rise with its voltage")
    return np.polynomial.polynomial.polyfit(volts, currents, degree)


def pattern_levels(patterns, i0, g, load, leak=(0.0, 0.0)):
    """Output voltage of each selection pattern (rows of 36 ones and zeros).

    The load takes what the selected cells give, and the cells that are off leak (leak0 - leak_g v)
    in proportion to their share of the 36:

        sum_k s_k (i0_k - g_k v) + (1 - n/36) (leak0 - leak_g v) = I_load(v)

    solved for v by Newton's method from the load's linear term."""
    patterns = np.atleast_2d(np.asarray(patterns, dtype=float))
    i0 = np.asarray(i0, dtype=float)
    g = np.asarray(g, dtype=float)
    if patterns.shape[1] != CELLS or i0.shape != (CELLS,) or g.shape != (CELLS,):
        raise ValueError(f"patterns, currents and conductances need {CELLS} cells")
    off = 1 - patterns.sum(axis=1) / CELLS
    source = patterns @ i0 + off * leak[0]
    conductance = patterns @ g + off * leak[1]
    load = np.polynomial.polynomial.Polynomial(load)
    slope = load.deriv()
    volts = source / (load.coef[1] + conductance)
    for _ in range(20):
        residual = source - conductance * volts - load(volts)
        volts = volts + residual / (conductance + slope(volts))
    if not np.all(np.isfinite(volts)) or np.max(np.abs(residual)) > 1e-12:
        raise ValueError("the output level does not settle")
    return volts


def code_levels(i0, g, load, leak=(0.0, 0.0)):
    """Output voltage at every code."""
    return pattern_levels([selected(code) for code in range(CODES)], i0, g, load, leak)


def ramp_samples(codes, i0, g, load, leak, tau, period, turn_on, turn_off, sample_after, glitches=None, capacitance=None):
    """Clocked samples of a ramp that steps through codes, one a clock.

    Each cell steers at its own delay after the clock edge that changes its select (turn_on and
    turn_off, seconds), so on a carry the cells that leave and the cells that join move at different
    times. Between those instants the output relaxes to the level of the pattern that stands,
    through the output pole tau. Every sample is taken sample_after the edge that changed the code.

    glitches maps "join" and "leave" to (times, charges): packets of charge that a carry puts on out
    after its clock edge when a unary cell joins or leaves. Each packet moves out by its charge over
    capacitance, the output node's, and then relaxes with the rest."""
    codes = [int(code) for code in codes]
    turn_on = np.asarray(turn_on, dtype=float)
    turn_off = np.asarray(turn_off, dtype=float)
    if len(codes) < 3 or turn_on.shape != (CELLS,) or turn_off.shape != (CELLS,):
        raise ValueError("a ramp needs three codes and a delay of each cell in each direction")
    if not 0 < sample_after < period or max(turn_on.max(), turn_off.max()) >= sample_after or tau <= 0:
        raise ValueError("every cell must steer after its clock edge and before the sample")
    packets = {}
    if glitches:
        if not capacitance or capacitance <= 0 or set(glitches) != {"join", "leave"}:
            raise ValueError("glitches need a positive output capacitance and packets for join and leave")
        for kind, (times, charges) in glitches.items():
            times = np.asarray(times, dtype=float)
            charges = np.asarray(charges, dtype=float)
            if times.shape != charges.shape or not np.all(np.isfinite(charges)) or np.any((times < 0) | (times >= period)):
                raise ValueError(f"the {kind} glitch needs a finite charge at each time inside one clock")
            packets[kind] = (times, charges / capacitance)

    pattern = selected(codes[0])
    level = pattern_levels(pattern, i0, g, load, leak)[0]
    volts = level
    samples = []
    for code in codes[1:]:
        target = selected(code)
        moving = np.nonzero(target != pattern)[0]
        events = [(turn_on[cell] if target[cell] > pattern[cell] else turn_off[cell], cell, 0.0) for cell in moving]
        for kind, sign in (("join", 1), ("leave", -1)):
            if kind in packets and np.any(sign * (target[:31] - pattern[:31]) > 0):
                events += [(time, None, jump) for time, jump in zip(*packets[kind])]
        events.append((sample_after, "sample", 0.0))
        events.append((period, None, 0.0))
        now = 0.0
        for time, cell, jump in sorted(events, key=lambda event: event[0]):
            volts = level + (volts - level) * np.exp(-(time - now) / tau)
            now = time
            if cell == "sample":
                samples.append(volts)
            elif cell is not None:
                pattern = pattern.copy()
                pattern[cell] = target[cell]
                level = pattern_levels(pattern, i0, g, load, leak)[0]
            volts += jump
    return np.array(samples)


def excess_charge(time, current, edge, steps, span, width, lead):
    """Charge into a held output in bins of width after a clock edge, beyond its current lead before
    the edge and the static steps of the cells that steer at it (pairs of delay and current).

    Returns the bins' middles after the edge and their charges."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.shape != current.shape or time.size < 3 or not np.all(np.isfinite(current)) or np.any(np.diff(time) <= 0):
        raise ValueError("the held output's current needs rising times and a finite value at each")
    if not 0 < width <= span or lead < 0 or edge - lead < time[0] or edge + span > time[-1]:
        raise ValueError("the clock edge, its lead and its span are not inside the waveform")
    count = int(round(span / width))
    grid = np.linspace(0.0, count * width, 20 * count + 1)
    before = np.interp(edge - lead, time, current)
    ideal = before + sum((step * (grid >= delay) for delay, step in steps), np.zeros_like(grid))
    excess = np.interp(edge + grid, time, current) - ideal
    charges = np.array([np.trapezoid(excess[20 * k:20 * k + 21], grid[20 * k:20 * k + 21]) for k in range(count)])
    return (np.arange(count) + 0.5) * width, charges


def band_noise(frequency, density, low, high):
    """rms of a noise density (per root hertz) integrated from low to high, trapezoidally on the
    power density."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise ValueError("a noise spectrum needs rising frequencies with a density at each")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise ValueError("a noise density is negative or not finite")
    if low < frequency[0] or high > frequency[-1] or not low < high:
        raise ValueError(f"the band {low:g} to {high:g} Hz is not inside the spectrum")
    inside = (frequency > low) & (frequency < high)
    points = np.concatenate([[low], frequency[inside], [high]])
    power = np.interp(points, frequency, density ** 2)
    return float(np.sqrt(np.trapezoid(power, points)))


def extreme_codes(inl, count, spacing, ends=(0, CODES - 1)):
    """The codes of the count highest and count lowest inl, each at least spacing codes from the
    ends and from one another, after the two ends themselves."""
    inl = np.asarray(inl, dtype=float)
    if inl.shape != (CODES,) or not np.all(np.isfinite(inl)):
        raise ValueError(f"inl needs {CODES} finite values")
    codes = list(ends)
    for ranked in (np.argsort(-inl, kind="stable"), np.argsort(inl, kind="stable")):
        chosen = []
        for code in ranked:
            if all(abs(int(code) - other) >= spacing for other in chosen + codes):
                chosen.append(int(code))
            if len(chosen) == count:
                break
        codes += chosen
    return codes


def endpoint_inl(levels):
    """inl in lsb at each code of a dict {code: output voltage} that holds both end codes."""
    if 0 not in levels or CODES - 1 not in levels:
        raise ValueError("both end codes are needed for an endpoint line")
    if not all(np.isfinite(value) for value in levels.values()):
        raise ValueError("an output level is not finite")
    step = (levels[CODES - 1] - levels[0]) / (CODES - 1)
    if step <= 0:
        raise ValueError("full scale is not positive")
    return {code: (level - levels[0]) / step - code for code, level in levels.items()}


def inl_agreement(model_inl, transistor_inl):
    """|worst |inl| of the model over every code - worst |inl| of the transistors over the codes they
    were run at|, and the largest difference at any one of those codes."""
    model_inl = np.asarray(model_inl, dtype=float)
    if model_inl.shape != (CODES,) or not transistor_inl:
        raise ValueError("the model needs every code and the transistors at least one")
    model_worst = float(np.max(np.abs(model_inl)))
    transistor_worst = max(abs(value) for value in transistor_inl.values())
    by_code = max(abs(value - model_inl[code]) for code, value in transistor_inl.items())
    return abs(model_worst - transistor_worst), by_code
