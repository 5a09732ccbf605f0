# Column comparator and pixel model

## Comparator

bramp_comp is a two-stage auto-zeroed comparator whose first stage is narrowed in conversion for noise. The first stage is a PMOS input pair (sg13_hv_pmos w=40u l=2u, 80 um2 each against flicker noise, wells on the tail) with a long NMOS mirror load (w=4u l=4u), so the load's noise stays well under the pair's. Each gate sits behind 500 fF of cap_cmim, well above the larger pair's gate. The ramp-side capacitor is tied to `ramp`, and the pixel-side capacitor to a plate that is switched to `pix`, `vcal` or avss. The ramp side carries the mirror diode, so the first-stage output `out` rises while the ramp-side input is above the pixel-side input.

During auto-zero each gate is tied to a PMOS source follower on its own drain. The loop on the pixel side forces the pair's currents to balance against the mirror, so the pair and load offsets are stored on the input capacitors. The follower lifts the reset level to one drain voltage plus one PMOS gate-source voltage. The followers are narrow (w=2u l=0.45u), because the wide pair has a small gate-source voltage and would otherwise leave too little drain-source voltage at the bottom of the input range, where the trim search's decisions are taken. The loop through the follower has a second pole at the gate nodes, so 800 fF of compensation in series with 15 kohm of rppd is switched onto `out` while az is asserted. The resistor puts a zero near 13 MHz, about 2.6 times the crossover, whose lead covers the second pole where it is slowest: at ss, -40 C and 3.0 V with bcs passives the larger bias current lifts the followers' levels and leaves the NMOS auto-zero switches little overdrive. The resistor is rppd like the bias cell's, so the zero moves with the bias current and the crossover.

The clamp is a PMOS (w=8u l=1u) from `out` to avss whose gate hangs one PMOS gate-source voltage below the mirror diode, which sits at the trip level. It conducts about 40 nA at trip, half the current of its 75 nA replica, and takes the whole tail a few tenths of a volt above trip. Its conductance at trip sets the first stage's gain (24.7 to 30.4 from the column) and, with the band-limiting capacitor, the band in conversion.

The band-limiting capacitor (1.2 pF of cap_cmim) is switched onto `out` while az and cal_sel are both low, which puts the first stage's corner at 176 to 190 kHz in conversion (comp_noise). While az is high it follows the mirror diode through a switch and 25 kohm of rhigh, so it joins `out` at the trip level and returns no charge from the last conversion. The resistor keeps the capacitor out of the auto-zero loop's band. During the trim search it is off `out` and floats at the level of the last auto-zero, so the search keeps its timing.

A narrow first stage must leave its clamp along the same path in every conversion. For the first clock of every window `preset` switches a 30 uA copy of the local bias onto `out`, which lifts `out` and the band-limiting capacitor from the floor that the last conversion left onto the clamp within the clock. From there the stage settles onto the track that a full ramp would have reached, provided that the window starts far enough above its crossing (Timing).

The second stage is an NMOS of a quarter of the load device at a quarter of its current (1.25 uA), so it trips where the first stage was zeroed and loads `out` lightly. A thick-oxide inverter on dvdd and an sg13g2_buf_1 shift the decision down to `cmp`. The tail, the followers and the second-stage load are fed from a local bias diode at about 0.15 V overdrive, because a direct copy of `ibias` needs 0.55 V across it.

The control inputs are decoded at dvdd with sg13g2 cells and raised to avdd by six cross-coupled level shifters, each with hv NMOS pull-downs sized for 0.3 V of overdrive.

| Current | avdd, uA |
|---|---|
| tail | 10 |
| followers (two) | 5 |
| second stage | 1.25 |
| local bias | 5 |
| clamp replica | 0.08 |
| preset, during its clock only | 30 |
| total, measured (comp, tt, ss_cold, ff_hot) | 21.5, 21.4, 21.6 |

## Control

| Input | Level | Effect |
|---|---|---|
| az | 1 | auto-zero: gates tied to their followers, compensation on `out`, band-limiting capacitor on the mirror diode |
| preset | 1 | `out` and the band-limiting capacitor lifted onto the clamp |
| cal_sel, cal_low | 0, x | plate on pix (conversion), band-limiting capacitor on `out` once az is low |
| cal_sel, cal_low | 1, 0 | plate on vcal, band-limiting capacitor off `out` |
| cal_sel, cal_low | 1, 1 | plate on avss, band-limiting capacitor off `out` |
| cmp | 1 | ramp-side input above pixel-side input, relative to the auto-zero point |

The logic must respect the following timing. bramp_ctrl meets it with the margins below, and comp runs that sequence.

