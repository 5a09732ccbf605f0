Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan and who worked concrete cases through it by reading and arithmetic, and each finding below gives its failing case, its severity, the fix and the test or run that covers it.

Findings
--------

DR1 to DR10 come from the review of the plan. R2-1 to R2-3 come from a second review of the same plan.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - The plan auto-zeroed with vcal low and then stepped vcal to the target, but vcal is one fixed bench level. With the auto-zero on vcal only the ramp side moves, so every trial reads high and the search ends at code 0 (full scale -8%).
     - high
     - The pixel-side plate of the comparator is switched to pix, vcal or avss by cal_sel and cal_low from bramp_ctrl. The auto-zero is taken with the plate on vcal, and the step moves it to avss.
     - calibration bench (fs_calibrated) and the dr-calibration runs
   * - DR2
     - With switched branches added to the reference diode, full scale went as 1/(0.92 + 0.005 code) and fell as the code rose. The rule "keep the bit when full scale is low" then ran to a rail (code 31 at -7.0% or code 0 at +8.7%).
     - high
     - A set bit removes its branch, so full scale rises with the code from -8.0% at code 0 to +8.9% at code 31. The DAC model in the logic testbench uses the same law.
     - calibration bench (fs_calibrated) and the dr-calibration runs
   * - DR3
     - On a falling ramp the latched code falls as the input falls. With the auto-zero at code 960 and a 200 mV signal crossing at code 755, signal less reset gives -205, which is 410 LSB from the right answer.
     - high
     - The CDS code is the reset code less the signal code.
     - known-answer check of the function bench, and the sign test in tests/test_cds.py
   * - DR4
     - Calibrating upward while converting downward needs the input pair to stay linear over about 1.8 V around its auto-zero point. At ss_cold and 3.0 V either pair type has only about 0.75 V in one direction.
     - high
     - The search runs in the conversion direction (auto-zero at code 1023, step to code 3), and the PMOS input pair is reset near 1.6 V. Both modes then move the inputs down by at most 0.95 V.
     - calibration and function benches at ss_cold
   * - DR5
     - At the cost measured for the plan (62 ms per device and simulated microsecond), a circuit of about 800 devices needs about 50 s per simulated microsecond. A row with a mid-scale high-gain read needs 979 clocks (49 µs), about 40 minutes a corner, which is over the 30-minute run limit.
     - high
     - Resets in the function bench use 64 codes and signal conversions 128 codes, each started 64 codes above the expected crossing. A row takes under 500 clocks and about 20 minutes, and full-range conversion is left to the linearity sweep and the model.
     - wall time and longest run that CI records (README)
   * - DR6
     - The planned runs over every corner and sample came to 189 core-minutes. Faults that rerun the model, linearity and calibration rows at every corner added 67, or 32 minutes on 8 cores before DRC, LVS and extraction.
     - medium
     - Faults aim at short rows (phase margin, LVS of the array, logic bench), and the fault that must move a model figure is a separate command run once at tt. The budget is 200 core-minutes with a longest run of 20 minutes.
     - wall time and longest run that CI records (README)
   * - DR7
     - Keeping the bit when below target truncates, which leaves an error of 0 to -1 step (-0.5%) instead of ±0.25%. A decision 3 clocks after the full-scale step also sees the ramp 3.3% short, because the output pole is 53 ns at ss.
     - medium
     - Each trial waits 8 clocks after the step, and the step ends at code 3 instead of 0. The threshold moves by half a trim step, so the search rounds and full scale ends within ±0.3% of vcal.
     - calibration bench (fs_calibrated) and the dr-calibration runs
   * - DR8
     - At ss_cold the overdrive falls to 0.40 V and current mismatch rises to 2.3%·µm, so a 20 µm² unary source gives a carry step of 0.231 LSB at one sigma. Over 248 carries and 8 samples the dnl row then fails with about 12% probability.
     - medium
     - Unary sources have at least 30 µm², and the binary sources are scaled to match (0.19 LSB at one sigma, about 0.6% risk).
     - dnl row, eight mismatch samples at ss_cold
   * - DR9
     - A self-biased bias cell has a stable zero-current state. At -40 C leakage would take about 10 ms to leave it, against the 20 µs of the startup row.
     - medium
     - The bias cell has a start-up device.
     - startup bench at every corner, from a slow avdd ramp that starts at zero (without its start-up device the cell stays at 8 nA, see Design failures, section Reference path)
   * - DR10
     - The noise of the reference diode is mirrored four times into the array, so white noise at full code is about 41 nV/√Hz rather than 25. Ramp noise is then about 100 µV rms with flicker, which still meets the 150 µV stretch goal.
     - low
     - An rppd and cap_cmim filter is placed on vbp, and the noise budget was corrected.
     - noise bench (noise row, an estimate from .noise that includes the filter)
   * - R2-1
     - An auto-zero at ramp code A followed by a reset conversion from A puts the crossing at step 0. The high-gain reset shares that auto-zero and carries about 1.1 mV rms of kTC offset, so in about half of the rows the comparator had flipped before the ramp started.
     - high
     - The auto-zero is taken at code 959, and reset conversions start 16 codes above it (975) with 32-code windows. The crossing then lies inside the window with room on both sides, 15 mV above it against 1.1 mV rms of kTC offset.
     - function bench
   * - R2-2
     - The calibration bench could pass with a search that only ever returns code 16, because R_L and R_vi track and the runs have no mismatch.
     - medium
     - The calibration bench moves vref by a different amount at each corner. The logic testbench also runs 121 searches over gain errors from 0.85 to 1.15 against a model of the DAC.
     - calibration bench (fs_calibrated) and logic bench (logic_bench)
   * - R2-3
     - bramp_ctrl had no command to auto-zero for a pixel row. A bench could drive az from a source, and the function rows would pass with logic that cannot run a row.
     - medium
     - The az_start command holds the ramp at ramp_from with the plate on pix and pulses az for 8 clocks, and ramp_start never changes az. The sequencer of the function bench uses az_start.
     - function bench and logic bench

