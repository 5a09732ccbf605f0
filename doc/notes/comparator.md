# Column comparator and pixel model

## Comparator

bramp_comp is a two-stage auto-zeroed comparator. The first stage is a PMOS input pair (sg13_hv_pmos w=10u l=1u, wells on the tail) with an NMOS mirror load, and each gate sits behind 200 fF of cap_cmim. The ramp-side capacitor is tied to `ramp`, and the pixel-side capacitor to a plate that is switched to `pix`, `vcal` or avss. The ramp side carries the mirror diode, so the first-stage output `out` rises while the ramp-side input is above the pixel-side input.

During auto-zero each gate is tied to a PMOS source follower on its own drain. The loop on the pixel side forces the pair's currents to balance against the mirror, so the pair and load offsets are stored on the input capacitors. The follower lifts the reset level to one drain voltage plus one PMOS gate-source voltage (1.58 V at ss_cold), which keeps the pair in saturation after the inputs fall by 0.95 V. A direct gate-drain short would leave the drains at the reset level and drive the pair into triode near the bottom of the range.

The loop through the follower has a second pole at the gate nodes, so 300 fF of compensation is switched onto `out` while az is asserted. Once az falls, `out` carries only about 40 fF. A diode-connected NMOS of 1/64 of the load width holds `out` within about 0.15 V above its trip level at every common mode, so the delay does not depend on how far the ramp started above the crossing. Its current at the trip level is stored with the rest during auto-zero.

The second stage is an NMOS of the same size as the load device with a 5 uA PMOS load, so it trips where the first stage was zeroed. A thick-oxide inverter on dvdd and an sg13g2_buf_1 shift the decision down to `cmp`. The tail, the followers and the second-stage load are fed from a local bias diode at about 0.15 V overdrive, because a direct copy of `ibias` needs 0.55 V across it and the tail would leave saturation at the top of the input range at ss_cold.

The control inputs are decoded at dvdd with sg13g2 cells and raised to avdd by four cross-coupled level shifters, each with hv NMOS pull-downs sized for 0.3 V of overdrive.

| Current | uA |
|---|---|
| tail | 10 |
| followers (two) | 5 |
| second stage | 5 |
| local bias | 5 |
| total on avdd, measured | 24 |

## Control

| Input | Level | Effect |
|---|---|---|
| az | 1 | auto-zero: gates tied to their followers, compensation connected |
| cal_sel, cal_low | 0, x | plate on pix (conversion) |
| cal_sel, cal_low | 1, 0 | plate on vcal |
| cal_sel, cal_low | 1, 1 | plate on avss |
| cmp | 1 | ramp-side input above pixel-side input, relative to the auto-zero point |

The logic must respect the following timing. bramp_ctrl meets it with the margins below, and comp runs that sequence.

| Rule | Need at ss_cold | bramp_ctrl |
|---|---|---|
| plate on its level before az rises (vcal in calibration) | 2 clocks | 3 clocks in a trial, and the plate does not move at `az_start` |
| az held | 10 clocks | 11 clocks in a trial, 14 after `az_start` |
| ramp settled when az falls, after a jump from code 0 to 959 | 10.5 clocks from the code change | 14 clocks |
| neither plate nor ramp moves after az falls | 2 clocks | plate 3 clocks, ramp 3.5 clocks |
| decision after the step to code 3 | 8 clocks | 8.5 clocks from the ramp's move to the first synchroniser sample |

- The comparator stores whatever difference is on its inputs when az falls, so the ramp and the plate must have settled by then. The ramp follows a code change through the 53 ns output pole at ss, so a jump of 959 codes comes within 0.1 mV after 9.2 time constants plus the half clock of driver retiming.
- The auto-zero loop settles in 0.2 us at ss_cold after the plate jumps by 0.8 V.
- cal_low and the ramp step to code 3 may change in the same clock.
- cmp falls 55 to 75 ns after the input crossing, so on the 50 ns staircase the counter latches one or two codes late. This shift is nearly constant and cancels in the CDS code.
- The inputs may rise a few tens of millivolts above their auto-zero level (the function bench starts a reset conversion 32 codes above it). The tail keeps about 0.25 V of margin at ss_cold at the reset level.

## Pixel model

bramp_pixel (benches/pixel.sp) is a bench model of the floating-gate pixel, with ports `avdd avss col rst tx dcg sel vbn` and the parameter `packet`, the electrons of one exposure. It reads that exposure twice, in the order of High Dynamic Range Pinned Photodiode Pixel with Floating Gate Readout and Dual Gain (section II).