| Rule | Need at ss_cold | bramp_ctrl |
|---|---|---|
| plate on its level before az rises (vcal in calibration) | 2 clocks | 3 clocks in a trial, and the plate does not move at `az_start` |
| az held | 10 clocks | 11 clocks in a trial, 14 after `az_start` |
| ramp settled when az falls, after a jump from code 0 to 959 | 10.5 clocks from the code change | 14 clocks |
| neither plate nor ramp moves after az falls | 2 clocks | plate 3 clocks, ramp 3.5 clocks |
| decision after the step to code 3 | 8 clocks | 8.5 clocks from the ramp's move to the first synchroniser sample |
| preset high | the first clock of every window | the clock in which `code` holds `ramp_from` |

- The comparator stores whatever difference is on its inputs when az falls, so the ramp and the plate must have settled by then. The ramp follows a code change through the 53 ns output pole at ss, so a jump of 959 codes comes within 0.1 mV after 9.2 time constants plus the half clock of driver retiming.
- cal_low and the ramp step to code 3 may change in the same clock. The band-limiting capacitor is off `out` in the trim search, so the decision timing is unchanged and no bramp_ctrl clock count moves.
- In steady tracking cmp falls 6.4 to 7.3 clocks after the crossing at gain 1 and 7.1 to 7.6 clocks after it at gain 4 (Results). The synchroniser adds two clocks, so a window must run at least ten codes past its crossing, and a low-gain crossing in the last ten codes of the ramp latches code 0. The shift is common to both conversions of a read and cancels in the CDS code.
- A window must start above its expected crossing by the settled lead plus the reset level's spread. The settled lead, the smallest lead at which the decision lies within 0.5 LSB of its steady-tracking time, is at most 10.6 mV at gain 1 and 7.5 mV at gain 4 (Results). With 5 sigma of kTC that is 13.3 mV (13.6 codes) for the low-gain reset at gain 1 and 12.2 mV (50 fine codes) for the high-gain reset at gain 4, inside the row's 16 and 64 codes. cmp rises in every window, because preset lifts `out` above trip, so a window that starts below its crossing reads its first codes instead of its last.
- The normal mode's high-gain reset is converted at gain 1 while its level carries the sense node's own kTC (0.93 mV rms at the column) about the low-gain auto-zero level. From the low-gain reset's code 975 its lead at +5 sigma was 11.2 codes, and its delay differed from a full ramp's by up to 0.58 LSB (ff_hot). It therefore starts at code 983, 24 codes above the auto-zero code, which leaves 19.2 codes at +5 sigma, and then differs by at most 0.055 LSB (Results).

## Pixel model

bramp_pixel (benches/pixel.sp) is a bench model of the floating-gate pixel, with ports `avdd avss col rst tx dcg sel vbn` and the parameter `packet`, the electrons of one exposure. It reads that exposure twice, in the order of High Dynamic Range Pinned Photodiode Pixel with Floating Gate Readout and Dual Gain (section II).

| Node | Capacitance | Role |
|---|---|---|
| sense | 3.42 fF, of which `cgate` (0.82 fF) is the follower's own gate | sense node, follower gate |
| gate | 6.88 fF | floating sense gate, joined to sense by dcg for 10.3 fF |

rst resets the sense gate to `reset_drop` (0.45 V) below avdd, and dcg joins the sense node to it, both through ideal conductances. Each node takes its kTC offset, drawn once by `agauss` from the fixed seed, where its switch opens: 0.63 mV on the joined 10.3 fF when rst opens with dcg on, and 1.1 mV on the sense node alone when dcg opens with rst on. An auto-zero taken before a switch opens therefore does not store that offset, as in a real pixel. The photodiode fills to `packet` while sel is low. A tx pulse with dcg high moves the packet under the sense gate, where it couples onto the joined node without being destroyed (15.5 uV/e-). A tx pulse with dcg low moves the same packet on to the sense node (46.8 uV/e-). Transfers have a 10 ns time constant, so a 100 ns pulse moves the whole packet. Both nodes carry a 10 fS leak to the reset level, which defines them at DC. The follower (w=1u l=0.5u), the row select (w=2u l=0.45u) and the column bias (w=2u l=2u, gate on vbn) are sg13_hv_nmos on avdd.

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

