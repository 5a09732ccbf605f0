# Logic: bramp_ctrl and its co-simulation

## Design

bramp_ctrl holds the ramp code, the thermometer decoder and the trim search. Every output is a register. The thermometer lines and the binary LSBs are decoded from the next code and registered with it, so `therm`, `bin` and `code` always change on the same clock edge. The latch drivers retime them once more on the DAC clock, so the ramp moves one clock after `code`.

The comparator decision `cmp` is asynchronous and passes through two flip-flops before the search reads it. A command is taken only while `busy` is low, and `cal_start` wins over `az_start`, which wins over `ramp_start`. A ramp stops at code 0 or 1023 instead of wrapping.

The auto-zero sequences follow the comparator's timing rules (Column comparator and pixel model, Control). The plate is on its level before `az` rises, `az` lasts long enough for the ramp and the auto-zero loop to settle, and neither the plate nor the ramp moves for HOLD_CLOCKS after `az` falls. After `az_start`, `busy` stays high through that hold, so no command can move the ramp or the plate early.

`preset` is high for exactly the first clock of every ramp command that runs, the clock in which `code` holds `ramp_from`. The comparator then holds its first stage's output at its clamp, so that every conversion leaves the clamp along the same path whatever the last one left behind. A ramp command with `ramp_count` = 0 only moves the code and raises neither `busy` nor `preset`, and `preset` stays low through auto-zero and the trim search. Note that the latch drivers put `ramp_from` on the ramp half a clock after `preset` rises, and the ramp then settles with its output pole (53 ns at ss), so after a jump from far below its crossing the ramp has not passed it when `preset` falls. A window that has no auto-zero before it must therefore have its ramp parked at its first code beforehand (see Bench sequencer).

| Port | Dir | Width | Use |
|---|---|---|---|
| clk, rst_n | in | 1 | 20 MHz clock, asynchronous active-low reset |
| cal_start | in | 1 | starts the trim search |
| az_start | in | 1 | auto-zero at `ramp_from` with the plate on pix |
| ramp_start, ramp_down | in | 1 | `ramp_start` starts a ramp from `ramp_from`. `ramp_down` sets its direction (1 for down) and is read in every clock of the ramp, so it must be held until `busy` falls |
| ramp_from, ramp_count | in | 10 | first code and number of steps |
| gain_select | in | 1 | gain for the next auto-zero, 1 for gain 4 |
| cmp | in | 1 | comparator decision, asynchronous |
| therm, bin | out | 31, 5 | `therm[k]` is 1 when `code[9:5] > k`, `bin` is `code[4:0]` |
| trim | out | 5 | trim code |
| az, cal_sel, cal_low | out | 1 | comparator auto-zero and plate select |
| preset | out | 1 | comparator preset, high in the first clock of every ramp that runs |
| gain | out | 1 | load at gain 4 when 1, taken from `gain_select` with `az_start` |
| code | out | 10 | current code, for the column counters |
| busy, cal_done | out | 1 | status |

| Parameter | Default | Use |
|---|---|---|
| AZ_CLOCKS | 14 | length of `az` after `az_start`, which covers the ramp's settling after a jump from code 0 to 959 |
| HOLD_CLOCKS | 3 | clocks from the fall of `az` to the first move of the ramp or the plate, at least 2 |
| TRIM_SETUP_CLOCKS | 3 | clocks with the plate on vcal and the new trim code before `az` rises in a trial |
| TRIM_AZ_CLOCKS | 11 | length of `az` in each trim trial |
| TRIM_SETTLE_CLOCKS | 8 | ramp settling before the decision, counted from the driver retiming |

The trim DAC settles from the start of a trial to the fall of `az`, which is TRIM_SETUP_CLOCKS + TRIM_AZ_CLOCKS = 14 clocks (700 ns). The vbp time constant is about 120 ns at ss, so the largest step of the search (8 codes, 4.3% of full scale) has settled to about 0.01% when the comparator stores full scale.