Review of the first cut
-----------------------

The first cut, as built, was reviewed by one reader who had the specification, the plan, the netlists, the benches and the design notes, and who worked cases by reading and arithmetic. N1 and N2 are the further notes of the same review, which it gave without an ID. Figures in the last column are from single runs of ``signoff sim signoff/bramp.toml BENCH --corner C`` with the extracted array unless the sign-off run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - AR1
     - vbp carries the filter capacitor and the array's gates behind 5.2 kΩ of rppd, a time constant of about 190 ns at ss, and a trial stored full scale 500 ns after its trim bit changed with 4 to 7% of the step still to come. At ss_cold the search ended at code 28 with full scale 0.61% high, where code 27 is right.
     - medium
     - The filter resistor is 1.3 kΩ (about 120 ns at ss on the schematic), and a trial changes the trim code 14 clocks before the auto-zero stores full scale. The calibration bench prints vbp and the ramp top at each store and the part of full scale still to come, at most 0.012% at ss_cold. The logic testbench models the vbp lag and fails a search that stores too early.
     - calibration bench (fs_calibrated): code 27 and 0.040% at ss_cold with the extracted array (sign-off run). The runs of ``make dr-calibration`` with the extracted array: vref ±5% at ss_cold and ff_hot within 0.21%, four mismatch samples at ss_cold within 0.33% (Calibration notes)
   * - AR2
     - The comparator needs the plate on its level 2 clocks before az rises, az held 10 clocks and nothing moving for 2 clocks after az falls. bramp_ctrl moved the plate on the az edge, moved the plate 50 ns and the ramp 75 ns after az fell, and held az 8 clocks after the 0-to-959 jump of az_start. The comp bench checked a sequence of its own from an ideal ramp.
     - medium
     - A trim trial puts the plate on vcal 3 clocks before az, holds az 11 clocks and moves plate and ramp 3 and 3.5 clocks after az falls. az_start holds az 14 clocks and keeps busy 2 clocks longer. The logic testbench checks these rules on every clock, and the comp bench runs bramp_ctrl in d_cosim with the pixel model.
     - comp bench at every corner: decisions at -1.27/+1.33 mV (tt), -1.14/+1.46 mV (ss_cold) and -1.30/+1.30 mV (ff_hot), all right; logic bench (logic_bench)
   * - AR3
     - The dump return drew about 165 µA through 23 kΩ feed and bias resistors, not the 20 µA of its notes, and the power bench printed only the total.
     - medium
     - The feed, bias and level resistors are about 120, 80 and 25 kΩ, so follower and replica carry 20 µA each. The power bench meters each block's avdd pin in its copy of the top cell and checks that the meters add up to the total.
     - power bench at tt: load and dump return 42.6 µA, total 1.547 mW (was 165 µA and 1.950 mW); load bench (return_ua) at every corner and crossing
   * - AR4
     - The pixel model filled two wells and read each at one gain, so no run converted one charge at both gains, and the 1 TΩ shunt of the logic's operating point drooped the 3.42 fF sense node by about 1 mV a µs.
     - medium
     - One packet is read at low gain under the floating sense gate and, after a reset of the sense node with the packet held, at high gain on the sense node. The model's own 10 fS leaks and the bench's shunt are taken off its two charge-holding nodes once the transient starts, so they define the nodes at the operating point only. The function bench prints the gain ratio and the sense node's droop over each window.
     - function bench (gain_ratio, sense_droop_mv)
   * - AR5
     - The startup figure was v(ramp), which the V-to-I loop holds almost whatever ibias is, so a start-up device that never lets go passed while the comparator and op-amp ran at several times their current.
     - medium
     - The figure is the latest time at which full scale, the bias current, the op-amp's supply current or the comparator's supply current leaves 0.1% of its final value. The bench fails when those currents settle outside 6 to 15 µA, 30 to 75 µA and 15 to 40 µA.
     - startup bench (startup) at every corner and crossing: bias 10.1 µA, op-amp 50.5 µA, comparator 25.6 µA at tt, all settled before the 50 µs avdd ramp ends
   * - N1
     - Only the V-to-I loop had a stability run. The dump return's flipped follower, the comparator's auto-zero loop and the bias cell's own loop had none.
     - medium
     - The stability bench cuts each loop in a copy of the netlist and injects voltage and current there. It found the flipped follower at 27° and the bias loop at 36°. The follower's feed capacitor is now 3 pF and the bias core has 0.5 pF, which give 66° and 88° or more with the extracted array.
     - stability bench in the sign-off run at tt, ss_cold and ff_hot (loop_stability, and the project's row bias_stability) and at ss_cold_bcs (the project's row comp_loop_ss_cold_bcs); at the four crossings by ``make crossings`` (Crossings notes)
   * - N2
     - The loop bench loaded iref with a stand-in diode and an ideal 10 pF, the noise bench integrated over 1 kHz to 10 MHz without a reason, and the ramp bench ran only upward while conversions run down.
     - low
     - The loop bench loads iref with bramp_trim and the array. The noise bench measures the comparator's first-stage corner in conversion (its gates held at their auto-zero levels through 1 TΩ) and integrates up to pi/2 times that corner, about 1.3 MHz. The ramp bench runs up and straight back down and holds the worse fit to the ramp_midscale row.
     - loop (phase_margin), noise (noise, stretch) and ramp (ramp_midscale) benches

