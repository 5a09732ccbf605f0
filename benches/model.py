import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import dac, noise as budget, pixel, sensor, virtual  # noqa: E402
from model.linearity import CODES, read_nested_sweeps, read_sweeps, read_wrdata, rising_edges, selected, split_total, transfer_errors, worst  # noqa: E402
from model.check import DNL_LIMIT, INL_LIMIT  # noqa: E402
from model.ramp import STEP_RANGE, WINDOW, ramp_errors  # noqa: E402

sys.path.insert(0, str(ROOT / "benches"))
from decks import command_deck, command_inputs, fail, kit_cells, measured, output_switches, reference_path, simulate  # noqa: E402

STEP = 0.05
TOP = 1.1
FORCED = 0.5
CHECKED = 4
SPACING = 16
EDGE = 10
PERIOD = 50e-9
RAMP_FROM = 448
RAMP_COUNT = 128
# the carry's charge is taken up to just before the data of the next clock change, because those
# kicks come on every clock of a ramp and settle within 3 ns
GLITCH_SPAN = 24e-9
GLITCH_BIN = 0.5e-9
# the level before an edge is read 2 ns ahead of it, because at ss_cold the clock's kick on out
# starts half a nanosecond before the clock crosses its middle
GLITCH_LEAD = 2e-9
VIRTUAL_ARRAYS = 10000

# the delay run's low-gain window crosses this many codes above the ramp's foot, where the top is lost
TOP_CODE = 16

folder, header, netlist_path = command_inputs()
netlist = netlist_path.read_text()
vdd = float(os.environ["SIGNOFF_VDD"])
dvdd = float(os.environ["SIGNOFF_DVDD"])
probes = output_switches(netlist)


def circuit(title):
    """The reference path, the array and its load, with every switch gate on a source of its own and
    out forced through 1 mohm. Both dc decks use exactly these lines, so they draw the same mismatch."""
    lines = [title, header, f".include {netlist_path}", ""] + reference_path() + ["* switch gates, every cell on"]
    for cell in range(36):
        lines += [f"vsel{cell} gate{cell} 0 0", f"rsel{cell} gate{cell} sw{cell} 500",
                  f"vselb{cell} gateb{cell} 0 {{vdd}}", f"rselb{cell} gateb{cell} swb{cell} 500"]
    switches = " ".join([f"sw{cell}" for cell in range(36)] + [f"swb{cell}" for cell in range(36)])
    lines += ["", "* array, its load and the other columns, out forced until rforce opens",
              f"xarray avdd vbp vcp {switches} out dump bramp_array",
              "vtie out loadout 0", "vgain gain 0 0", "xload avdd 0 dvdd gain loadout dump bramp_load",
              "xcolumns out 0 cap_cmim w=81.65u l=81.65u",
              f"vforce drive 0 {FORCED}", "rforce drive out 1m", "iprobe 0 out dc 0 ac 0", ""]
    return lines


def steer(old, new):
    """alter lines that take the switch gates from one pattern to another."""
    lines = []
    for cell in np.nonzero(np.asarray(old) != np.asarray(new))[0]:
        on = new[cell] > 0
        lines += [f"alter vsel{cell} dc={0 if on else vdd}", f"alter vselb{cell} dc={vdd if on else 0}"]
    return lines


def switching_patterns():
    """Select patterns of the switching run: code 511 at the operating point, then one for each
    driver clock edge. An idle edge, the midscale carry up and back, and the other unary lines
    swapped and back give every cell a delay in each direction and the carry its charge."""
    start = selected(511)
    swapped = start.copy()
    swapped[:15] = 0
    swapped[16:31] = 1
    return start, [start, selected(512), start, swapped, start]