After reset the code is 0, `trim` is 16 and `az`, `preset`, `cal_sel`, `cal_low`, `gain`, `busy` and `cal_done` are 0.

## Command timing

Clock counts are from the edge E0 that samples the command.

| Command | Edge | Outputs |
|---|---|---|
| ramp_start | E0 | `code` = `ramp_from`, `busy` = 1, `preset` = 1 (with `ramp_count` = 0 only the code moves) |
| | E1 | `preset` = 0 |
| | E1 to EN | one step a clock, down while `ramp_down` is 1, N = `ramp_count` |
| | EN | `busy` = 0, the last code is held |
| az_start | E0 | `code` = `ramp_from`, `gain` = `gain_select`, `az` = 1, `cal_sel` = 0, `cal_low` = 0, `busy` = 1 |
| | E14 | `az` = 0 |
| | E16 | `busy` = 0, the next command can move the code at E17 at the earliest |
| cal_start | E0 + 28k | trial k (0 to 4): `trim` = kept bits with bit 4-k set, `code` = 1023, `gain` = 0, `cal_sel` = 1, `cal_low` = 0 |
| | E3 + 28k | `az` = 1 |
| | E14 + 28k | `az` = 0 |
| | E17 + 28k | `code` = 3, `cal_low` = 1 |
| | E26 + 28k | first synchroniser flip-flop samples `cmp` |
| | E28 + 28k | bit 4-k is kept if the sample was 1, and the next trial starts |
| | E140 | `cal_done` = 1, `busy` = 0, `code` = 1023, `cal_sel` = 0, `cal_low` = 0 |

The ramp needs about 10.5 clocks after a jump from code 0 to 959 to come within 0.1 mV of its level at ss (half a clock of driver retiming and 9.2 time constants of the 53 ns output pole). AZ_CLOCKS of 14 leaves the auto-zero loop 3 more clocks to follow the last of it.

The search samples `cmp` nine clocks after `code` steps to 3, which is 8.5 clocks (425 ns, eight output time constants at ss) after the latch drivers move the ramp. A kept bit means that the ramp fell less than vcal, so full scale was low and the set bit raises it. Because the step ends at code 3 and not 0, the decision threshold lies half a trim step above vcal and the search rounds to the nearest code.

## Unit testbench

rtl/tb_bramp_ctrl.sv drives bramp_ctrl against a model of the DAC and comparator. The model puts the ramp at FS x code / 1023 one clock after `code`, with FS = 4 / (1 + 0.0054 (16 - trim)) x 0.25 V times a gain error, and compares the ramp and plate movements since the end of auto-zero. FS follows a change of `trim` with a first-order lag of 150 ns, the vbp time constant at ss with some margin, so a trial that stores full scale too early decides on a stale level.

It checks the reset values and reports any unknown output, decodes every code of a full ramp up, checks a windowed ramp down and the stop at code 0, and checks `az_start` with a ramp command already waiting as `az` falls. It then runs the search for 121 gain errors from 0.85 to 1.15, for the same gains in an order that makes every search start from the far end of the trim range, and for gains that put each code's decision 0.15% above and below vcal, each after a search that ended at a rail. Each search must end on the code that the code-3 rule gives, with full scale within ±0.3% of vcal inside the trim range. The one exception is a decision within 0.1% of vcal, where the neighbouring code is accepted and full scale must be within ±0.4%. Each trial must hold `az` for TRIM_AZ_CLOCKS and the end code for at least 11 clocks.

A monitor checks the comparator's timing rules on every clock, whatever the sequence. Another holds `preset` on every clock to the clock in which `busy` rises without `az` or `cal_sel`, which is the first clock of a ramp that runs, because every command leaves `busy` low for at least one clock before the next is taken. It therefore covers the ramp that waits through the auto-zero hold as well as those that the tasks start, and a preset that lasts two clocks, comes during an auto-zero or a trial, or is missing on a single window is a failure.

| Rule | Minimum (clocks) |
|---|---|
| plate unchanged before `az` rises | 2 |
| `az` high | 10 |
| from the last code change to the fall of `az` | 11 |
| neither plate nor code moves while `az` is high, except on its rising edge | |
| neither plate nor code moves after `az` falls | 2 |