| Node | Capacitance | Role |
|---|---|---|
| sense | 3.42 fF, of which `cgate` (0.82 fF) is the follower's own gate | sense node, follower gate |
| gate | 6.88 fF | floating sense gate, joined to sense by dcg for 10.3 fF |

rst resets the sense gate to `reset_drop` (0.45 V) below avdd, and dcg joins the sense node to it, both through ideal conductances. The reset level carries a kTC offset drawn once by `agauss` from the fixed seed: 0.63 mV for the first reset, which leaves 10.3 fF floating, and 1.1 mV once the packet has been read at low gain, when the sense node is left alone. The photodiode fills to `packet` while sel is low. A tx pulse with dcg high moves the packet under the sense gate, where it couples onto the joined node without being destroyed (15.5 uV/e-). A tx pulse with dcg low moves the same packet on to the sense node (46.8 uV/e-). Transfers have a 10 ns time constant, so a 100 ns pulse moves the whole packet. Both nodes carry a 10 fS leak to the reset level, which defines them at DC. The follower (w=1u l=0.5u), the row select (w=2u l=0.45u) and the column bias (w=2u l=2u, gate on vbn) are sg13_hv_nmos on avdd.

| Read | rst, tx, dcg | Step |
|---|---|---|
| low gain | 1, 0, 1 then 0, 0, 1 | reset of both nodes, reset conversion |
| | 0, 1, 1 | packet under the sense gate, signal conversion |
| high gain | 1, 0, 1 then 1, 0, 0 | sense node reset with the packet held, reset conversion |
| | 1, 1, 0 | packet on to the sense node, signal conversion |

Note that the column bias device is inside the model, so a column with several pixel instances would carry several bias devices.

## Testbench

comp runs bramp_ctrl in d_cosim (image build/rtl/comp.vvp, sequencer mode `BENCH_COMP`), so az, cal_sel, cal_low, the pixel controls and the ramp code all come from the RTL. The controls leave through dac_bridges with 0.2 ns edges into sg13g2_buf_1 cells at dvdd, and cmp drives the logic through an adc_bridge and an sg13g2_inv_1 load. The clock reaches only the logic, from a pulse source through 100 ohm.

The ramp side is kept cheap. The 36 select lines are retimed by d_dff on the falling clock edge, as the latch drivers do, and a behavioural source sums them into FS x code / 1023 with 2 ns edges. It drives the ramp node through rppd w=2u l=30.7u with 10 pF of cap_cmim, so the 53 ns pole at ss is that of the real load. FS follows the trim code (below). Every node has a 10 Tohm shunt, because all outputs of d_cosim, az among them, are low at the operating point and the comparator's input gates would float. It droops the pixel's sense node by about 0.1 mV a microsecond.

1. `az_start` at code 959 right after reset, so the ramp jumps from code 0. `az_settle_mv` is the ramp's move over the 2 clocks after az falls.
2. A bench source adds 3 mV to the ramp 150 ns after az falls and then slopes it down at 2 mV/us through the auto-zero point, fast enough to outrun the column's droop of up to 0.8 mV/us at ff_hot. `offset_mv` is the input difference at the flip less the stored difference.
3. Three staircases down from codes 991, 681 and 80 cross the low-gain reset, the low-gain signal (0.31 V below reset) and the high-gain signal (0.91 V below reset). `delay_ns` is the longest time from the input crossing to the fall of cmp, and `delay_spread_ns` is the range of the three. The spread contains the phase at which each crossing falls within a step.
4. The whole trim search. FS is (1.000 V - 1.3 mV) x 1023/1020 for a trim code of 10 or less and (1.000 V + 1.3 mV) x 1023/1020 above it, so each trial ends 1.3 mV above or below the pixel side, and the settling of the ramp adds up to 0.2 mV. The trials try codes 16, 8, 12, 10 and 11, and cmp must read 0, 1, 0, 1 and 0 where the synchroniser samples it. `cal_trialN_mv` is the input at that sample less the input 2 ns before az fell, `cal_above_mv` and `cal_below_mv` are the smallest of each sign, `cal_trim_code` must be 10 and `cal_decision_ok` is 1 when all five decisions and the end code are right.
5. The sequence's timing as the analog nodes see it: `setup_clocks` from the plate's move to vcal to the rise of az, `plate_error_mv` the plate's distance from vcal as az rises, `az_clocks` and `az_start_clocks` the widths of az, `hold_clocks` from the fall of az to the plate's move to avss, `ramp_hold_clocks` to the ramp's first 5 mV of fall.