def skew_deck():
    """Every latch driver on its own cell of the array, clocked as in the top cell, and out held at
    the midscale level by a source whose current gives the charge of each edge."""
    start, patterns = switching_patterns()
    lines = [line for line in circuit("")[3:] if not line.startswith(("vsel", "rsel", "vforce", "rforce", "iprobe", "vtie", "vgain", "xload", "xcolumns"))]
    lines += ["xload avdd 0 dvdd 0 loadout dump bramp_load", f"vload loadout 0 {FORCED}", f"vhold out 0 {FORCED}", "",
              "* clock and selects through standard cells at dvdd",
              f"vclk clksrc 0 pulse(0 {{dvdd}} {EDGE}n 0.2n 0.2n 24.8n 50n)", "rclk clksrc clkin 100",
              "xclkbuf clk clkin dvdd 0 sg13g2_buf_8", "xclock clkd clk dvdd 0 sg13g2_inv_4",
              "xwclkd clkd 0 cparasitic c=150f"]

    # one data source for each distinct sequence of a select, changed just after the clock rises
    sequences = {}
    for cell in range(36):
        sequences.setdefault(tuple([start[cell]] + [pattern[cell] for pattern in patterns]), []).append(cell)
    for index, (levels, cells) in enumerate(sequences.items()):
        level = ["0", "{dvdd}"]
        points = [f"0 {level[int(levels[0])]}"]
        for clock, (old, new) in enumerate(zip(levels, levels[1:])):
            if old != new:
                at = EDGE + 50 * clock
                points += [f"{at + 0.2:g}n {level[int(old)]}", f"{at + 0.4:g}n {level[int(new)]}"]
        lines += [f"vdata{index} datasrc{index} 0 pwl({' '.join(points)})", f"rdata{index} datasrc{index} datain{index} 100"]
        for cell in cells:
            lines += [f"xbuf{cell} d{cell} datain{index} dvdd 0 sg13g2_buf_1", f"xinv{cell} db{cell} d{cell} dvdd 0 sg13g2_inv_1",
                      f"xdriver{cell} avdd 0 clkd d{cell} db{cell} sw{cell} swb{cell} bramp_driver"]
    nodes = " ".join(f"v(sw{cell}) v(swb{cell})" for cell in range(36))
    stop = EDGE + 50 * len(patterns) - 21.5

    # a 1 tohm shunt on every node, as in the whole-circuit decks, because at -40 c the run took 2.7
    # times as long without it. A ceiling of 0.5 ns or more moved the steering delays by up to 46 ps.
    lines += ["", ".option rshunt=1e12 noopiter", f".tran 0.1n {stop}n 0 0.2n", ".control", "set num_threads=1", f"save v(clkd) i(vhold) {nodes}",
              "run", f"wrdata skew.txt v(clkd) {nodes}", "wrdata held.txt i(vhold)", ".endc", ".end", ""]
    return "\n".join(lines)


def crossings(time, difference, after):
    """First time within half a clock of a given instant at which a switch pair's gate difference
    rises through zero."""
    times = rising_edges(time, difference, 0.0)
    times = times[(times > after) & (times < after + PERIOD / 2)]
    if times.size == 0:
        fail(f"a switch pair does not steer within half a clock after {after * 1e9:.1f} ns")
    return times[0]


def pole(frequency, impedance):
    """Time constant of the first corner, where the impedance falls 3 db, interpolated on log frequency."""
    level = impedance[0] / np.sqrt(2)
    below = np.nonzero(impedance < level)[0]
    if below.size == 0 or below[0] == 0:
        fail("the output impedance has no corner inside its sweep")
    index = below[0]
    share = (impedance[index - 1] - level) / (impedance[index - 1] - impedance[index])
    corner = np.exp(np.log(frequency[index - 1]) + share * np.log(frequency[index] / frequency[index - 1]))
    return 1 / (2 * np.pi * corner)


# block runs: each cell's current and the load against the output voltage, leakage, source noise,
# and at gain 4 the load, the noise and the output impedance again
ones = np.ones(36)