With the trial shortened to 1 clock of setup and 10 of `az` (550 ns from the trim change to the store, against 500 ns in the first cut), the same testbench reports 1812 failures, among them a search that ends on code 16 where 15 is right (full scale 0.45% high).

The testbench prints `failures = N` and `reset_unknowns = N` for the logic rows. tests/test_logic_faults.py applies each preset patch to a copy of rtl/ and requires a failure. The second patch raises `preset` only when the ramp jumps, so it is missing on the one window of the testbench that starts at the code the ramp already holds.

| Result | Value |
|---|---|
| failures | 0 |
| reset_unknowns | 0 |
| failures with tests/faults/trim_decision_inverted.patch applied | 551 |
| failures with tests/faults/preset_held_two_clocks.patch applied | 8 |
| failures with tests/faults/preset_missing_on_a_jumpless_start.patch applied | 2 |
| run time | 2 s |

## Bench sequencer

benches/sequencer.sv contains the bench-only sequencer, a column counter and the top module `bramp_bench_top` that ngspice loads through d_cosim. The mode is chosen when the image is built (`BENCH_FUNCTION`, `BENCH_GAIN`, `BENCH_CALIBRATION`, `BENCH_RAMP`, `BENCH_FINE`, `BENCH_POWER` or `BENCH_COMP`). A power-on counter asserts `rst_n` at 1 ns and releases it on the seventh clock edge.

The column counter has its own two-flip-flop synchroniser. In each conversion window it latches `code` at the first clock where the synchronised `cmp` falls after it has been seen high in that window, because `cmp` can still be low from the previous window for the first few clocks. The latched code goes to the window's output register on that clock, so a run can end soon after its last crossing. A window without a crossing reads as its last code, stored as the window closes. The CDS code of a read is the reset code less the signal code.

Function mode reads one exposure at both gains, and gain mode reads it with the high-gain read at gain 4. The steps follow each other as the sequencer sees `busy` fall, so their clock counts follow the timing of `az_start` in bramp_ctrl.

| Step | Function mode | Gain mode |
|---|---|---|
| pixel reset | `pix_sel`, `pix_dcg` and `pix_rst` = 1 for 2 clocks, then `pix_rst` = 0 for 2 clocks | same |
| auto-zero | `az_start` at AZ_CODE (959), gain 1, `az` held 14 clocks | same |
| low-gain reset | RESET_CODES (64) down from AZ_CODE + RESET_LEAD (975) | same |
| low-gain transfer | `pix_tx` = 1 with `pix_dcg` = 1 for 2 clocks, then 4 clocks of settling | same |
| low-gain signal | SIGNAL_CODES (64) down from `lg_start` | same |
| sense-node reset | `pix_rst` = 1 for 4 clocks with the ramp parked at 983, then `pix_dcg` = 0 for 4 clocks, `pix_rst` staying 1 | `pix_rst` = 1 for 1 clock, then `az_start` at 959 with gain 4 and `pix_dcg` = 1, then `pix_dcg` = 0 for 2 clocks, `pix_rst` staying 1 |
| high-gain reset | RESET_CODES (64) down from AZ_CODE + HIGH_RESET_LEAD (983) | FINE_RESET_CODES (128) down from AZ_CODE + FINE_RESET_LEAD (1023) |
| high-gain transfer | `pix_tx` = 1 with `pix_dcg` = 0 for 2 clocks, then 4 clocks of settling | same |
| high-gain signal | SIGNAL_CODES (64) down from `hg_start` | FINE_SIGNAL_CODES (128) down from `hg_start` |

Each conversion window opens on the clock that loads its ramp command, one clock before `preset`, and closes WINDOW_TAIL (3) clocks after its ramp ends, on the clock that starts the next pixel step.