Review of the signed-off design
-------------------------------

The design as signed off (both configurations SIGNOFF PASS, array drawn and extracted, model and flow built) was reviewed by four readers side by side: circuits and benches, the drawn array and its extraction, the model and the sensor figures against the pixel paper, and the project as a new user meets it. None of the findings broke a row of the specification. Figures in the last column come from single runs of ``signoff sim`` at the corner named, unless the sign-off run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SR1
     - The pixel bench reset its sense node to avdd with the row select's gate on avdd, so the select device dropped 31 mV at reset and the chain's gain rose from 0.695 to 0.848 over the first 0.3 V. That set the measured gain ratio (3.19 against 3.02), the stitch step and the transfer error, which the datasheet put down to the follower.
     - high
     - The sense gate resets 0.45 V below avdd (2.9 V as in the pixel paper leaves the select in triode at ss_cold). From reset to the knee the chain's gain then changes by 0.56 % at tt, 0.98 % at ss_cold and 0.86 % at ff_hot. follower_gain is now chain_gain, and the datasheet says where the step came from.
     - comp bench at tt, ss_cold and ff_hot (column 1.45 to 2.10 V at reset, every decision right); function bench at tt (gain ratio 3.019 from the column steps); tests/test_pixel.py (stored run within 1 % of 3.02)
   * - SR2
     - The read noise was referred through the large-signal high-gain gain (37.9 µV/e- against 32.7 at dark), and its formula sqrt(LSB²/12 + 2σ²) was not what the model's own conversions give.
     - medium
     - Read noise is the standard deviation of the model's own stitched output at zero and at seven charges within one high-gain code, over 20 000 rows each, referred at the gain at dark. The closed form sqrt(LSB²/6 + 2σ²) is held to that Monte Carlo in a test.
     - model bench (read_noise_e, fine_read_noise_e, printed); tests/test_sensor.py
   * - SR3
     - Both sides of model_agreement were built from the same cell currents, so the row could fail only if superposition broke, and the model's nominal ramp fit error at tt was 0.004 LSB against 0.042 to 0.070 LSB on the ramp bench, because switching glitches were not modelled.
     - medium
     - model_agreement stays as locked. The model bench's switching run holds out at the midscale level and measures the charge that the midscale carry puts on out in each direction, beyond the cells' own steps and less that of an idle clock edge, and the clocked ramp adds it through the output pole. The bench also draws 10 000 arrays from each sample's unary sigma and prints the median and 5 to 95 % band of their worst DNL and INL and the yield at 0.8 and 2 LSB.
     - model bench in the sign-off run: matched-cell ramp fit error 0.043 to 0.065, 0.015 to 0.048 and 0.071 to 0.080 LSB against the ramp bench's 0.054, 0.040 and 0.067 at tt, ss_cold and ff_hot; yield 100 % at every corner; doc/plots/model_virtual_tt.png; tests/test_virtual.py, tests/test_dac.py, tests/test_sweeps.py
   * - SR4
     - The stitch error was a percentage with the ratio fitted over 200 to 12 500 e- and the knee interpolated between two pixel instances. At the 18 ke- knee 1.06 % is 192 e-, 1.4 shot-noise sigmas.
     - medium
     - The ratio is fitted on 4000 converted rows across the overlap window (50 to 95 % of the high-gain codes), and the step is the mean over 4000 rows within two low-gain codes of the knee, in e- and in shot-noise sigmas. The pixel paper's figures are cited from its section IV.
     - model bench (stitch_step_e, stitch_step_sigma); tests/test_sensor.py (an expanding-gain pixel with a known step)
   * - SR5
     - Every synthetic pixel of the tests was linear, the stored-run bounds could not tell 3.02 from 3.2, two assertions could not fail, and four planted mutations survived every test.
     - medium
     - An expanding-gain pixel case with a known ratio and step, stored-run bounds of ±1 % around 3.02, the two assertions removed, and a test for each mutation. Each mutation, applied to a scratch copy, was caught (ramp-noise sample shared, ratio from one charge on both the pixel and the sensor side, kTC halved in the model and in the deck, leak sign flipped).
     - tests/test_pixel.py, tests/test_sensor.py
   * - SR6
     - avdd reached every array row through one 1 µm Metal3 strap and one pin, with an estimated drop of 0.18 to 3.0 mV, 0.11 LSB of INL and full scale 0.75 % low, which no run saw because extraction is C only.
     - medium
     - Each row's avdd rail is fed from Metal3 straps at both ends and over the nine column gaps, joined to two Metal4 buses that each carry an avdd pin. layout/avdd_drop.py solves the drawn network with the kit's sheet and via resistances: drop 0.003 to 0.095 mV, INL at most 0.0034 LSB, DNL 0.0023 LSB and full scale at most 0.031 % low, taking the maximum sheet and via resistance.
     - ``make layout`` (the estimate), tests/test_avdd_drop.py, Array layout notes
   * - SR7
     - The array was far below the kit's density minimums (Activ 11.6 %, Metal3 2.2 %), so chip-level fill would drop unsymmetric shapes into the matched grid.
     - medium
     - Fill on the kit's filler layers, on a lattice of the grid's pitch centred on the array, so every active unit sees the same diffusion and poly fill. The array configuration runs the kit's density rules: Activ 36.9 %, GatPoly 15.5 %, Metal1 to Metal5 38 to 50 %, top metals 32 %. The notes say what DRC covers.
     - array configuration (DRC with density, ``signoff run signoff/bramp_array.toml``)
   * - SR8
     - The merged netlist understated unary mismatch by 10 to 20 %, and the merge dropped devices silently and compared lengths as text.
     - low
     - The matching row runs on Magic's per-finger netlist. The merge drops only devices whose terminals all sit on one port net (376 dummies on avdd) and prints them, compares sizes as numbers, and a test checks that every capacitor carries over.
     - array bench (unary_matching, 0.162 to 0.214 % over four samples at tt); tests/test_merge_fingers.py
   * - SR9
     - ``make function`` printed nothing for ten minutes and ended with one key=value line, the plots could not be drawn from its run, and the function plot spent its axis on a dip and put a logic trace on a volt axis.
     - medium
     - The bench's sequencer prints each command with its simulated time into the run's log, and ``make function`` shows those lines as they come and ends with a table of the four codes, the CDS codes and errors, the gain ratio, the worst error against the limit and the blocks that ran extracted. ``make function-plot`` draws the row from that run, with the windows shaded and cmp on a logic axis.
     - ``make function`` (its time is in the README); tests/test_progress.py
   * - SR10
     - The datasheet lacked what an integrator needs: key figures over the corners, pin levels, timing diagrams, power-up order, loading and reference needs, views and a licence.
     - medium
     - The datasheet opens with key figures (minimum, typical and maximum over the corners, written by doc/key_figures.py from the sign-off run), pin tables of bramp and bramp_ctrl, timing diagrams of a row in both modes and of a trim trial drawn from an Icarus run of the logic, the power-up order, ramp-line loading, vref and vcal needs, the views delivered and the known limitations. LICENSE is Apache-2.0, as the kit's.
     - tests/test_key_figures.py; the plain deck of the top cell in tests/cases/plain_top (two runs at tt)