# every operating point of these decks ends in gmin stepping, so the plain newton pass before it is
# skipped: the dc decks ran 2.5 times as fast at ss_cold, with the same answers to 1e-10
control = [".control", "set num_threads=1", "option reltol=1e-6", "option noopiter",
           "alter rforce r=1e12", "noise v(out) vref dec 20 1k 100meg", "setplot noise1",
           "wrdata noise.txt onoise_spectrum",
           "alter vref ac=0", "alter iprobe ac=1", "ac dec 20 1k 1g", "wrdata impedance.txt vm(out)",
           f"alter vgain dc={dvdd}", "alter iprobe ac=0", "alter vref ac=1", "noise v(out) vref dec 20 1k 100meg",
           "setplot previous", "wrdata noise_gain.txt onoise_spectrum",
           "alter vref ac=0", "alter iprobe ac=1", "ac dec 10 300k 300meg", "wrdata impedance_gain.txt vm(out)",
           "alter vgain dc=0", "alter iprobe ac=0", "alter rforce r=1m",
           "save " + " ".join(probes) + " i(vtie) i(vforce) v(out)",
           f"dc vforce 0 {TOP} {STEP}", "let total = i(vtie) + i(vforce)",
           "wrdata cells.txt " + " ".join(probes), "wrdata load.txt i(vtie)", "wrdata total.txt total"]
control += steer(ones, 0 * ones)

# the leakage sweep steps on to gain 4 for the load, which saves an operating point
control += [f"dc vforce 0 {TOP} {STEP} vgain 0 {dvdd} {dvdd}", "let total = i(vtie) + i(vforce)",
            "wrdata leak.txt total", "wrdata load_gain.txt i(vtie)"]
control += [".endc", ".end", ""]
simulate(folder, "blocks", "\n".join(circuit("model block runs: cells, load, leakage and noise") + control))

volts, channels = read_sweeps(folder / "cells.txt", 36)
_, (load,) = read_sweeps(folder / "load.txt", 1)
_, (total,) = read_sweeps(folder / "total.txt", 1)
leak_volts, (leak, _) = read_nested_sweeps(folder / "leak.txt", 1, 2)
load_volts, (_, load_gain) = read_nested_sweeps(folder / "load_gain.txt", 1, 2)
if np.any(leak_volts != volts) or np.any(load_volts != volts):
    fail("the leakage sweep does not step as the cells' sweep")
leak, load_gain = leak[0], load_gain[0]
cells = split_total(np.abs(channels), total)
i0, g = dac.cell_lines(volts, cells)
load_polynomial = dac.load_curve(volts, load)
leak_line = np.polyfit(volts, leak, 1)
leak_terms = (leak_line[1], -leak_line[0])
frequency, (noise,) = read_sweeps(folder / "noise.txt", 1)

# the model's transfer
levels = dac.code_levels(i0, g, load_polynomial, leak_terms)
lsb, dnl, inl = transfer_errors(levels)
print(f"inl_lsb = {worst(inl):.4f}")
print(f"dnl_lsb = {worst(dnl):.4f}")
print(f"lsb_mv = {lsb * 1e3:.5f}")
print(f"unary_sigma_pct = {100 * np.std(i0[:31]) / np.mean(i0[:31]):.3f}")
print(f"output_resistance_mohm = {1e-6 / np.sum(g):.3f}")
(folder / "levels.txt").write_text("".join(f"{code} {level:.9e} {error:.5f}\n" for code, (level, error) in enumerate(zip(levels, inl))))

# many arrays drawn with this sample's unit mismatch, on the same bow
sigma = virtual.unit_sigma(i0)
matched = virtual.WEIGHTS * np.mean(i0[:31]) / 32
bow = transfer_errors(dac.code_levels(matched, g, load_polynomial, leak_terms))[2]
seed = int(os.environ.get("SIGNOFF_SEED") or 0)
virtual_dnl, virtual_inl = virtual.virtual_arrays(sigma, VIRTUAL_ARRAYS, seed, bow)
print(f"virtual_arrays = {VIRTUAL_ARRAYS}")
for name, values in (("dnl", virtual_dnl), ("inl", virtual_inl)):
    median, low, high = virtual.band(values)
    print(f"virtual_{name}_median_lsb = {median:.4f}")
    print(f"virtual_{name}_p5_lsb = {low:.4f}")
    print(f"virtual_{name}_p95_lsb = {high:.4f}")