comp_noise holds the comparator in conversion at the operating point of a crossing: the plate on a quiet column source, the ramp from a quiet source, az, preset and cal_sel low, and each gate held at its follower's level through 1 Tohm, so the auto-zero loop is closed at DC and open above a few hertz. The holds are bench parts and carry `noisy=0`. An AC run gives the first stage's gain from the column at 1 kHz (`gain`) and its -3 dB corner (`band_khz`). The `.noise` density at `out` from 1 kHz to 1 GHz is referred to the column through that gain, `conversion_noise_uv` is its integral, and `comp_noise_uv` is the integral after the correlated double sample, weighted by 4 sin^2(pi f T) with T = 20 us. The run stops with an error when the density at 1 kHz is not above that at 10 kHz (`flicker_ratio`, the MOS devices' flicker noise) or when an rppd beside an ideal resistor of about its value makes less than half its noise (`rppd_noise_ratio`). `tail_margin_v` is avdd less the tail node at the reset level.

comp_delay measures the decision delay and the lead that a window needs, one conversion a run. After an auto-zero the ramp falls 10 mV below the crossing, as the last conversion left it, then jumps to `lead` above it with preset high for 50 ns, holds for a clock and falls at the slope of gain 1 (19.56 mV/us) or gain 4 (4.89 mV/us), through the real load's 4 kohm and 10 pF. Each line gives the lead, the peak that the input reaches above the crossing through the load's pole (`peak_mv`), cmp one clock after preset (`held`) and the time from the input's crossing to the fall of cmp (`delay_ns`). The longest lead gives the steady-tracking delay.

comp_row converts a row in normal mode and a row in gain mode through bramp_ctrl in d_cosim (image build/rtl/comp_row.vvp, sequencer mode `BENCH_COMP_ROW`), with the clock, controls and ramp DAC of comp. The DAC's full scale is 1 V at gain 1 and 0.25 V at gain 4, where a switch adds rppd in parallel with the load for 1 kohm. The pixel lines carry no pixel in this mode, but a state from 0 to 7 that a bench source turns into the column level, so the reset level steps by `ktc_sign` x 5 sigma from its auto-zero level two clocks before the reset window: 0.63 mV x 0.843 for the low-gain reads and 0.93 mV for the high-gain reads. The eight windows are:

| Window | Read | Gain | Start code, codes | Lead |
|---|---|---|---|---|
| 1 | normal row, low-gain reset | 1 | 975, 64 | 16 codes less the offset |
| 2 | normal row, low-gain signal, 60 mV | 1 | 975, 110 | full ramp, 77 codes |
| 3 | normal row, high-gain reset | 1 | 983, 64 | 24 codes less the high-gain offset |
| 4 | normal row, high-gain signal, 150 mV | 1 | 830, 64 | 24 codes |
| 5 | gain row, low-gain reset | 1 | 975, 64 | 16 codes less the offset |
| 6 | gain row, low-gain signal, 100 mV | 1 | 881, 64 | 24 codes |
| 7 | gain row, high-gain reset after an auto-zero at gain 4 | 4 | 1023, 128 | 64 codes less the offset |
| 8 | gain row, high-gain signal, 12 mV | 4 | 1023, 160 | full ramp, 113 codes |

For each window the staircase's crossing of the stored difference is found, and the crossing of the line through the settled codes three steps before and four after it, so that the delay does not depend on where the crossing falls within a step. `lost_crossings` counts the windows in which cmp is not high at the crossing or does not fall before the window closes (plus the synchroniser's two clocks). `delay_difference_lsb` is the largest difference of delay, in 50 ns codes, between windows 1, 4, 5 and 6 and the full ramp of window 2, and between window 7 and the full ramp of window 8. `normal_hg_reset_difference_lsb` gives window 3 against window 2 on its own, and `delay_gain1_ns` and `delay_gain4_ns` are the full ramps' delays.

## Results

Schematic with estimated wire loads. comp_row, comp_noise, stability and noise are from the sign-off run of .ci/run in a clean clone of this revision, comp from `signoff sim signoff/bramp.toml comp --corner tt,ss_cold,ff_hot` on this revision, and comp_delay from `signoff sim signoff/bramp.toml comp_delay --corner tt,ss_cold,ff_hot -j 3` on this revision.

