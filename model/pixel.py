from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model.linearity import read_sweeps

ROOT = Path(__file__).resolve().parents[1]
PIXEL = ROOT / "benches" / "pixel.sp"
RESULTS = "pixel.txt"

ELECTRON = 1.602e-19
LOW_GAIN = ELECTRON / 10.3e-15
HIGH_GAIN = ELECTRON / 3.42e-15

# closer around the knees of both modes, near 4.5 ke- with the fine ramp and 18 ke- with the normal one
CHARGES = (0, 500, 1000, 2000, 3000, 4000, 5000, 6000, 7500, 10000, 12500, 15000, 17500, 20000, 22500, 25000,
           30000, 40000, 50000, 60000, 70000, 80000, 90000, 100000, 120000, 140000, 160000, 180000, 200000)

# a packet is taken as small-signal while its high-gain column swing stays below half the ramp's span
LINEAR_SWING = 0.5

# row timing in us: the start of each pixel state (sel, rst, tx, dcg), in the order of the function bench
STATES = (
    (0.0, 0, 0, 0, 0),
    (0.2, 1, 1, 0, 1),
    (0.6, 1, 0, 0, 1),
    (2.2, 1, 0, 1, 1),
    (2.5, 1, 0, 0, 1),
    (4.1, 1, 1, 0, 1),
    (4.5, 1, 1, 0, 0),
    (6.1, 1, 1, 1, 0),
    (6.4, 1, 1, 0, 0),
)
CONTROLS = ("sel", "rst", "tx", "dcg")
EDGE = 2e-3
END = 8.0

# each level is sampled 1.4 us after the step that sets it, where a conversion would run
SAMPLES = (("lg_reset", 2.0), ("lg_signal", 3.9), ("hg_reset", 5.9), ("hg_signal", 7.8))
LEVELS = tuple(name for name, _ in SAMPLES)


def control_source(name):
    """A PWL source for one control at dvdd, with EDGE-long transitions at each change of state."""
    column = 1 + CONTROLS.index(name)
    points = [(0.0, STATES[0][column])]
    for state in STATES[1:]:
        start, level = state[0], state[column]
        if level != points[-1][1]:
            points += [(start, points[-1][1]), (start + EDGE, level)]
    words = " ".join(f"{time:g}u {'{dvdd}' if level else '0'}" for time, level in points)
    return f"v{name} {name}_source 0 pwl({words})\nr{name} {name}_source {name} 1k"


def column(index, packet):
    """One pixel with its own column bias and 200 fF of column wire."""
    return "\n".join([
        f"xpixel{index} avdd 0 col{index} rst tx dcg sel vbn{index} bramp_pixel packet={packet} cgate=0.82f",
        f"xcolref{index} vbn{index} vbn{index} 0 0 sg13_hv_nmos w=2u l=2u as=0.76p ad=0.76p ps=4.76u pd=4.76u",
        f"icolref{index} avdd vbn{index} 4u",
        f"cwire{index} col{index} 0 200f",
    ])