print(f"virtual_yield_pct = {virtual.yield_pct(virtual_dnl, virtual_inl, DNL_LIMIT, INL_LIMIT):.2f}")
(folder / "virtual.txt").write_text(f"# unit sigma {sigma:.6f}, seed {seed}, worst dnl and inl in lsb of each array\n"
                                    + "".join(f"{dnl:.5f} {inl:.5f}\n" for dnl, inl in zip(virtual_dnl, virtual_inl)))

# the same sample on transistors, at the codes that set the model's worst inl
codes = dac.extreme_codes(inl, CHECKED, SPACING)
control = [".control", "set num_threads=1", "set numdgt=12", "option reltol=1e-6", "option noopiter",
           "save " + " ".join(probes) + " v(out)", "op"]
control += [f"let check_{cell} = abs({probe})" for cell, probe in enumerate(probes)]
control += ["print " + " ".join(f"check_{cell}" for cell in range(36)), "alter rforce r=1e12"]
pattern = ones
for code in codes:
    control += steer(pattern, selected(code))
    pattern = selected(code)
    control += ["op", f"let level_{code} = v(out)", f"print level_{code}"]
control += [".endc", ".end", ""]
log = simulate(folder, "codes", "\n".join(circuit("model check: operating points at chosen codes") + control))

forced = np.argmin(np.abs(volts - FORCED))
checks = np.array([measured(log, f"check_{cell}") for cell in range(36)])
if np.max(np.abs(checks / np.abs(channels[:, forced]) - 1)) > 1e-4:
    fail("the operating points drew another mismatch sample than the block runs")
levels_at = {code: measured(log, f"level_{code}") for code in codes}
transistor_inl = dac.endpoint_inl(levels_at)
agreement, by_code = dac.inl_agreement(inl, transistor_inl)
print(f"transistor_inl_lsb = {max(abs(value) for value in transistor_inl.values()):.4f}")
print(f"inl_agreement_lsb = {agreement:.6f}")
print(f"code_agreement_lsb = {by_code:.6f}")
print(f"checked_codes = {len(codes)}")
(folder / "checked.txt").write_text("".join(f"{code} {levels_at[code]:.9e} {transistor_inl[code]:.5f} {inl[code]:.5f}\n" for code in codes))


# switch skew, the carry's charge and the output pole, for the clocked ramp
simulate(folder, "skew", command_deck("model block run: latch drivers on the array", header, netlist_path, folder, skew_deck()))
time, waves = read_wrdata(folder / "skew.txt", vectors=73)
edges = rising_edges(time, waves[0], dvdd / 2)
edges = edges[edges > EDGE * 1e-9]
start, patterns = switching_patterns()
if edges.size < len(patterns):
    fail(f"the skew run has fewer than {len(patterns)} driver clock edges")
turn_on, turn_off = np.full(36, np.nan), np.full(36, np.nan)
moves = []
pattern = start
for edge, target in zip(edges, patterns):
    moved = []
    for cell in np.nonzero(target != pattern)[0]:
        on = target[cell] > pattern[cell]
        pair = waves[2 + 2 * cell] - waves[1 + 2 * cell]
        delay = crossings(time, pair if on else -pair, edge) - edge
        (turn_on if on else turn_off)[cell] = delay
        moved.append((delay, cell, on))
    moves.append(moved)
    pattern = target
if np.any(np.isnan(turn_on)) or np.any(np.isnan(turn_off)):
    fail("the switching run leaves a cell without a delay in each direction")
