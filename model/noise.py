import math
import re
from pathlib import Path

import numpy as np

from model import pixel

PERIOD = 50e-9

# the tx pulse and its settling between a read's reset window and its signal window
GAP_CLOCKS = 6

# .noise and .ac sweep of the comparator runs
SWEEP = (20, 100.0, 1e9)

# each source's CDS noise is split at this frequency, below which flicker noise sets it
SPLIT = 100e3

# the first stage's low-frequency gain is the largest within this band, above the corner of the loop that
# the hold resistors close (under 100 hz) and below any narrowed band
GAIN_BAND = (300.0, 10e3)

# each source is the devices under these instances of the noise deck; the load's share is the ramp's,
# which comes from the block runs with the array and the reference path
SOURCES = {
    "comparator": ("xcomp", "xbias"),
    "follower": ("xpixel0.xfollower",),
    "select": ("xpixel0.xselect",),
    "column_bias": ("xpixel0.xbias", "xcolref0"),
}
RAMP_INSTANCES = ("xload", "xcolumns")
RAMP_SOURCE = "ramp"
ALL_SOURCES = tuple(SOURCES) + (RAMP_SOURCE,)

NOISE_RAW = "comparator_noise.raw"
NOISE_GAIN_RAW = "comparator_noise_gain.raw"
STAGE = "comparator_stage.txt"
STAGE_GAIN = "comparator_stage_gain.txt"

# delay run: each window's ramp starts this many of its own codes above the crossing, so the first
# stage has long reached steady tracking when it crosses
DELAY_LEAD_CODES = 100
DELAY_AFTER = 3e-6
AZ_TIME = 1e-6


def cds_weight(frequency, interval):
    """|1 - exp(-j 2 pi f T)|^2 = 4 sin^2(pi f T), the power transfer of a difference of two samples T apart."""
    return 4 * np.sin(np.pi * np.asarray(frequency, dtype=float) * interval) ** 2


def cds_interval(reset_codes):
    """Time from a read's reset crossing to its signal crossing at dark: the reset window and the gap."""
    return (reset_codes + GAP_CLOCKS) * PERIOD


def noise_deck(ramp_currents, dvdd, sweep=SWEEP):
    """Body of the comparator's noise run in conversion, once for each load: gain 1, then gain 4. The
    ramp input sits at the auto-zero level, held by a current source through the real load, and the column
    comes from the bench pixel with its sense node at the reset level."""
    points, low, high = sweep
    lines = [
        f".include {pixel.PIXEL}",
        "",
        "* supplies, bias and comparator in conversion",
        "vavdd avdd 0 {vdd}",
        "vdvdd dvdd 0 {dvdd}",
        "xbias avdd 0 ibias vcp bramp_bias",
        "vcal vcal 0 1.0",
        "vlow low 0 0",
        "xcomp avdd 0 dvdd ibias ramp pix vcal low low low low cmp bramp_comp",
        "",
        "* both gates held at their auto-zero levels, so the op is the auto-zero point and the loop is open",
        "* above about 100 hz. The hold resistors make no noise. At 1 tohm one mismatch sample at tt found no",
        "* operating point.",
        "rholdramp xcomp.level_ramp xcomp.gate_ramp 1e11 noisy=0",
        "rholdpix xcomp.level_pix xcomp.gate_pix 1e11 noisy=0",
        "",
        "* ramp input at the auto-zero level through the load, with the other columns",
        "vgain gain 0 0",
        "xload avdd 0 dvdd gain ramp dump bramp_load",
        "xcolumns ramp 0 cap_cmim w=81.65u l=81.65u",
        f"iramp 0 ramp dc {ramp_currents[0]:.9e}",
        "",
        "* pixel in its high-gain reset, sense node floating at the reset level",
        "vsel sel 0 {dvdd}",
        "vrst rst 0 {dvdd}",
        "vtx tx 0 0",
        "vdcg dcg 0 0",
        pixel.column(0, 0),
        "vcolumn col0 pix dc 0 ac 0",
        "",
        "* the photodiode node has no dc path while sel is high; this resistor is noiseless too",
        "rdiode xpixel0.diode 0 1e12 noisy=0",
        "",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        "alter vcolumn ac=1",
    ]
    for index, (raw, stage) in enumerate(((NOISE_RAW, STAGE), (NOISE_GAIN_RAW, STAGE_GAIN))):
        if index:
            lines += [f"alter vgain dc={dvdd:g}", f"alter iramp dc={ramp_currents[1]:.9e}"]
        lines += [f"ac dec {points} {low:g} {high:g}", "let stage = mag(v(xcomp.out) / v(pix))", f"wrdata {stage} stage",
                  f"noise v(xcomp.out) vcolumn dec {points} {low:g} {high:g} 1", "setplot previous", f"write {raw} all"]
    return "\n".join(lines + [".endc", ".end", ""])