A reset window leads the auto-zero level by the comparator's clamp referred to its input (about 9 mV), five sigma of the reset level's kTC spread about that level (0.93 mV rms at the column for the sense node alone) and the overdrive that the comparator needs to rise. At gain 1 that is 16 codes (15.6 mV), and at gain 4 it is 64 fine codes (15.6 mV), where 16 fine codes (3.9 mV) lost about 0.4 % of high-gain reads. The normal mode's high-gain reset carries the sense node's own kTC about the low-gain auto-zero level and leads by 24 codes, because 16 left its delay 0.58 LSB off a full ramp's at ff_hot with the offset 5 sigma up. The window lengths cover the lead and the comparator's delay in steady tracking, 6.4 to 7.6 clocks with the two synchroniser clocks after it (Column comparator and pixel model, section Results).

In the sensor a signal conversion starts at its read's reset start code and runs to code 0. The function benches shorten it instead, and start each signal window a lead above its expected crossing with the plusargs `+lg_start=N` and `+hg_start=N` in `sim_args` (24 codes at gain 1 and 64 fine codes at gain 4). LG_START and HG_START default to 900 and can also be set at build time (`-DLG_START=...`).

The high-gain reset window in function mode is the one window with no auto-zero before it. Its ramp comes from the end of the low-gain signal window, far below its crossing, and the latch drivers and the output pole bring it to its first code only after `preset` has fallen. With the ramp moved in the window's own first clock (function bench at tt, extracted array, on the revision that added `preset`), `cmp` rose with `preset`, fell back for about 110 ns and rose again, and the column latched code 972 instead of about 955, a CDS error of 18.7 LSB. The sequencer therefore moves the ramp to the window's first code with a ramp command of no codes as the sense-node reset starts, 8 clocks before the window, which leaves a jump from code 0 about seven output time constants at ss.

| Parameter | Default | Use |
|---|---|---|
| AZ_CODE | 959 | auto-zero code at both gains |
| RESET_LEAD, RESET_CODES | 16, 64 | reset window at gain 1 |
| HIGH_RESET_LEAD | 24 | lead of the normal mode's high-gain reset window |
| SIGNAL_CODES | 64 | signal window at gain 1 |
| FINE_RESET_LEAD, FINE_RESET_CODES | 64, 128 | reset window at gain 4 |
| FINE_SIGNAL_CODES | 128 | signal window at gain 4 |
| WINDOW_TAIL | 3 | clocks from the end of a ramp to the close of its window |
| PIXEL_RESET_CLOCKS, PIXEL_SETTLE_CLOCKS | 2, 2 | pixel reset before the first auto-zero, and the sense node's settling after dcg opens in gain mode |
| SENSE_RESET_CLOCKS, SENSE_SETTLE_CLOCKS | 4, 4 | sense-node reset in function mode, with the ramp parked |
| RESET_WINDOW | 32 | reset staircase of the comp mode, from AZ_CODE + RESET_WINDOW / 2 |

| Mode | Sequence |
|---|---|
| calibration | code 0 from reset, search from edge 9, `cal_done` at edge 149, then code 1023 is held |
| comp | auto-zero at 959 from code 0 (edges 17 to 31), 150 quiet clocks for the offset slope, staircases of 32, 80 and 78 codes down from 975, 700 and 80, then the trim search |
| ramp | code 448 from edge 9, ramp up 128 codes at edges 26 to 153, then down 128 codes from 576 to 448 |
| fine | auto-zero at gain 4 at code 576, then 128 codes down from 576 |
| power | ramps down from 1023 over 1023 codes, restarting every 1025 clocks |

### Port order

ivlng passes at most 32 bits a port, so the top module has one input vector and four output vectors. ngspice lists the bits of all output ports in port order, MSB first, which gives one 92-node list.

| Nodes | Port | Signals, MSB first |
|---|---|---|
| 1 to 2 (inputs) | inputs[1:0] | clk, cmp |
| 1 to 31 | therm_out[30:0] | therm30 ... therm0 |
| 32 to 52 | select_out[20:0] | bin4 ... bin0, trim4 ... trim0, az, preset, cal_sel, cal_low, gain, pix_sel, pix_rst, pix_tx, pix_dcg, cal_done, window_open |
| 53 to 72 | lg_codes[19:0] | lg_reset9 ... lg_reset0, lg_signal9 ... lg_signal0 |
| 73 to 92 | hg_codes[19:0] | hg_reset9 ... hg_reset0, hg_signal9 ... hg_signal0 |

