import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import dac, pixel, sensor  # noqa: E402
from model.linearity import CODES, read_sweeps, read_wrdata, rising_edges, selected, split_total, transfer_errors, worst  # noqa: E402
from model.ramp import ramp_errors  # noqa: E402

sys.path.insert(0, str(ROOT / "benches"))
from decks import command_deck, command_inputs, fail, measured, output_switches, reference_path, simulate  # noqa: E402

STEP = 0.05
TOP = 1.1
FORCED = 0.5
CHECKED = 4
SPACING = 16
EDGE = 20
PERIOD = 50e-9
RAMP_FROM = 448
RAMP_COUNT = 128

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
              "vtie out loadout 0", "xload avdd 0 dvdd 0 loadout dump bramp_load",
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


def skew_deck():
    """Every latch driver on its own cell of the array, all selects stepping together from code 0 to
    1023 and back, clocked as in the top cell."""
    lines = [line for line in circuit("")[3:] if not line.startswith(("vsel", "rsel", "vforce", "rforce", "iprobe", "vtie", "xload"))]
    lines += ["xload avdd 0 dvdd 0 out dump bramp_load", "",
              "* clock and selects through standard cells at dvdd",
              f"vclk clksrc 0 pulse(0 {{dvdd}} {EDGE}n 0.2n 0.2n 24.8n 50n)", "rclk clksrc clkin 100",
              "xclkbuf clk clkin dvdd 0 sg13g2_buf_8", "xclock clkd clk dvdd 0 sg13g2_inv_4",
              "xwclkd clkd 0 cparasitic c=150f",
              f"vdata datasrc 0 pwl(0 0 {EDGE + 0.2}n 0 {EDGE + 0.4}n {{dvdd}} {EDGE + 100.2}n {{dvdd}} {EDGE + 100.4}n 0)",
              "rdata datasrc datain 100"]
    for cell in range(36):
        lines += [f"xbuf{cell} d{cell} datain dvdd 0 sg13g2_buf_1", f"xinv{cell} db{cell} d{cell} dvdd 0 sg13g2_inv_1",
                  f"xdriver{cell} avdd 0 clkd d{cell} db{cell} sw{cell} swb{cell} bramp_driver"]
    nodes = " ".join(f"v(sw{cell}) v(swb{cell})" for cell in range(36))
    # a 1 tohm shunt on every node, as in the whole-circuit decks, because at -40 c the run took 2.7
    # times as long without it. A ceiling of 0.5 ns or more moved the steering delays by up to 46 ps.
    lines += ["", ".option rshunt=1e12", f".tran 0.1n {EDGE + 170}n 0 0.2n", ".control", "set num_threads=1", f"save v(clkd) v(out) {nodes}",
              "run", f"wrdata skew.txt v(clkd) {nodes}", ".endc", ".end", ""]
    return "\n".join(lines)


def crossings(time, difference, after):
    """First time after a given instant at which a switch pair's gate difference rises through zero."""
    times = rising_edges(time, difference, 0.0)
    times = times[times > after]
    if times.size == 0:
        fail(f"a switch pair does not steer after {after * 1e9:.1f} ns")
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


# block runs: each cell's current and the load against the output voltage, leakage, source noise
ones = np.ones(36)
control = [".control", "set num_threads=1", "option reltol=1e-6",
           "alter rforce r=1e12", "noise v(out) vref dec 20 1k 100meg", "setplot noise1",
           "wrdata noise.txt onoise_spectrum",
           "alter vref ac=0", "alter iprobe ac=1", "ac dec 20 1k 1g", "wrdata impedance.txt vm(out)",
           "alter iprobe ac=0", "alter rforce r=1m",
           "save " + " ".join(probes) + " i(vtie) i(vforce) v(out)",
           f"dc vforce 0 {TOP} {STEP}", "let total = i(vtie) + i(vforce)",
           "wrdata cells.txt " + " ".join(probes), "wrdata load.txt i(vtie)", "wrdata total.txt total"]
control += steer(ones, 0 * ones)
control += [f"dc vforce 0 {TOP} {STEP}", "let total = i(vtie) + i(vforce)", "wrdata leak.txt total"]
control += [".endc", ".end", ""]
simulate(folder, "blocks", "\n".join(circuit("model block runs: cells, load, leakage and noise") + control))

volts, channels = read_sweeps(folder / "cells.txt", 36)
_, (load,) = read_sweeps(folder / "load.txt", 1)
_, (total,) = read_sweeps(folder / "total.txt", 1)
_, (leak,) = read_sweeps(folder / "leak.txt", 1)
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

