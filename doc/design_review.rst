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

The first cut was reviewed by one reader who had the specification, the plan, the netlists, the benches and the design notes, and who worked cases by reading and arithmetic. The findings below are the two that concern the benches around the circuit.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - AR3
     - The dump return draws about 160 µA, not the 20 to 40 µA that its notes gave, and the power bench printed only the total.
     - medium
     - The power bench feeds each block's avdd pin through its own meter in its copy of the top cell and prints each block's current beside the total, whose sum it checks. The dump return itself is resized separately.
     - power bench at tt (load_ua = 165.0 µA on this revision)
   * - AR4
     - The pixel model filled two wells and read each at one gain, so no run converted one charge at both gains, and the 1 TΩ shunt of the logic's operating point drooped the 3.42 fF sense node by about 1 mV a µs.
     - medium
     - One packet is read at low gain under the floating sense gate and, after a reset of the sense node with the packet held, at high gain on the sense node. The comparator's two input gates get an initial condition for the operating point. The shunt is still needed in the transient at ss_cold, so the sense node's hold is shown by the function bench's sense_droop_mv at each corner.
     - function bench (gain_ratio, sense_droop_mv). Open: with the shunt kept, sense_droop_mv is 4.27 at tt against 0.1, see Design failures, section Logic and co-simulation

Calibration coverage
--------------------

The calibration bench moves the bench reference by -3% at tt, -6% at ss_cold and +6% at ff_hot. The search must then reach codes near 22, 27 and 5 instead of the 16 that a part without error needs, and the result is held to the fs_calibrated row. The make target ``dr-calibration`` runs the calibration bench twice more, with vref 5% high and 5% low, and each search must end with full scale within 0.3% of the target. These two runs are not part of CI, and their results are recorded in the datasheet.

The dnl row is judged on the schematic array until the array is drawn and extracted.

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