frequency_z, (impedance,) = read_sweeps(folder / "impedance.txt", 1)
tau = pole(frequency_z, impedance)
print(f"skew_ns = {1e9 * (max(turn_on.max(), turn_off.max()) - min(turn_on.min(), turn_off.min())):.4f}")
print(f"turn_on_ns = {1e9 * turn_on.mean():.4f}")
print(f"turn_off_ns = {1e9 * turn_off.mean():.4f}")
print(f"output_pole_ns = {tau * 1e9:.3f}")

# the carry's charge beyond the cells' own steps, less that of the idle edge
held_time, held = read_wrdata(folder / "held.txt")
static = i0 - g * FORCED
_, idle = dac.excess_charge(held_time, held, edges[0], [], GLITCH_SPAN, GLITCH_BIN, GLITCH_LEAD)
glitches = {}
for kind, index in (("join", 1), ("leave", 2)):
    steps = [(delay, static[cell] if on else -static[cell]) for delay, cell, on in moves[index]]
    bins, charges = dac.excess_charge(held_time, held, edges[index], steps, GLITCH_SPAN, GLITCH_BIN, GLITCH_LEAD)
    glitches[kind] = (bins, charges - idle)
    print(f"carry_{kind}_charge_fc = {1e15 * np.sum(charges - idle):.3f}")
capacitance = tau / impedance[0]
print(f"output_capacitance_pf = {capacitance * 1e12:.3f}")

codes = [RAMP_FROM] * 4 + list(range(RAMP_FROM, RAMP_FROM + RAMP_COUNT + 1)) + list(range(RAMP_FROM + RAMP_COUNT, RAMP_FROM - 1, -1))
samples = dac.ramp_samples(codes, i0, g, load_polynomial, leak_terms, tau, PERIOD, turn_on, turn_off, PERIOD / 2)
ramp = ramp_errors(samples)
print(f"ramp_fit_error_lsb = {max(error for error, _, _ in ramp.values()):.4f}")
for name, currents in (("glitch", i0), ("matched", matched)):
    samples = dac.ramp_samples(codes, currents, g, load_polynomial, leak_terms, tau, PERIOD, turn_on, turn_off, PERIOD / 2, glitches, capacitance)
    print(f"ramp_{name}_fit_error_lsb = {max(error for error, _, _ in ramp_errors(samples).values()):.4f}")
ramp_noise = dac.band_noise(frequency, noise, frequency[0], frequency[-1])
print(f"ramp_noise_uv = {ramp_noise * 1e6:.2f}")

# gain 4: the same cells on the load of four segments
fine_load = dac.load_curve(volts, load_gain)
fine_levels = dac.code_levels(i0, g, fine_load, leak_terms)
fine_lsb, fine_dnl, fine_inl = transfer_errors(fine_levels)
print(f"fine_inl_lsb = {worst(fine_inl):.4f}")
print(f"fine_dnl_lsb = {worst(fine_dnl):.4f}")
print(f"fine_lsb_mv = {fine_lsb * 1e3:.5f}")
print(f"fine_scale_ratio = {lsb / fine_lsb:.5f}")
frequency_gain, (noise_gain,) = read_sweeps(folder / "noise_gain.txt", 1)
fine_ramp_noise = dac.band_noise(frequency_gain, noise_gain, frequency[0], frequency[-1])
print(f"fine_ramp_noise_uv = {fine_ramp_noise * 1e6:.2f}")
frequency_gain_z, (impedance_gain,) = read_sweeps(folder / "impedance_gain.txt", 1)
fine_tau = pole(frequency_gain_z, impedance_gain)
print(f"fine_output_pole_ns = {fine_tau * 1e9:.3f}")
samples = dac.ramp_samples(codes, i0, g, fine_load, leak_terms, fine_tau, PERIOD, turn_on, turn_off, PERIOD / 2, glitches, fine_tau / impedance_gain[0])
scale = fine_lsb / lsb
fine_ramp = ramp_errors(samples, tuple(edge * scale for edge in WINDOW), tuple(edge * scale for edge in STEP_RANGE))
print(f"fine_ramp_fit_error_lsb = {max(error for error, _, _ in fine_ramp.values()):.4f}")

