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

The logic must respect the following timing, which is what comp exercises.

- The ramp and the plate must be settled when az falls, because the comparator stores whatever difference is on its inputs at that edge. After a code change the ramp needs 8 clocks (0.4 us) at ss.
- az must be held for at least 10 clocks (0.5 us). The loop settles in 0.2 us at ss_cold after the plate jumps by 0.8 V.
- The ramp and the plate must not move for 2 clocks (100 ns) after az falls.
- In calibration, cal_sel must move the plate to vcal at least 2 clocks before az rises. cal_low and the ramp step to code 3 may change in the same clock, and the decision is read 8 clocks later.
- cmp falls 55 to 75 ns after the input crossing, so on the 50 ns staircase the counter latches one or two codes late. This shift is nearly constant and cancels in the CDS code.
- The inputs may rise a few tens of millivolts above their auto-zero level (the bench starts a reset conversion 15 mV above it). The tail keeps about 0.25 V of margin at ss_cold at the reset level.

## Pixel model

bramp_pixel (benches/pixel.sp) is a bench model of the floating-gate pixel, with ports `avdd avss col rst tx dcg sel vbn` and the parameter `packet`, the electrons of one exposure. It reads that exposure twice, in the order of High Dynamic Range Pinned Photodiode Pixel with Floating Gate Readout and Dual Gain (section II).

| Node | Capacitance | Role |
|---|---|---|
| sense | 3.42 fF, of which `cgate` (0.82 fF) is the follower's own gate | sense node, follower gate |
| gate | 6.88 fF | floating sense gate, joined to sense by dcg for 10.3 fF |

rst resets the sense gate to avdd, and dcg joins the sense node to it, both through ideal conductances. The reset level carries a kTC offset drawn once by `agauss` from the fixed seed: 0.63 mV for the first reset, which leaves 10.3 fF floating, and 1.1 mV once the packet has been read at low gain, when the sense node is left alone. The photodiode fills to `packet` while sel is low. A tx pulse with dcg high moves the packet under the sense gate, where it couples onto the joined node without being destroyed (15.5 uV/e-). A tx pulse with dcg low moves the same packet on to the sense node (46.8 uV/e-). Transfers have a 10 ns time constant, so a 100 ns pulse moves the whole packet. Both nodes carry a 10 fS leak to avdd, which defines them at DC. The follower (w=1u l=0.5u), the row select (w=2u l=0.45u) and the column bias (w=2u l=2u, gate on vbn) are sg13_hv_nmos on avdd.

| Read | rst, tx, dcg | Step |
|---|---|---|
| low gain | 1, 0, 1 then 0, 0, 1 | reset of both nodes, reset conversion |
| | 0, 1, 1 | packet under the sense gate, signal conversion |
| high gain | 1, 0, 1 then 1, 0, 0 | sense node reset with the packet held, reset conversion |
| | 1, 1, 0 | packet on to the sense node, signal conversion |

Note that the column bias device is inside the model, so a column with several pixel instances would carry several bias devices.

## Testbench

comp drives the ramp node from a voltage source through rppd w=2u l=30.7u with 10 pF of cap_cmim, so the 44 ns pole (53 ns at ss) and the levels are exact at every corner. Every control comes through an sg13g2_buf_1 at dvdd, and cmp drives an sg13g2_inv_1. One pixel row is converted after a single auto-zero on the low-gain reset level, with the ramp at 0.99 V.

1. The ramp falls at 1 mV/us through the auto-zero point. `offset_mv` is the input difference at the flip less the stored difference (it includes about 0.06 mV of lag).
2. Three staircases of 1 mV every 50 ns cross the low-gain signal (0.31 V below reset), the high-gain reset and the high-gain signal (0.91 V below reset). `delay_ns` is the longest time from the input crossing to the fall of cmp, and `delay_spread_ns` is the range of the three. The spread contains the phase at which each crossing falls within a step, which is not the same for the three crossings.
3. Two calibration trials auto-zero with the plate on vcal (1.000 V) and the ramp at full scale, then step the ramp to code 3 and the plate to avss. Full scale is set so that the ramp side ends 1.5 mV above (cmp must be 1) or below (cmp must be 0) the pixel side, which is the share of the comparator in the calibration error budget. `cal_decision_ok` is 1 when both are right 8 clocks after the step.

Every figure is computed from measures that void the run when they find nothing.

## Results

Schematic with estimated wire loads, signoff sim at each corner.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| offset_mv | 0.125 | 0.127 | 0.006 |
| delay_ns | 62.5 | 58.9 | 74.4 |
| delay_spread_ns | 7.1 | 1.0 | 9.9 |
| cal_above_mv (input at decision) | 1.54 | 1.70 | 1.50 |
| cal_below_mv (input at decision) | -1.46 | -1.30 | -1.50 |
| cal_decision_ok | 1 | 1 | 1 |
| current_ua (avdd) | 24.0 | 23.8 | 24.2 |
| cm_fall_v (largest input fall) | 0.915 | 0.912 | 0.917 |

## Design failures

- The first auto-zero loop had 300 fF of fixed compensation on `out`, and decisions took 360 to 520 ns. `out` rested near the pixel-side gate plus one threshold, about 0.9 V above its trip level and dependent on the common mode. The compensation is now switched in only during az, and a small diode clamp holds `out` near its trip level, which brought the delay to about 60 ns.
- With the tail as a plain copy of ibias, the tail had 0.47 V across it at the ss_cold reset level and needs about 0.55 V. A local low-overdrive bias diode now feeds the tail, which leaves 0.51 V across a device that saturates near 0.25 V.
- The operating point failed with az low at time zero, because the input gates float at DC. Every bench must assert az from time zero, or the failed operating point turns into a transient one with undefined gate charge.
- An instance parameter written as `packet_lg={packet_lg}` evaluated to NaN and made the whole operating point fail, with a singular-matrix warning on an unrelated node. Deck parameters now have names of their own.
- The pixel sense node floats at DC while reset is off, which made the matrix singular. A 10 fS leak to avdd defines it and moves the node by under 20 uV in a 5 us read.