Review of the gain mode
-----------------------

The design with its gain mode was reviewed by reading its circuits, sequence, benches and model, with short single-corner runs: .noise of the comparator and of the pixel chain through it in conversion, comparator runs with the reset level moved after auto-zero, the load bench with mismatch samples, and the model's conversions with the row's own windows. Figures in the last column are from the runs named there, on the schematic comparator and the extracted array.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - GR1
     - The sensor's read noise counted quantisation and the ramp only. The comparator alone gave 2.7 to 3.6 e- after CDS, and with the pixel's follower, select and column bias 3.4 to 4.4 e-, more than the 2.8 e- reported for the gain mode.
     - high
     - The model bench runs .noise of the comparator at its crossing with the bench pixel's chain through it at each corner and gain, with the hold resistors noiseless and no shunt, splits it by device and at 100 kHz, passes each density through the CDS transfer of the row's own interval (3.5 µs at gain 1, 6.7 µs at gain 4) and samples each conversion pair with that variance. Each source's share is printed in e- at the sense node. The comparator was redesigned for noise (QR1 to QR4).
     - model bench in the sign-off run (fine_noise_*_e, fine_read_noise_e, printed; at tt, sample 1, 0.83 e- comparator, 1.98 e- follower, 0.76 e- column bias, 0.11 e- select, 0.27 e- ramp, 3.42 e- in all); tests/test_noise.py (sampled read noise against sqrt(LSB²/6 + the CDS variances))
   * - GR2
     - In gain mode the high-gain reset window started 16 fine codes (3.9 mV) above the auto-zero level while the reset level sits 0.93 mV rms from it, so about 0.4 % of reads lost their crossing.
     - high
     - The gain-4 reset window starts at code 1023, 64 fine codes (15.6 mV) above the auto-zero level, over 128 codes, and the benches' fine signal windows lead their expected crossing by 64 codes over 128. The normal mode's high-gain reset leads by 24 codes, because it carries the sense node's kTC about the low-gain auto-zero level.
     - comp_row bench in the sign-off run at tt, ss_cold and ff_hot with the reset level 5 sigma above and below (comp_row_crossings 0, comp_row_delay at most 0.147 LSB); tests/test_sequencer.py
   * - GR3
     - The bench pixel put the high-gain kTC into the reset target while rst was on, so the gain-4 auto-zero stored it, and the model converted every reset from code 1023 over 128 codes with an ideal comparator.
     - high
     - The pixel takes each kTC offset where its switch opens (the sense node's when dcg opens). The model takes each read's windows from the row, converts only once the comparator has left its clamp along the path of a full ramp (arming leads of 11 mV at gain 1 and 8 mV at gain 4 from the comparator delay bench), and counts the rows that lose a crossing.
     - function_gain bench at tt (sense node 0.989 mV from its zeroed level against 0.9945 mV drawn); model bench (fine_lost_crossings 0); tests/test_noise.py (a 40-code gain-4 lead loses about 3 % of dark rows)
   * - GR4
     - gain_switch was met only without mismatch. With samples the 2 µm by 30.7 µm rppd segments gave 0.007 to 0.295 % at tt, over the row's 0.1 %.
     - medium
     - The load's four segments and the V-to-I resistor's four copies are 10 µm by 153.8 µm (25 times the area, 4.00 kΩ), and gain_switch runs on eight fixed-seed samples at each corner. The datasheet states the ratio's spread and that the sensor fits the ratio for each part.
     - load bench (gain_switch, at most 0.066 % over eight samples at each corner); linearity bench (gain_ratio, 0.040 % at tt)
   * - GR5
     - The top cell reaches no operating point from an integrator's plain deck with az low, because the comparator's ac-coupled gates have no dc path.
     - medium
     - Not fixed. Reverse-biased diodes on both input gates and on the compensation plate made the plain operating point converge at ss_cold only, and were taken out. The quiet comparator's transient operating point now starts without ``.ic``, with the gates at arbitrary levels until the first auto-zero. It stays open (signoff/pending, integrator_deck) and in the datasheet's known limitations.
     - tests/cases/plain_top at tt (operating point fails, transient runs)
   * - GR6
     - ramp_fine_midscale was held at ss_cold for a reason that the project's own ramp runs did not show.
     - low
     - One fine-ramp run at each corner gave 0.028 LSB at tt, 0.033 at ss_cold and 0.015 at ff_hot, so the row stays at ss_cold with that reason.
     - ramp_fine bench at tt, ss_cold and ff_hot (one run each)

Review of the planned quiet comparator
--------------------------------------

The plan for a quiet comparator was read by one reader who had no part in it, working cases through it. Each finding was fixed in the comparator and its sequence as built. QR5 was found later, by running the stability bench at the crossings on the comparator as built.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - QR1
     - A narrowed first stage rests at its floor after a conversion and cannot rise past its trip level within a window's lead, and a capacitor simply switched in returns the last conversion's floor.
     - high
     - The 1.2 pF band-limiting capacitor joins the first stage's output only in conversion. While az is high it is held on the mirror diode, at the trip level, through a switch and 25 kΩ. bramp_ctrl raises preset for the first clock of every ramp command, and a 30 µA copy of the comparator's bias lifts the output and the capacitor onto the clamp within that clock.
     - comp_delay bench (cmp high one clock after preset down to a 0.4 mV lead, at three corners); comp_row bench (no lost crossing at ±5 sigma, both modes, three corners); logic bench (preset on every ramp start, two planted preset faults caught)
   * - QR2
     - A conversion that starts near its crossing decides before the narrowed stage settles, while a bright pixel's arrives in steady tracking, so the delays differ by 2 to 9 codes and CDS does not cancel them.
     - high
     - The same preset, with every window leading its expected crossing by more than the settled lead (10.6 mV at gain 1 and 7.5 mV at gain 4 at ff_hot, the worst corner) plus 5 sigma of kTC.
     - comp_row bench (comp_row_delay, at most 0.147 LSB at both gains and three corners, sign-off run)
   * - QR3
     - The comparator's delay takes codes off the top of the low-gain read, and a 60 µV comparator leaves the 87 dB row no margin.
     - medium
     - The model measures the delay in steady tracking with its own transient of the comparator at each corner and sample (282 to 427 ns at gain 1 in the sign-off run), adds the column's two synchroniser clocks, and counts those codes (8 to 11) off the top. The comparator reaches 28 to 42 µV after CDS over 20 µs, under its 60 µV row.
     - model bench (lost_codes, largest_charge_ke); comp_noise bench (comp_noise at three corners)
   * - QR4
     - The pixel chain's share does not fall with the comparator's band, because most of it is flicker noise below the band.
     - medium
     - The pixel chain's .noise is split by device and at 100 kHz at the row's own CDS interval, with every bench shunt and leak noiseless, and budgeted as measured. The follower's 2.0 to 2.1 e- at tt (1.7 to 1.8 e- below 100 kHz) with the fine step's 2.51 e- of quantisation leaves gain_mode_dynamic_range short of 87 dB (86.0 to 86.4 dB over the four samples at tt in the sign-off run). Three recorded attempts, among them a follower of twice the gate area, reached at most 86.6 dB at tt, so the row is out of reach and pending with its best figure.
     - model bench (noise_*_below_100khz_e, printed); signoff/bramp.toml (gain_mode_dynamic_range, out_of_reach)
   * - QR5
     - At ss, -40 C, 3.0 V with bcs passives the auto-zero loop had 48.4°.
     - medium
     - A 15 kΩ rppd in series with the compensation capacitor sets a zero that tracks the bias current.
     - stability bench; comp_loop_ss_cold_bcs (65.7°)

Calibration coverage
--------------------

The calibration bench moves the bench reference by -3% at tt, -6% at ss_cold and +6% at ff_hot. The search must then reach codes near 22, 27 and 5 instead of the 16 that a part without error needs, and the result is held to the fs_calibrated row. The make target ``dr-calibration`` runs the calibration bench with vref 5% high and 5% low at ss_cold and ff_hot, and with four fixed-seed mismatch samples at ss_cold, and each search must end within 0.35% of its target (Calibration notes).

The dnl, inl and ramp_midscale rows and every whole-circuit bench simulate the extracted array, with its parallel fingers merged (Array layout notes).

Changes to the plan
-------------------

The departures below were made during design. They have not had a review of their own by people outside the design work.

.. list-table::
   :header-rows: 1
   :widths: 30 45 25

   * - Change
     - Reason
     - Covered by
   * - bramp_bias is threshold-referenced (current = Vgs/R) instead of constant-gm.
     - A constant-gm cell gave 13.7, 10.2 and 18.8 µA at tt, ss_cold and ff_hot, against the 10% that the consumers of ibias need. The threshold-referenced cell moves by -3% and +4.5%. It keeps a start-up device, so DR9 still applies.
     - startup bench at every corner
   * - bramp_vtoi has two extra ports, fb and sense, which are joined at the top level.
     - The loop bench must be able to break the loop.
     - loop bench (phase_margin)
   * - bramp_comp takes ibias as a port.
     - The comparator's local bias diode is fed from a copy of ibias.
     - comp bench
   * - bramp_trim takes vcp as a port.
     - vcp biases the cascode of the trim's reference diode.
     - linearity bench
   * - bramp_driver has no dvdd port.
     - The driver does not need one.
     - driver bench
   * - Every array cell and the reference diode of the trim are drawn with 0.5 µm wide fingers.
     - Binary cells drawn as single narrow devices carried 5 to 7% more current per unit width than the unary cells, which gave a DNL of 0.67 LSB at every carry with no mismatch.
     - linearity bench (dnl)
   * - The comparator auto-zeroes through PMOS source followers on its drains, which sets the reset level near 1.6 V.
     - A direct gate-drain short would leave the drains at the reset level, and the pair would enter triode near the bottom of the input range. See the notes on the column comparator and pixel model, section Comparator.
     - comp and function benches
   * - The trim DAC's vbp filter resistor is 1.3 kΩ instead of 5.2 kΩ, and a trim trial lasts 28 clocks (140 clocks for the search) instead of 22.
     - The trim step must settle to under 0.1% of full scale before the auto-zero stores it (AR1). The ramp noise moved from 77.8 to 78.7 µV at tt over the former band.
     - calibration and noise benches
   * - az_start holds az 14 clocks, and every sequence keeps the plate and ramp still for 3 clocks after az falls.
     - The comparator's timing needs, with margin at ss_cold (AR2).
     - comp bench, logic bench
   * - The dump return runs at 20 µA with a 3 pF feed capacitor, and the bias cell's core node carries 0.5 pF.
     - The return drew 165 µA (AR3), and the two loops had 27° and 36° of phase margin (N1).
     - load, power and stability benches
   * - The function bench reads one 8000-electron exposure at both gains, with 32-code resets and 48-code signal conversions, each started 32 codes above its expected crossing.
     - One charge read twice is what the sensor does (AR4), and the shorter windows keep each run under 15 minutes on a shared machine. A conversion whose crossing falls outside its window reads its last code and fails the row.
     - function bench (function, function_typical)
   * - The array is simulated from Magic's extraction with the parallel fingers of each device merged into one, and shorted dummies dropped, keeping all of Magic's wiring capacitors.
     - Magic extracts every 0.5 µm finger as a device, 2494 against 144, which made whole-circuit transients about 5.7 times slower and linearity runs time out. The merged netlist matches the schematic, and signoff's pex check accepts it.
     - every bench that uses the array, and the array's own configuration
   * - The linearity bench solves the dc transfer at every code from each cell's current into out against the output voltage, instead of a staircase transient.
     - A dc sweep of the code fails to converge and the staircase cost 3 to 5 minutes a run with the extracted array. The cells share only the output node at dc, and the result agrees with the staircase within 0.005 LSB.
     - linearity bench (dnl, inl)
   * - The model bench checks the model against the transistors with operating points at ten codes (both ends, and the four highest and four lowest codes of the model's INL, at least 16 codes apart) instead of a second full sweep, in a deck whose circuit lines equal those of the block runs.
     - A full transistor sweep would double the bench's cost, and the worst INL of both lies at the model's extremes when they agree. Equal circuit lines give equal mismatch draws, and the bench fails if the cell currents of the two decks differ by more than 1e-4.
     - model bench (model_agreement)
   * - The model takes switch skew from one transient of all 36 latch drivers on the extracted array, stepping from code 0 to 1023 and back, and the output pole from the output impedance of the same circuit as its block runs.
     - All cells switching on one edge give every cell's delay in both directions from one 190 ns run.
     - model bench (ramp_fit_error_lsb, printed)
   * - The sensor model stitches at 75 % of the 959 codes below the auto-zero code, with the gain ratio fitted on converted rows across the overlap window around the knee, and reports the step at the knee in electrons and in shot-noise sigmas.
     - The knee leaves a quarter of the high-gain range as margin for the reset level's spread. A ratio fitted away from the knee, or at small signal, leaves the chain's remaining curvature in the step (SR4).
     - model bench (stitch_step_e, stitch_step_sigma, printed)
   * - The planted circuit fault that moves a model figure is a unary cell entered with 28 fingers in the array's netlist, caught by ``make model-check`` (the model bench on the schematic at tt without mismatch, its DNL and INL held to the specification's limits).
     - A command fault runs once at typical, so it does not rerun the model at every corner.
     - faults check of ``signoff run signoff/bramp.toml``
   * - Gain mode: the load has four like 4 kΩ segments, each with an hv NMOS foot switch of 400 µm, the first always on. bramp_ctrl takes its gain from gain_select only when an auto-zero starts, and the trim search runs at gain 1. The level shifter of the trim bits is its own cell, bramp_shift, which the load uses too.
     - The always-on switch matches the three gain switches, so the gain ratio is a ratio of like parts whatever the on-resistance (0.09 % of a segment at tt). Taking the gain with the auto-zero is what makes every read after a change auto-zeroed at its own slope.
     - load bench (gain_switch), linearity bench (gain_ratio, dnl_fine, inl_fine), drift bench (gain_ratio_drift), logic bench
   * - The row in gain mode auto-zeroes the high-gain read at gain 4 while the sense node is still held in reset with dcg on, and its fine windows are 128 codes long, the reset from code 1023 and the bench's signal window 64 codes above the expected crossing.
     - A zero taken after dcg opens stores the sense node's kTC offset, so nothing dithers the fine codes (3.6 e- and 86.0 dB at tt in the model, see Design failures). A fine code is a quarter of the volts, so the window needs more codes for the same spread.
     - function_gain bench (function_gain_mode), model bench (gain_mode_dynamic_range)
   * - The comparator's first stage is band-limited by a switched 1.2 pF capacitor in conversion only, not during the trim search, and its output is preset onto the clamp for the first clock of every ramp command.
     - With the capacitor in, the trim search's decision would need 30 to 65 clocks instead of 8.5. Out of the search, the trim decisions keep their timing and their 1.14 to 1.46 mV at the input, and only conversions carry the longer delay.
     - comp bench (cal_decision_ok at three corners), comp_noise, comp_row
   * - The gain mode's fine ramp is held to its fall alone, at ss_cold.
     - Conversions and the trim search run the ramp down only. One fine-ramp run at each corner gave 0.028, 0.033 and 0.015 LSB at tt, ss_cold and ff_hot.
     - ramp_fine bench (ramp_fine_midscale)
   * - The pixel bench model resets its sense gate 0.45 V below avdd instead of the pixel paper's fixed 2.9 V.
     - A fixed 2.9 V leaves the row select in triode at ss_cold with avdd at 3.0 V (chain gain 0.79 at reset). 0.45 V below avdd holds the chain's gain within 1 % from reset to the knee at every corner.
     - function bench (gain_ratio_input), comp bench at every corner, model bench (chain_gain)
   * - The array's matching row runs on Magic's per-finger netlist, every unary cell's current taken from one operating point through its own output switch.
     - The merged netlist understates the width and length terms of the unary mismatch (SR8). With out and dump forced, each cell's current into out does not depend on the other cells, so one operating point replaces a sweep of 31.
     - array bench (unary_matching)