# the same sample on transistors, at the codes that set the model's worst inl
codes = dac.extreme_codes(inl, CHECKED, SPACING)
control = [".control", "set num_threads=1", "set numdgt=12", "option reltol=1e-6",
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


# switch skew and the output pole, for the clocked ramp
simulate(folder, "skew", command_deck("model block run: latch drivers on the array", header, netlist_path, folder, skew_deck()))
time, waves = read_wrdata(folder / "skew.txt", vectors=73)
edges = rising_edges(time, waves[0], dvdd / 2)
edges = edges[edges > EDGE * 1e-9]
if edges.size < 3:
    fail("the skew run has fewer than three driver clock edges")
turn_on = np.array([crossings(time, waves[2 + 2 * cell] - waves[1 + 2 * cell], edges[0]) - edges[0] for cell in range(36)])
turn_off = np.array([crossings(time, waves[1 + 2 * cell] - waves[2 + 2 * cell], edges[2]) - edges[2] for cell in range(36)])
frequency_z, (impedance,) = read_sweeps(folder / "impedance.txt", 1)
tau = pole(frequency_z, impedance)
print(f"skew_ns = {1e9 * (max(turn_on.max(), turn_off.max()) - min(turn_on.min(), turn_off.min())):.4f}")
print(f"turn_on_ns = {1e9 * turn_on.mean():.4f}")
print(f"turn_off_ns = {1e9 * turn_off.mean():.4f}")
print(f"output_pole_ns = {tau * 1e9:.3f}")

codes = [RAMP_FROM] * 4 + list(range(RAMP_FROM, RAMP_FROM + RAMP_COUNT + 1)) + list(range(RAMP_FROM + RAMP_COUNT, RAMP_FROM - 1, -1))
samples = dac.ramp_samples(codes, i0, g, load_polynomial, leak_terms, tau, PERIOD, turn_on, turn_off, PERIOD / 2)
ramp = ramp_errors(samples)
print(f"ramp_fit_error_lsb = {max(error for error, _, _ in ramp.values()):.4f}")
ramp_noise = dac.band_noise(frequency, noise, frequency[0], frequency[-1])
print(f"ramp_noise_uv = {ramp_noise * 1e6:.2f}")

# the sensor in both modes: the pixel model's own run, and a charge sweep through both reads on the model's
# ramps. In gain mode the high-gain read converts on the fine ramp of the block runs at gain 4.
simulate(folder, "pixel", pixel.deck(header))
run = pixel.read(folder)
seed = int(os.environ.get("SIGNOFF_SEED") or 0)
normal = sensor.Ramp(levels, ramp_noise)
sweep = sensor.normal_mode(run, normal, seed)
sensor.write_sweep(folder / sensor.SWEEP, sweep)
print(f"chain_gain = {sweep['chain_gain']:.4f}")
print(f"dark_chain_gain = {sweep['dark_gain_v'] / pixel.HIGH_GAIN:.4f}")
print(f"small_signal_ratio = {sweep['small_signal_ratio']:.4f}")


def sensor_figures(prefix, sweep):
    print(f"{prefix}gain_ratio = {sweep['gain_ratio']:.4f}")
    print(f"{prefix}knee_charge_ke = {sweep['knee_charge_e'] / 1e3:.3f}")
    print(f"{prefix}stitch_step_e = {sweep['stitch_step_e']:.2f}")
    print(f"{prefix}stitch_step_sigma = {sweep['stitch_step_sigma']:.3f}")
    print(f"{prefix}transfer_error_pct = {sweep['transfer_error_pct']:.3f}")
    print(f"{prefix}read_noise_e = {sweep['read_noise_e']:.3f}")
    print(f"{prefix}quantisation_noise_e = {sweep['quantisation_noise_e']:.3f}")
    print(f"{prefix}ramp_read_noise_e = {sweep['ramp_read_noise_e']:.3f}")
    print(f"{prefix}largest_charge_ke = {sweep['largest_charge_e'] / 1e3:.2f}")
    if sweep["largest_limit"] == "pixel":
        print(f"{prefix}pixel_saturation_ke = {sweep['largest_charge_e'] / 1e3:.2f}")
    print(f"{prefix}dynamic_range_db = {sweep['dynamic_range_db']:.2f}")


sensor_figures("", sweep)

# the row sequence zeroes the gain-4 read while the sense node is still held in reset with dcg on, so the
# sense node's kTC offset dithers the high-gain codes. The open figures are those of a zero taken after
# dcg opens, which stores that offset, for comparison.
if "fine_levels" not in globals() or "fine_noise_v" not in globals():
    fail("gain mode: the block runs give no fine_levels and fine_noise_v for the ramp at gain 4")
fine = sensor.Ramp(fine_levels, fine_noise_v)  # noqa: F821
fine_sweep = sensor.gain_mode(run, normal, fine, seed, zero="held_reset")
sensor.write_sweep(folder / f"fine_{sensor.SWEEP}", fine_sweep)
sensor_figures("fine_", fine_sweep)
opened = sensor.gain_mode(run, normal, fine, seed, zero="open_reset")
print(f"fine_open_read_noise_e = {opened['read_noise_e']:.3f}")
print(f"fine_open_dynamic_range_db = {opened['dynamic_range_db']:.2f}")