def read_raw(path):
    """Names and values of the one real plot of an ngspice binary raw file, one column for each vector."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    data = path.read_bytes()
    split = data.find(b"Binary:\n")
    if split < 0:
        raise ValueError(f"{path} is not a binary raw file")
    header = data[:split].decode()
    try:
        count = int(re.search(r"No\. Variables:\s*(\d+)", header)[1])
        points = int(re.search(r"No\. Points:\s*(\d+)", header)[1])
    except TypeError:
        raise ValueError(f"{path} has no counts of variables and points") from None
    if "complex" in re.search(r"Flags:\s*(.*)", header)[1]:
        raise ValueError(f"{path} holds a complex plot")
    names = [line.split()[1] for line in header.split("Variables:\n", 1)[1].splitlines()[:count]]
    values = np.frombuffer(data[split + len(b"Binary:\n"):], dtype="<f8")
    if values.size != count * points:
        raise ValueError(f"{path} holds {values.size} values, not {count} x {points}")
    return names, values.reshape(points, count)


def device_densities(names, values):
    """Frequency and each device's output noise power density, from a .noise plot summarised by device. A
    device's total is the vector whose name no other vector extends with a suffix."""
    if not names or names[0] != "frequency":
        raise ValueError("the noise plot does not start with its frequency")
    frequency = values[:, 0]
    vectors = [name for name in names if name.startswith("onoise_") and name != "onoise_spectrum"]
    if "onoise_spectrum" not in names or not vectors:
        raise ValueError("the noise plot has no output spectrum or no device's share")
    stems = set(vectors)
    totals = [name for name in vectors if not any(name != stem and name.startswith(stem + "_") for stem in stems)]
    densities = {}
    for name in totals:
        column = values[:, names.index(name)]
        device = name[len("onoise_"):]
        densities[device] = densities.get(device, 0) + column ** 2
    spectrum = values[:, names.index("onoise_spectrum")] ** 2
    summed = sum(densities.values())
    if not np.allclose(summed, spectrum, rtol=1e-6, atol=0):
        raise ValueError("the devices' shares do not add up to the output spectrum")
    return frequency, densities


def instance_of(device):
    """The instance path of a device's noise entry, without the simulator's own prefix and leaf
    (n.xpixel0.xfollower.nsg13_hv_nmos gives xpixel0.xfollower)."""
    parts = device.split(".")
    return ".".join(parts[1:-1])


def group_sources(densities):
    """Output power density of each source of SOURCES, and that of the ramp's load, by instance prefix.
    A device that belongs to none of them fails."""
    groups = {name: 0.0 for name in SOURCES}
    groups[RAMP_SOURCE] = 0.0
    for device, density in densities.items():
        instance = instance_of(device)
        owners = [name for name, prefixes in SOURCES.items()
                  if any(instance == prefix or instance.startswith(prefix + ".") for prefix in prefixes)]
        if any(instance == prefix or instance.startswith(prefix + ".") for prefix in RAMP_INSTANCES):
            owners.append(RAMP_SOURCE)
        if len(owners) != 1:
            raise ValueError(f"the noise of {device} belongs to {len(owners)} sources")
        groups[owners[0]] = groups[owners[0]] + density
    return groups


def stage_gain(frequency, magnitude, band=GAIN_BAND):
    """The first stage's low-frequency gain, the largest magnitude inside band."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if not np.any(inside) or not np.all(np.isfinite(magnitude[inside])):
        raise ValueError(f"the stage's sweep has no finite gain between {band[0]:g} and {band[1]:g} Hz")
    gain = float(magnitude[inside].max())
    if not gain > 1:
        raise ValueError(f"the first stage has no gain in conversion ({gain:.3g})")
    return gain


def corner(frequency, magnitude, gain):
    """The first frequency above the gain band at which the stage falls 3 dB below its gain, or nan."""
    above = np.nonzero((np.asarray(frequency) > GAIN_BAND[1]) & (np.asarray(magnitude) < gain / math.sqrt(2)))[0]
    return float(frequency[above[0]]) if above.size else math.nan


def variances(frequency, density, gain, interval, points_per_period=40, split=SPLIT):
    """Variance of one conversion and of a CDS pair at the stage's input, from an output power density:
    the integral of S / A0^2 alone and weighted by 4 sin^2(pi f T). Also the pair's variance below split.

    The weight swings through a period every 1 / T, far faster than a logarithmic sweep samples above a
    few hundred kilohertz, so the density is interpolated (on log scales) onto a linear grid of
    points_per_period points a period and integrated there."""
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float) / gain ** 2
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0) or np.any(power < 0) or not np.all(np.isfinite(power)):
        raise ValueError("a noise density needs rising frequencies and a finite, non-negative power")
    step = 1 / (points_per_period * interval)
    grid = np.union1d(frequency, np.arange(frequency[0], frequency[-1], step))
    fine = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(power + 1e-300)))
    weighted = fine * cds_weight(grid, interval)
    below = grid <= split
    single = float(np.trapezoid(power, frequency))
    pair = float(np.trapezoid(weighted, grid))
    return single, pair, float(np.trapezoid(weighted[below], grid[below]))


def ramp_density(frequency, ramp_frequency, ramp_noise, stage_frequency, stage):
    """The ramp's noise density at out (from the block runs) carried onto the comparator's grid through the
    stage's own response, as an output power density. Outside the block runs' sweep it is taken as zero."""
    frequency = np.asarray(frequency, dtype=float)
    logs = np.log(np.asarray(ramp_frequency, dtype=float))
    power = np.exp(np.interp(np.log(frequency), logs, np.log(np.asarray(ramp_noise, dtype=float) ** 2)))
    power[(frequency < ramp_frequency[0]) | (frequency > ramp_frequency[-1])] = 0.0
    response = np.interp(np.log(frequency), np.log(stage_frequency), stage)
    return power * response ** 2


def budget(raw, stage_path, ramp_frequency, ramp_noise, interval):
    """Variance of one conversion, of a CDS pair and of the pair below SPLIT, in V^2 at the column, for every
    source of one load, with the stage's gain and corner."""
    names, values = read_raw(raw)
    frequency, densities = device_densities(names, values)
    groups = group_sources(densities)
    stage_frequency, stage = np.loadtxt(stage_path, ndmin=2).T
    gain = stage_gain(stage_frequency, stage)
    groups[RAMP_SOURCE] = ramp_density(frequency, ramp_frequency, ramp_noise, stage_frequency, stage)
    shares = {name: variances(frequency, groups[name], gain, interval) for name in ALL_SOURCES}
    return shares, gain, corner(stage_frequency, stage, gain)