def deck(header, charges=CHARGES):
    """A deck that reads one exposure of each packet at both gains, a pixel and a column for each, and writes
    the column at the four sample instants to pixel.txt against the packet."""
    lines = [
        "pixel model, one exposure read at low and high gain for each packet",
        header.strip(),
        f".include {PIXEL}",
        "",
        "* the pixel's default shunt parameter returns this shunt's current to its charge-holding nodes",
        ".option rshunt=1e12",
        "",
        "* supply and row controls",
        "vavdd avdd 0 {vdd}",
        *(control_source(name) for name in CONTROLS),
        "",
        "* one pixel and column for each packet",
        *(column(index, packet) for index, packet in enumerate(charges)),
        "",
        f".tran 2n {END:g}u 0 20n",
        "",
        ".control",
        "set num_threads=1",
        "save " + " ".join(f"v(col{index})" for index in range(len(charges))),
        "run",
        "compose charge values " + " ".join(str(packet) for packet in charges),
    ]

    # vectors filled from the measures themselves, because a $& substitution keeps only six digits
    for name, time in SAMPLES:
        lines.append(f"let {name} = vector({len(charges)})")
        for index in range(len(charges)):
            lines += [f"meas tran {name}{index} find v(col{index}) at={time:g}u",
                      f"let {name}[{index}] = {name}{index}"]
    lines += [
        "setscale charge",
        f"wrdata {RESULTS} " + " ".join(LEVELS),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


@dataclass(frozen=True)
class PixelRun:
    """Column levels in volts at the four sample instants of one exposure, for each charge in electrons."""

    charges: np.ndarray
    lg_reset: np.ndarray
    lg_signal: np.ndarray
    hg_reset: np.ndarray
    hg_signal: np.ndarray

    def __post_init__(self):
        names = ("charges", *LEVELS)
        arrays = [np.asarray(getattr(self, name), dtype=float) for name in names]
        if any(array.ndim != 1 or array.size != arrays[0].size for array in arrays):
            raise ValueError("the pixel run needs one level of each kind for every charge")
        if not all(np.all(np.isfinite(array)) for array in arrays):
            raise ValueError("the pixel run holds a value that is not finite")
        if arrays[0].size < 2 or np.any(np.diff(arrays[0]) <= 0) or arrays[0][0] < 0:
            raise ValueError("the pixel run's charges must rise from zero or more")
        for name, array in zip(names, arrays):
            object.__setattr__(self, name, array)


def read(folder, charges=CHARGES):
    """The pixel run that deck() wrote into folder, which must hold exactly the given charges."""
    found, levels = read_sweeps(Path(folder) / RESULTS, vectors=len(SAMPLES))
    if found.size != len(charges) or np.any(found != np.asarray(charges, dtype=float)):
        raise ValueError(f"{RESULTS} holds {found.size} charges, not the {len(charges)} of the deck")
    return PixelRun(found, *levels)


def cds_swings(run):
    """Reset less signal column level of each read, in volts, at every charge of the run."""
    return {"lg": run.lg_reset - run.lg_signal, "hg": run.hg_reset - run.hg_signal}


def linear(run):
    """The charges above zero whose high-gain swing stays below LINEAR_SWING, as a mask; at least two.
    At typical these are 500 to 10000 e-."""
    chosen = (run.charges > 0) & (cds_swings(run)["hg"] < LINEAR_SWING)
    if np.count_nonzero(chosen) < 2:
        raise ValueError(f"the pixel run has {np.count_nonzero(chosen)} charges with a high-gain swing "
                         f"below {LINEAR_SWING} V, and a gain needs two")
    return chosen


def column_gains(run):
    """Column volts per electron of each read: the least-squares slope through the origin, s = g q, over
    the linear charges."""
    chosen = linear(run)
    charges = run.charges[chosen]
    return {read: float(swing[chosen] @ charges / (charges @ charges)) for read, swing in cds_swings(run).items()}


def chain_gain(run):
    """Column swing over sense-node swing of the high-gain read, in which the sense node alone carries the
    packet: g_hg / (q / 3.42 fF) over the linear charges (see linear). The chain is the follower, the row
    select and the column bias together."""
    return column_gains(run)["hg"] / HIGH_GAIN


def slope(run, read, charge, points=4):
    """Incremental column volts per electron of one read at a charge, from a parabola through the run's
    points nearest to it."""
    if not run.charges[0] <= charge <= run.charges[-1]:
        raise ValueError(f"{charge:.0f} e- lies outside the pixel run")
    if run.charges.size < points:
        raise ValueError(f"the pixel run has fewer than {points} charges for a slope")
    nearest = np.sort(np.argsort(np.abs(run.charges - charge))[:points])
    scale = run.charges[nearest[-1]]
    curve = np.polyfit(run.charges[nearest] / scale, cds_swings(run)[read][nearest], 2)
    return float(np.polyval(np.polyder(curve), charge / scale) / scale)


def dark_gains(run):
    """Incremental column volts per electron of each read at zero charge."""
    return {read: slope(run, read, 0.0) for read in ("lg", "hg")}


def gain_ratio(run):
    """High-gain over low-gain swing, the least-squares r of s_hg = r s_lg over the linear charges (see linear)."""
    chosen = linear(run)
    swings = cds_swings(run)
    low, high = swings["lg"][chosen], swings["hg"][chosen]
    if np.any(low <= 0) or np.any(high <= 0):
        raise ValueError("a read's column swing is not positive at a linear charge")
    return float(high @ low / (low @ low))