## Building

`make rtl` builds build/rtl/function.vvp, gain.vvp, calibration.vvp, ramp.vvp, fine.vvp, power.vvp, comp.vvp and tb_bramp_ctrl.vvp with Icarus. `make rtl-test` runs the unit testbench and fails on any failure or unknown output. A deck loads an image with

    .model ctl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ramp.vvp"] delay=100p

## Co-simulation bench

benches/cosim.sp runs the ramp image. The clock comes from a pulse source through 100 Ω and an sg13g2_buf_8 at dvdd with 200 fF of wire, and that net feeds the adc_bridge (threshold dvdd/2). Eighteen outputs (therm16 to therm12, bin, trim, az, cal_sel and cal_low) leave through dac_bridges with 0.2 ns edges into sg13g2_buf_1 cells at dvdd, and the others stay digital. `cmp` is held low through 1 kΩ.

| Figure | Meaning | Expected | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| first_therm_edge_us | therm14 rises at code 480 | 2.90 | 2.9006 | 2.9007 | 2.9005 |
| therm_step_clocks | clocks from therm14 to therm15 | 32 | 32 | 32 | 32 |
| clock_to_select_ns | clock edge to buffered therm14 | under 1 | 0.297 | 0.334 | 0.270 |
| bin0_period_ns | mean bin0 period over 63 periods | 100 | 100 | 100 | 100 |
| bin0_rises | rising edges of bin0 | 64 | 64 | 64 | 64 |
| trim_code | trim read back from the buffers at the end | 16 | 16 | 16 | 16 |
| stuck_selects | az, cal_sel or cal_low high, or therm13 low, at the end | 0 | 0 | 0 | 0 |

A run takes 2 minutes for 8.2 µs at each corner.

## Place and route

bramp_ctrl is taken from RTL to a routed block by the stock OpenROAD-flow-scripts on ihp-sg13g2. `make flow` runs flow/run.sh, which calls the flow's own Makefile with flow/config.mk and keeps every work folder under build/flow/. Synthesis reads the SystemVerilog with Yosys's built-in read_slang (`SYNTH_HDL_FRONTEND = slang`). The flow runs on one thread (`NUM_CORES=1`). The script fails with a message when FLOW_HOME, yosys, openroad, sta or klayout is missing.

| Setting | Value | Reason |
|---|---|---|
| CORNERS | slow fast | repair and timing at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty of the platform |
| DIE_AREA, CORE_AREA | 160 um square, core 120 um square at 20 um | the platform's power ring needs a core of at least 100 um and 20 um around it |
| MAKE_TRACKS | pitch 0.48 um in x and 0.42 um in y on Metal1 to Metal5 | the platform's tracks miss the cell grid (0.48 um sites, 3.78 um rows) |
| FASTROUTE_TCL | layer adjustment 0.3 on Metal2 to Metal5 | |
| CELL_PAD_IN_SITES_DETAIL_PLACEMENT | 1 | a free site beside each cell eases pin access on Metal2 |
| CTS_CLUSTER_SIZE | 8 | the Liberty fanout limit of 8 holds on the clock too |
| CTS_BUF_DISTANCE | 50 um | buffers the tree's trunk, so that the root drives at most 8 |
| HOLD_SLACK_MARGIN | 0.1 ns | |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | no decap cells |
| PRE_DETAIL_ROUTE_TCL | fill_before_route.tcl | fillers are placed before detailed routing, so the router's count covers them |

The constraints are in flow/bramp_ctrl.sdc.