Every figure is computed from measures that void the run when they find nothing.

## Results

Schematic with estimated wire loads, from `signoff sim signoff/bramp.toml comp -j 1 --corner ss_cold,tt,ff_hot --out build/comp-runs` on this revision.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| cal_trial1_mv to cal_trial5_mv (input at each decision) | -1.27, +1.33, -1.27, +1.33, -1.27 | -1.14, +1.46, -1.14, +1.46, -1.14 | -1.30, +1.30, -1.30, +1.30, -1.30 |
| cal_above_mv | 1.33 | 1.46 | 1.30 |
| cal_below_mv | -1.27 | -1.14 | -1.30 |
| cal_trim_code | 10 | 10 | 10 |
| cal_decision_ok | 1 | 1 | 1 |
| setup_clocks | 3.00 | 3.00 | 3.00 |
| plate_error_mv (plate from vcal as az rises) | 0.023 | 0.054 | 0.126 |
| az_clocks, az_start_clocks | 11.0, 14.0 | 11.0, 14.0 | 11.0, 14.0 |
| hold_clocks, ramp_hold_clocks | 3.00, 3.53 | 3.00, 3.53 | 3.00, 3.53 |
| az_settle_mv (ramp move after az_start) | -0.008 | -0.005 | 0.001 |
| offset_mv | 0.014 | 0.014 | -0.066 |
| delay_ns | 63.2 | 60.5 | 73.8 |
| delay_spread_ns | 10.0 | 4.4 | 4.5 |
| current_ua (avdd) | 23.9 | 23.6 | 24.7 |
| cm_fall_v (largest input fall) | 0.914 | 0.912 | 0.917 |
| wall time of the run (min) | 1.6 | 1.9 | 1.7 |

Every decision is right with 1.14 to 1.46 mV at the input, which covers the comparator's ±1.5 mV share of the calibration error budget. The ramp moves by under 10 uV in the two clocks after `az_start` ends, so 14 clocks settle it from code 0. offset_mv includes about 0.12 mV of lag from the 2 mV/us slope.

## Design failures

- The first auto-zero loop had 300 fF of fixed compensation on `out`, and decisions took 360 to 520 ns. `out` rested near the pixel-side gate plus one threshold, about 0.9 V above its trip level and dependent on the common mode. The compensation is now switched in only during az, and a small diode clamp holds `out` near its trip level, which brought the delay to about 60 ns.
- With the tail as a plain copy of ibias, the tail had 0.47 V across it at the ss_cold reset level and needs about 0.55 V. A local low-overdrive bias diode now feeds the tail, which leaves 0.51 V across a device that saturates near 0.25 V.
- The operating point failed with az low at time zero, because the input gates float at DC. A bench must assert az from time zero, or define the gates with a shunt on every node when az comes from the logic, or the failed operating point turns into a transient one with undefined gate charge.
- With the bench's 1 Tohm shunt on every node, the pixel's sense node drooped by about 1 mV a microsecond and the column followed at 0.76 mV/us. That cancelled most of the 1 mV/us offset slope, and cmp never flipped in its window (comp at ss_cold). The comp bench now uses 10 Tohm, which leaves about 0.1 mV/us. At 100 Tohm the operating point failed at tt and ff_hot. At ff_hot the column still drooped by 0.8 mV/us with 10 Tohm, from the pixel model's own leakage at 85 C, so the slope is now 2 mV/us.
- The first deck of the RTL-driven bench took 4 min 42 s at ss_cold, against 73 s for the deck with a voltage-source sequence. An sg13g2_buf_8 on a clock that only the logic reads and a 1 ns step bound were most of it. Without the clock buffer and with a 2 ns step bound, a run takes under 2 minutes. A 5 ns bound already agreed with a 1 ns run within 3 uV on the cal inputs and 2.5 ns on the delays (ss_cold).
- An instance parameter written as `packet_lg={packet_lg}` evaluated to NaN and made the whole operating point fail, with a singular-matrix warning on an unrelated node. Deck parameters now have names of their own.
- The pixel sense node floats at DC while reset is off, which made the matrix singular. A 10 fS leak to avdd defines it and moves the node by under 20 uV in a 5 us read.