| Figure | Bench | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| cal_trial1_mv to cal_trial5_mv (input at each decision) | comp | -1.29, +1.33, -1.27, +1.33, -1.27 | -1.20, +1.46, -1.14, +1.46, -1.14 | -1.31, +1.30, -1.30, +1.30, -1.30 |
| cal_trim_code, cal_decision_ok | comp | 10, 1 | 10, 1 | 10, 1 |
| setup_clocks, az_clocks, az_start_clocks | comp | 3.00, 11.0, 14.0 | 3.00, 11.0, 14.0 | 3.00, 11.0, 14.0 |
| hold_clocks, ramp_hold_clocks | comp | 3.00, 3.04 | 3.00, 3.04 | 3.00, 3.03 |
| plate_error_mv (plate from vcal as az rises) | comp | 0.23 | 0.34 | 0.26 |
| az_settle_mv (ramp move after az_start) | comp | -0.021 | -0.027 | 0.012 |
| offset_mv, including the lag behind the 2 mV/us slope | comp | -0.44 | -0.32 | -0.43 |
| delay_ns (staircases) | comp | 356 | 320 | 377 |
| cm_fall_v (largest input fall) | comp | 0.909 | 0.902 | 0.916 |
| current_ua (avdd) | comp | 21.5 | 21.4 | 21.6 |
| comparator_pix_phase_margin_deg, comparator_column_phase_margin_deg (auto-zero loop, bench source and bench pixel's column on pix) | stability | 78.3, 84.4 | 80.2, 85.1 | 72.5, 79.3 |
| comp_noise_uv (after CDS, T = 20 us) | comp_noise | 34.7 | 27.7 | 42.2 |
| conversion_noise_uv (one conversion) | comp_noise | 26.2 | 20.9 | 31.7 |
| band_khz, gain | comp_noise | 180, 27.5 | 176, 30.4 | 190, 24.7 |
| tail_margin_v (at the reset level) | comp_noise | 0.86 | 0.25 | 1.48 |
| ramp_noise_uv over the comparator's band | noise | 34.8 | 31.7 | 35.8 |
| steady-tracking delay at gain 1, ns (clocks) | comp_delay | 352 (7.0) | 319 (6.4) | 369 (7.4) |
| steady-tracking delay at gain 4, ns (clocks) | comp_delay | 380 (7.6) | 356 (7.1) | 377 (7.5) |
| settled lead at gain 1, mV (largest lead tried that missed) | comp_delay | 6.4 (2.6) | 6.1 (2.3) | 10.6 (6.7) |
| settled lead at gain 4, mV | comp_delay | 7.3 (3.4) | 7.2 (3.3) | 7.5 (3.5) |
| lost_crossings, +5 and -5 sigma | comp_row | 0, 0 | 0, 0 | 0, 0 |
| delay_difference_lsb, +5 and -5 sigma | comp_row | 0.057, 0.034 | 0.140, 0.144 | 0.147, 0.077 |
| normal_hg_reset_difference_lsb, +5 and -5 sigma (window 3 from 983, counted in delay_difference_lsb) | comp_row | 0.013, 0.034 | 0.104, 0.037 | 0.014, 0.017 |
| delay_gain1_ns, delay_gain4_ns (full ramps, staircase) | comp_row | 346 to 347, 365 to 366 | 320 to 321, 330 to 332 | 364 to 365, 363 to 365 |
| wall time of a run (min) | comp_row, in the sign-off run | 2.7 to 3.3 | 3.0 to 3.3 | 3.0 to 3.3 |

The settled lead is the smallest peak lead in comp_delay at which the delay lies within 25 ns (0.5 LSB) of the longest lead's, so it lies between the two values given. cmp was high one clock after preset in every conversion of comp_delay, down to a peak lead of 0.4 mV, so the comparator is always armed and the lead only decides whether the delay has settled. Every trim decision is right with 1.14 to 1.46 mV at the input. The gain-4 delays of comp_row are shorter than those of comp_delay because its ramp is a staircase through a four times faster pole. comp_noise takes 1 to 2 s a run.

## Design failures

- The first auto-zero loop had 300 fF of fixed compensation on `out`, and decisions took 360 to 520 ns. `out` rested near the pixel-side gate plus one threshold, about 0.9 V above its trip level and dependent on the common mode. The compensation is now switched in only during az, and a small diode clamp holds `out` near its trip level, which brought the delay to about 60 ns.
- With the tail as a plain copy of ibias, the tail had 0.47 V across it at the ss_cold reset level and needs about 0.55 V. A local low-overdrive bias diode now feeds the tail, which leaves 0.51 V across a device that saturates near 0.25 V.
- The operating point failed with az low at time zero, because the input gates float at DC. A bench must assert az from time zero, or define the gates with a shunt on every node when az comes from the logic, or the failed operating point turns into a transient one with undefined gate charge.
- With the bench's 1 Tohm shunt on every node, the pixel's sense node drooped by about 1 mV a microsecond and the column followed at 0.76 mV/us. That cancelled most of the 1 mV/us offset slope, and cmp never flipped in its window (comp at ss_cold). The comp bench now uses 10 Tohm, which leaves about 0.1 mV/us. At 100 Tohm the operating point failed at tt and ff_hot. At ff_hot the column still drooped by 0.8 mV/us with 10 Tohm, from the pixel model's own leakage at 85 C, so the slope is now 2 mV/us.
- The first deck of the RTL-driven bench took 4 min 42 s at ss_cold, against 73 s for the deck with a voltage-source sequence. An sg13g2_buf_8 on a clock that only the logic reads and a 1 ns step bound were most of it. Without the clock buffer and with a 2 ns step bound, a run takes under 2 minutes. A 5 ns bound already agreed with a 1 ns run within 3 uV on the cal inputs and 2.5 ns on the delays (ss_cold).
- An instance parameter written as `packet_lg={packet_lg}` evaluated to NaN and made the whole operating point fail, with a singular-matrix warning on an unrelated node. Deck parameters now have names of their own.
- The pixel sense node floats at DC while reset is off, which made the matrix singular. A 10 fS leak to avdd defines it and moves the node by under 20 uV in a 5 us read.
- The first quiet stage kept the 1/64 diode clamp, scaled to the long load (w=0.3u l=19.2u). At 10 uA that device is far in strong inversion, so `out` rose about 1 V above trip and stood at half of that with 14 mV of overdrive, and a window with a 16-code lead decided 30 ns late against a full ramp (comp_delay, tt). The clamp now hangs from a replica at the trip level, and the stage settles onto it within about 10 mV of lead.
- With the replica clamp at a quarter of its replica's current and a second stage as large as the load, the trim search read a 1.3 mV input wrong (comp, tt). The 1 V step of the search drives `out` onto its clamp, and the weak clamp and the large second-stage gate brought it back too slowly for the sample 8.5 clocks later. The clamp now runs at half its replica's current and the second stage at a quarter of the load.
- The larger pair and input capacitors left the auto-zero loop 38.7 degrees of margin at ss_cold with the first cut's 300 fF and auto-zero switches of w=0.5u. The switches' on-resistance into the gates was the second pole. Switches of w=1.5u and 800 fF of compensation gave 57.5 to 60.5 degrees at the three corners.
- At ss, -40 C and 3.0 V with bcs passives the auto-zero loop had 48.4 degrees of margin (stability bench, crossover 5.8 MHz). bramp_bias sets ibias with rppd, so the low-resistance corner raises every current of the comparator. The followers' levels rise with it, the NMOS auto-zero switches, whose gates are at avdd, are left with little overdrive (30 kohm at that crossing against 12 kohm at ss_cold), and the second pole at the gates slows. rppd bcs alone gave 50.7 degrees and cap bcs alone 57.4. The crossings had last been run before the comparator was made quiet. On copies of the stability bench's comparator decks at that crossing, 1.2 pF of compensation gave 55.4 degrees with the crossover a quarter lower everywhere, auto-zero switches of w=3u 53.8, and a PMOS beside each auto-zero switch 57.3 with ff_hot left at 57.4. 15 kohm of rppd in series with the 800 fF gives 65.7 degrees there and 72.4 or more at every other corner and crossing, and 11 clocks of auto-zero after a 240 mV step of the ramp input store within 3 uV of the level reached after 3 us at tt, ss_cold_bcs and ff_hot, against up to 17 uV before.
- A preset source of 20 uA could not lift `out` from the floor that a 62 mV column step leaves onto its clamp within the clock, and the normal mode's high-gain reset decided 117 ns early (comp_row, tt). A plain switch to avdd strong enough for ss_cold lifted it so far at tt that the same window decided 25 ns late, and one sized for tt lost the crossing at ss_cold. A 30 uA copy of the local bias serves every corner.
- Held on the mirror diode through a plain switch during all of the trim search, the 1.2 pF slowed the mirror after each 1 V step, and at ss_cold every trial read high. Held through a long switch (w=0.5u l=20u) the capacitor kept the auto-zero loop's margin, but that switch's channel charge reached the mirror diode while the gates were being stored and left an offset of several millivolts. Through 100 kohm of rhigh it did not settle within az and pulled `out` down as az fell. The capacitor now follows the mirror diode through a short switch and 25 kohm of rhigh while az is high and floats during the rest of the search.
- With followers of w=8u, the wide pair's small gate-source voltage left the pair about 0.17 V across it at the bottom of the range, and the trim search read +1.3 mV as low at ff_hot. Followers of w=2u raise the reset level by about 0.1 V, which leaves the tail 0.25 V at ss_cold.
- Two dc paths for the input gates were tried for a plain deck of the top cell (a reverse-biased dantenna and dpantenna on each gate, and a dantenna on the compensation plate, which also floats while az is low). The operating point then converged at ss_cold but still fell back to a transient one at tt and ff_hot, so the comp bench and the logic bench keep their `.ic` and shunt.