| Item | Constraint |
|---|---|
| clk | 50 ns (20 MHz), 0.2 ns uncertainty |
| synchronous inputs | input delay 10 ns (20 % of the period), driven by sg13g2_buf_4 |
| outputs | output delay 10 ns, 20 fF load |
| rst_n, cmp | asynchronous: input delay 0, a 50 ns maximum delay from the port without clock latency, no hold or removal check |
| derate | 0.95 early and 1.05 late on cells and nets |

After the flow, flow/figures.tcl opens the final database in OpenROAD with the slow, fast and typical Liberty and the flow's own SPEF, sets the derate again and prints the figures. route_violations is the number of the detailed router's markers kept in the final database. Each slack is the worst of the slow and fast corners, and a comment line names the corner. Power is taken at the typical corner (1.20 V, 25 C) with every input at an activity of 0.1 of the clock and a duty of 0.5, propagated through the logic. The figures are written only when every one of them was computed. A failed step, a missing file or a time-out (20 minutes for the flow, 5 for the figures) makes the script exit non-zero without printing any figure.

The flow bench of the revision that added the preset output (`signoff sim signoff/bramp.toml flow --corner tt`, one core, 169 s with two simulations running beside it) printed:

| Figure | Value | Limit |
|---|---|---|
| route_violations | 0 | at most 0 |
| setup_slack_ns | 37.132 (slow) | at least 0 |
| hold_slack_ns | 0.0933 (fast) | at least 0 |
| slew, capacitance and fanout violations | 0, 0, 0 | |
| power_mw | 0.192 | |
| cells (without fillers) | 612 | |
| core_area_um2 | 14005 | |

The clean-clone sign-off run of the revision before, which added the gain output, gave 647 cells, 0.170 mW and a hold slack of 0.0955 ns. The run before the gain output gave 608 cells and 0.246 mW. The earlier run's cells covered 64 % of the core. It took 4.5 minutes on one core (2.6 minutes in that sign-off run), of which detailed routing took 2.6 minutes and its pin access, which global routing also runs, about 20 seconds each. The worst hold path is a count register's loop at the fast corner, with the 0.2 ns uncertainty counted. `make lvs` of the flow fails as installed and is not run.

## Design failures

Output vectors wider than 32 bits reached ngspice as constant zeros through ivlng, without any warning. The outputs were split into ports of at most 32 bits, which ngspice concatenates in port order.

ngspice lowercases the strings in `sim_args`, so an image named RAMP.vvp was not found in a plain ngspice run, and ngspice then sometimes hung instead of stopping. The images and plusargs now have lowercase names. signoff links the image into the run folder under a lowercase name of its own, but plusargs still arrive lowercased.

The asynchronous reset never fired in Icarus when `rst_n` started at 0, because a variable initialised to 0 makes no falling edge, so every output was unknown until the first clock. The bench wrapper now drives `rst_n` low at 1 ns, and the unit testbench starts `rst_n` unknown.

d_cosim and adc_bridge each add 1 ns by default, which put the selects 2.2 ns after the clock. The deck sets `delay=100p` on d_cosim and 10 ps on the adc_bridge.

The first cosim deck buffered all 44 selects and ran `tran 0.2n 8.2u`, which took 7 minutes at tt because the step bounds the largest time step. A 1 ns step brought it to 4 minutes, and buffering only the 18 outputs that are measured brought it to 2 minutes. The standard cells, not d_cosim, set the run time (d_cosim alone runs the same 8.2 µs in under a second).

With the platform's own tracks, pin access of the routed block found 2224 pins and had not finished after 2.5 minutes, against 316 pins in 43 seconds with the tracks on the cell grid. The run was stopped, and MAKE_TRACKS now sets the grid's pitches.

With CTS_BUF_DISTANCE at 100 um, the clock tree's root buffer drove 16 leaf buffers, against the Liberty fanout limit of 8 (the flow's final report listed it, while every slack was met). At 50 um the trunk is buffered, and no pin breaks the limit.

OpenSTA's fanout violation count (`sta::max_fanout_violation_count`) crashed OpenROAD with a segmentation fault when it was the first fanout check of a session. The figures script runs report_check_types first. The crash stopped the script with no figure printed, as intended.