def total(shares):
    """rms of one conversion and of a CDS pair, summed over sources."""
    return math.sqrt(sum(share[0] for share in shares.values())), math.sqrt(sum(share[1] for share in shares.values()))


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6g} {level:.6g}" for time, level in points) + ")"


def delay_plan(windows):
    """Times of the delay run: for each window (ramp's auto-zero level in V, its slope in V/s, fall of the
    pixel side in V, lead in V),
    az for AZ_TIME, a preset clock and a ramp from the lead above the crossing down through it. Returns
    the start and crossing of each window and the run's end."""
    plan, time = [], 0.0
    for _, slope, fall, lead in windows:
        start = time + AZ_TIME + 2 * PERIOD
        crossing = start + lead / slope
        plan.append((time, start, crossing))
        time = crossing + DELAY_AFTER
    return plan, time


def delay_deck(pixel_level, windows, dvdd):
    """Body of the comparator's delay run, ideal sources on both inputs. In each window the pixel side
    falls by its fall after az, and the ramp falls at its slope from the lead above the crossing."""
    plan, end = delay_plan(windows)
    edge = 0.2e-9
    ramp, pix, az, preset = [(0.0, windows[0][0])], [(0.0, pixel_level)], [(0.0, dvdd)], [(0.0, 0.0)]
    for index, ((ramp_level, slope, fall, lead), (begin, start, crossing)) in enumerate(zip(windows, plan)):
        stop = plan[index + 1][0] if index + 1 < len(plan) else end
        following = windows[index + 1][0] if index + 1 < len(plan) else ramp_level
        released = begin + AZ_TIME
        top = ramp_level - fall + lead
        az += [(released, dvdd), (released + edge, 0.0)]
        ramp += [(start, ramp_level), (start + edge, top), (stop, top - slope * (stop - start))]
        pix += [(start, pixel_level), (start + edge, pixel_level - fall), (stop, pixel_level - fall)]
        preset += [(start, 0.0), (start + edge, dvdd), (start + PERIOD, dvdd), (start + PERIOD + edge, 0.0)]
        if stop < end:
            ramp.append((stop + edge, following))
            pix.append((stop + edge, pixel_level))
            az += [(stop, 0.0), (stop + edge, dvdd)]
    lines = [
        "* supplies, bias and comparator, plate on pix",
        "vavdd avdd 0 {vdd}",
        "vdvdd dvdd 0 {dvdd}",
        "xbias avdd 0 ibias vcp bramp_bias",
        "vcal vcal 0 1.0",
        "vlow low 0 0",
        "xcomp avdd 0 dvdd ibias ramp pix vcal low low az preset cmp bramp_comp",
        "xcmpload cmpb cmp dvdd 0 sg13g2_inv_1",
        "",
        "* quiet inputs and controls",
        f"vramp ramp 0 {pwl(ramp)}",
        f"vpix pix 0 {pwl(pix)}",
        f"vaz az 0 {pwl(az)}",
        f"vpreset preset 0 {pwl(preset)}",
        "",
        f".tran 1n {end:.6g} 0 5n",
        ".control",
        "set num_threads=1",
        "run",
    ]
    half = dvdd / 2
    for index, (begin, start, crossing) in enumerate(plan):
        lines += [
            f"meas tran armed{index} find v(cmp) at={crossing - PERIOD:.6g}",
            f"meas tran fall{index} when v(cmp)={half:.6g} fall=1 td={start + PERIOD:.6g}",
        ]
    return "\n".join(lines + [".endc", ".end", ""])