# the pixel model's own run
simulate(folder, "pixel", pixel.deck(header))
run = pixel.read(folder)
dark_gain = pixel.dark_gains(run)["hg"]
print(f"chain_gain = {pixel.chain_gain(run):.4f}")
print(f"dark_chain_gain = {dark_gain / pixel.HIGH_GAIN:.4f}")
print(f"small_signal_ratio = {pixel.gain_ratio(run):.4f}")


def comparator_run(name, title, body):
    """A run of the comparator with the bias and whatever else the body holds, with the standard cells
    that the comparator uses."""
    if not any(line.lower().startswith(".subckt bramp_comp ") for line in netlist.splitlines()):
        fail("the netlist has no bramp_comp, which the model bench needs in its cell list")
    (folder / "comparator_cells.spice").write_text(kit_cells(netlist + body, netlist_path) + "\n")
    deck = "\n".join([title, header, f".include {netlist_path}", ".include comparator_cells.spice", "", body])
    return simulate(folder, name, deck)


# noise of the comparator in conversion and of the pixel chain through it, at gain 1 and at gain 4
AZ = sensor.AZ_CODE
polyval = np.polynomial.polynomial.polyval
currents = (polyval(levels[AZ], load_polynomial), polyval(fine_levels[AZ], fine_load))
comparator_run("comparator_noise", "comparator and pixel chain noise in conversion", budget.noise_deck(currents, dvdd))
frequency_ramp, (noise_ramp,) = read_sweeps(folder / "noise.txt", 1)
reads = {}
for prefix, raw, stage, ramp_noise, window in (
        ("", budget.NOISE_RAW, budget.STAGE, (frequency_ramp, noise_ramp), sensor.GAIN_1_WINDOW),
        ("fine_", budget.NOISE_GAIN_RAW, budget.STAGE_GAIN, (frequency_gain, noise_gain), sensor.GAIN_4_WINDOW)):
    interval = budget.cds_interval(window[1])
    try:
        shares, gain, corner = budget.budget(folder / raw, folder / stage, *ramp_noise, interval)
    except ValueError as error:
        fail(str(error))
    if not math.isfinite(corner):
        fail("the comparator's first stage has no corner inside its sweep")
    print(f"{prefix}comparator_gain = {gain:.3f}")
    print(f"{prefix}comparator_corner_mhz = {corner / 1e6:.4f}")
    print(f"{prefix}cds_interval_us = {interval * 1e6:.3f}")
    for source, (single, pair, below) in shares.items():
        print(f"{prefix}noise_{source}_e = {math.sqrt(pair) / dark_gain:.3f}")
        print(f"{prefix}noise_{source}_below_{budget.SPLIT / 1e3:.0f}khz_e = {math.sqrt(below) / dark_gain:.3f}")
    single, pair = budget.total(shares)
    print(f"{prefix}noise_analog_e = {pair / dark_gain:.3f}")
    print(f"{prefix}noise_conversion_uv = {single * 1e6:.2f}")
    reads[prefix] = (single, pair, window)

# the comparator's delay in steady tracking at each slope: the low-gain read's crossing near the ramp's
# foot on the normal ramp, and the high-gain read's at the knee on the fine ramp
knee = int(round(sensor.knee_code()))
windows = [(levels[AZ], lsb / PERIOD, levels[AZ] - levels[TOP_CODE], budget.DELAY_LEAD_CODES * lsb),
           (fine_levels[AZ], fine_lsb / PERIOD, fine_levels[AZ] - fine_levels[AZ - knee], budget.DELAY_LEAD_CODES * fine_lsb)]
log = comparator_run("comparator_delay", "comparator delay in steady tracking at both slopes",
                     budget.delay_deck(float(run.lg_reset[0]), windows, dvdd))
plan, _ = budget.delay_plan(windows)
delays = {}
for index, (prefix, (_, _, crossing)) in enumerate(zip(("", "fine_"), plan)):
    if measured(log, f"armed{index}") < dvdd / 2:
        fail(f"cmp is low before the crossing of the delay run's window {index}")
    delay = measured(log, f"fall{index}") - crossing
    if delay < -PERIOD:
        fail(f"cmp falls {-delay * 1e9:.0f} ns before the crossing of the delay run's window {index}")
    delays[prefix] = max(0, math.ceil(delay / PERIOD)) + sensor.SYNC_CLOCKS
    print(f"{prefix}comparator_delay_ns = {delay * 1e9:.1f}")
    print(f"{prefix}comparator_delay_codes = {delays[prefix]}")


def read_ramp(levels, prefix):
    single, pair, window = reads[prefix]
    arming = sensor.ARMING_LEAD[0 if prefix == "" else 1]
    return sensor.Ramp(levels, single, pair, *window, delay_codes=delays[prefix], arming_v=arming)


# the sensor in both modes, a charge sweep through both reads on the model's ramps. In gain mode the
# high-gain read converts on the fine ramp of the block runs at gain 4.
seed = int(os.environ.get("SIGNOFF_SEED") or 0)
normal = read_ramp(levels, "")
sweep = sensor.normal_mode(run, normal, seed)
sensor.write_sweep(folder / sensor.SWEEP, sweep)


def sensor_figures(prefix, sweep):
    print(f"{prefix}gain_ratio = {sweep['gain_ratio']:.4f}")
    print(f"{prefix}knee_charge_ke = {sweep['knee_charge_e'] / 1e3:.3f}")
    print(f"{prefix}stitch_step_e = {sweep['stitch_step_e']:.2f}")
    print(f"{prefix}stitch_step_sigma = {sweep['stitch_step_sigma']:.3f}")
    print(f"{prefix}transfer_error_pct = {sweep['transfer_error_pct']:.3f}")
    print(f"{prefix}read_noise_e = {sweep['read_noise_e']:.3f}")
    print(f"{prefix}read_noise_formula_e = {sweep['read_noise_formula_e']:.3f}")
    print(f"{prefix}quantisation_noise_e = {sweep['quantisation_noise_e']:.3f}")
    print(f"{prefix}analog_read_noise_e = {sweep['analog_read_noise_e']:.3f}")
    print(f"{prefix}dark_rows = {sweep['dark_rows']:.0f}")
    print(f"{prefix}lost_crossings = {sweep['lost_crossings']:.0f}")
    print(f"{prefix}lost_codes = {sweep['lost_codes']:.0f}")
    print(f"{prefix}largest_charge_ke = {sweep['largest_charge_e'] / 1e3:.2f}")
    if sweep["largest_limit"] == "pixel":
        print(f"{prefix}pixel_saturation_ke = {sweep['largest_charge_e'] / 1e3:.2f}")
    print(f"{prefix}dynamic_range_db = {sweep['dynamic_range_db']:.2f}")


sensor_figures("", sweep)

# the row sequence zeroes the gain-4 read while the sense node is still held in reset with dcg on, so the
# sense node's kTC offset dithers the high-gain codes. The open figures are those of a zero taken after
# dcg opens, which stores that offset, for comparison.
fine = read_ramp(fine_levels, "fine_")
fine_sweep = sensor.gain_mode(run, normal, fine, seed, zero="held_reset")
sensor.write_sweep(folder / f"fine_{sensor.SWEEP}", fine_sweep)
sensor_figures("fine_", fine_sweep)
opened = sensor.gain_mode(run, normal, fine, seed, zero="open_reset")
print(f"fine_open_read_noise_e = {opened['read_noise_e']:.3f}")
print(f"fine_open_dynamic_range_db = {opened['dynamic_range_db']:.2f}")
