Design failures
===============

Figures below are from schematic runs with estimated wire loads, except where they name the drawn or extracted array.

Reference path
--------------

**Constant-gm bias cell.** A constant-gm cell (NMOS pair at a 4:1 ratio with an rppd source resistor) gave 13.7 µA at tt, 10.2 µA at ss_cold and 18.8 µA at ff_hot for one resistor value. Its current goes as the inverse of mobility, or as absolute temperature in weak inversion, and falls further with the wcs sheet resistance. The consumers of ibias expect it within 10%. The cell was replaced by a threshold-referenced one, which moves by -3% and +4.5% at the same corners.

**Start-up device that held the cell.** The first start-up device pulled ibias to avss directly. In the operating point at tt the cell settled with ibias at 0.42 V and the resistor node at 0.41 V, which is below the threshold of the release transistor, so the kick never let go. The kick now lifts the core node through an NMOS follower, which cannot hold the core away from its operating point.

**Zero-current state.** With the start-up device removed, the bias cell stays at 8 nA after a 50 µs avdd ramp (startup bench at ss_cold). The zero-current state is therefore real, and the start-up device is needed.

**Cascode gate from a single diode.** vcp from one diode (w=2u l=8u at 5 µA) stayed near avdd - 1.85 V at every corner. The drain of the cascode of the trim's reference diode sits one source gate-source voltage below avdd, so that cascode was left only 0.13 V above its saturation voltage at ff_hot. A self-cascode replica stack now tracks the PMOS threshold and keeps at least 0.19 V on every device.

**Dump return current.** The feed and bias resistors of the flipped follower were rppd 1 µm by 90 µm, about 23 kΩ, so the follower carried about 100 µA and its replica about 60 µA, against the 20 µA that the notes gave (load bench, 165 µA at tt). They are now about 120 kΩ and 80 kΩ, with the level resistor at about 25 kΩ, and the return draws 43 µA at tt (41 to 54 µA over the corners and crossings) with dump at 0.43 to 0.57 V.

**Dump return margin.** The stability bench found the flipped follower's loop at 27° of phase margin with all current in dump, with its 0.1 pF feed capacitor against a second pole near 200 MHz at the dump node. 1 pF gave 54° and 2 pF 67° on the schematic array, but the drawn array's capacitance on dump brought 2 pF down to 57° at ss_cold with bcs passives. 3 pF of cap_cmim gives 66° or more at every corner and crossing with the extracted array.

**Bias loop margin.** The bias cell's own loop (xn1, core, the follower xn2) crossed unity near 90 MHz with 36° of margin, because its dominant pole at core sat close to the pole at gate. 0.5 pF of cap_cmim on core brings the margin to 88°.

Array and trim
--------------

**Narrow binary cells.** The binary cells were first drawn as single devices 0.5 to 8 µm wide, and they carried 5 to 7% more current per unit width than the 16 µm unary cells because of the narrow-width effect of the hv PMOS. The 31 LSB of binary cells came to about 31.7 LSB, and every carry had a DNL of -0.67 LSB with no mismatch (linearity bench at tt). Every cell and the reference diode of the trim now use 0.5 µm fingers, with 32 fingers in a unary cell and one in the 1 LSB cell. The same run now gives 0.01 to 0.02 LSB.

**Dump level.** The replica in the flipped voltage follower of the dump return ran at a different current from the follower, because their resistor feeds see different voltages. dump sat at 0.26 V instead of 0.5 V (load bench). The level resistor was lengthened, which puts dump at 0.40 to 0.51 V over the corners.

**Trim step stored before it settled.** vbp carries the 2.4 pF filter capacitor and about 14 pF of array gates behind 5.2 kΩ of rppd and the reference diode, so its time constant was about 150 ns at tt and 190 ns at ss. A trial stored full scale 500 ns after its trim bit changed, with 4 to 7% of the step still to come, and at ss_cold the search ended at code 28 with full scale 0.61% high where code 27 is right (sign-off run of the first cut). The filter resistor is now 1.3 kΩ (rppd w=1u l=5u), which moves the ramp noise by under 1 µV (noise bench at tt), and a trial now changes the trim code 14 clocks (700 ns) before az falls. The calibration bench at ss_cold now ends at code 27 with full scale 0.046% from the target, and the largest step still to come at a store is 0.012% of full scale.

Latch driver
------------

No design failure has been recorded for the latch driver.

Comparator and pixel model
--------------------------

**Slow decisions.** The first auto-zero loop had 300 fF of fixed compensation on ``out``, and decisions took 360 to 520 ns (comp bench). ``out`` rested near the pixel-side gate plus one threshold, about 0.9 V above its trip level, and that distance changed with the common mode. The compensation is now connected only while az is asserted, and a small diode clamp holds ``out`` near its trip level. The delay is now about 60 ns.

**Tail out of saturation.** With the tail as a plain copy of ibias, the tail device had 0.47 V across it at the reset level at ss_cold and needs about 0.55 V. A local bias diode with low overdrive now feeds the tail, which leaves 0.51 V across a device that saturates near 0.25 V.

**Floating input gates.** The operating point failed when az was low at time zero, because the input gates float at DC. A bench must assert az from time zero, or define the gates with a shunt on every node when az comes from the logic. Otherwise the failed operating point turns into a transient one with undefined charge on the gates.

**Shunt against the offset slope.** With az from the logic, the comparator bench first used the 1 TΩ shunt of the whole-circuit benches. The pixel's sense node then drooped by about 1 mV a microsecond and the column followed at about 0.76 mV/µs, which cancelled most of the 1 mV/µs offset slope, so cmp never flipped in its window (comp bench at ss_cold). The bench now uses 10 TΩ, which leaves about 0.1 mV/µs. At 100 TΩ the operating point failed at tt and ff_hot. At ff_hot the column still drooped by 0.8 mV/µs with 10 TΩ, from the pixel model's own leakage at 85 C, so the offset slope is now 2 mV/µs.

**Parameter of the same name.** An instance parameter written as ``packet_lg={packet_lg}`` evaluated to NaN, and the whole operating point failed with a singular-matrix warning on an unrelated node. Deck parameters now have names that differ from those of the model.

**Floating sense node.** The sense node of the pixel floats at DC while reset is off, which made the matrix singular. A 10 fS leak to avdd now defines it and moves the node by less than 20 µV in a 5 µs read.

**Two packets instead of one exposure.** The first pixel model filled two wells (5000 and 1000 electrons) and emptied each into the sense node at its own read, so no run converted one charge at both gains and the gain ratio could not be measured. From the model's own capacitances the ratio would have been 3.42, against 46.8/15.5 = 3.02. The model now holds one packet. The first transfer moves it under the floating sense gate, the sense node is then reset with the packet held, and the second transfer moves the same packet on to the sense node. With ideal controls and 8000 electrons at tt, the model alone gives 15.56 and 46.88 uV/e- on the sense node, 3.01 apart, and 94.2 and 300.9 mV at the column, 3.19 apart, because the follower's gain is 0.757 on the 124 mV low-gain step and 0.802 on the 375 mV high-gain step. The function bench at tt measured 3.193 from the same two steps (gain_ratio_input) and 3.198 from the codes 96 and 307.

**Tolerance of the function bench.** The function deck had run at chgtol 1e-11, ten times the configuration's value. At tt with the 3000-electron packet of the first run of the new model, going back to 1e-12 moved two of the four codes by one LSB (CDS codes 35 and 109 against 34 and 110), the CDS error from 0.525 to 0.777 LSB and the code ratio from 3.114 to 3.235, while the column steps in LSB moved by under 0.05. The deck now keeps the configuration's chgtol. The packet was also raised to 8000 electrons, so that one LSB of quantisation moves the code ratio by about 1 % instead of 3 %.

**Droop measured across the next step.** The first droop figure of the function bench was 2.5 mV at tt, because each conversion window closes on the clock that starts the next pixel step (a reset or a transfer), and the ramp jumps on the clock that opens it. The figure now leaves one clock out at each end of a window and gives the net change across it, 0.004 mV on the same waveforms. Coupling from the column that comes back within a window (up to 0.19 mV, at the ramp's jump to the start of the high-gain reset conversion) is printed apart as the excursion.

**Chain gain bent by the row select.** With the sense node reset to avdd and the select gate on avdd, the select device sat in triode near reset, and the gain of the pixel's chain (follower, select and column bias) rose from 0.69 to 0.85 over the first 0.3 V of the column's fall, which gave a measured gain ratio of 3.2 instead of 3.02. A fixed 2.9 V reset fails at ss_cold, where avdd is 3.0 V (gain 0.79 at reset). The sense gate now resets 0.45 V below avdd, and the chain's gain then changes by 0.56 % at tt, 0.98 % at ss_cold and 0.86 % at ff_hot from reset to the knee (dc sweeps of the chain). Boosting the select gate 0.5 V above avdd worked too, but puts the column at 2.49 V at ff_hot, the edge of the comparator's input switch.

**Plain deck of the top cell.** A deck of the top cell written without the benches' harness started neither its operating point nor its transient at tt, because with az low the comparator's input gates have no dc path. An ``.ic`` alone does not rescue a plain ``op``, since it acts on the transient only. Such a deck must set an initial level of 1.6 V on both input gates, hold az high from time zero, or shunt every node. The datasheet lists this among its known limitations, and tests/cases/plain_top holds the deck.

**Comparator bench past the ramp's range.** With the chain's gain no longer compressed near reset, the comparator bench's 23 500-electron packet made the column fall 0.942 V in the high-gain read at ss, -40 C and 3.6 V, more than the ramp can fall below the auto-zero code (0.939 V at code 0), and its measure of the crossing found nothing. The packet is now 23 000 electrons (falls of 0.896 to 0.922 V at the corners and crossings).

**Preset that ended before the ramp arrived.** In normal mode the high-gain reset window has no auto-zero before it, and its first code is 141 codes above the end of the low-gain signal window. The one-clock preset ended while the ramp was still rising through its 53 ns pole, cmp fell for about 110 ns, and the column latched 972 instead of about 955 (function bench at tt, worst error 18.7 LSB). The sequencer now parks the ramp at the window's first code with a ramp command of no codes while the sense node resets. The quiet comparator's own failures are in Column comparator and pixel model, section Design failures.

**kTC drawn more than once.** The pixel's reset target used its kTC parameters in three places, and ngspice draws ``agauss`` again wherever a parameter that holds it is used, so each place had its own offset. Each offset is now drawn once onto a node of its own.

**kTC short of its draw.** Injected as charge when its switch opened, the sense node's offset came out at 0.84 of the drawn value, because at the reset level the node's small-signal capacitance is about 4.06 fF with the follower's gate, against the 3.42 fF that the packet sees. A pull onto the held level plus the offset overshot by 4 % where it overlapped the level's tracking, and by 17 % when it faded within 5 ns, because the column then bootstraps the floating node. The node is now pulled to its held level plus the offset from half-off on, through a pull that fades over 50 ns (function_gain at tt: 0.989 mV from the zeroed level against 0.9945 mV drawn).

**Level nodes without a dc path.** The pixel's kTC level nodes follow their node only while the switch is on, so in the model's noise deck, which has no shunt, the operating point found a singular matrix at them and fell back to a transient operating point. Each level node now also follows its node through 1 nS at the operating point.

Logic and co-simulation
-----------------------

**Wide output vectors.** Output vectors wider than 32 bits reached ngspice through ivlng as constant zeros, with no warning. The outputs were split into ports of at most 32 bits, which ngspice joins in port order.

**Lowercased arguments.** ngspice lowercases the strings in ``sim_args``, so an image named ``RAMP.vvp`` was not found in a plain ngspice run, and ngspice then sometimes hung instead of stopping. Images and plusargs now have lowercase names. signoff links the image into the run folder under a lowercase name, but plusargs still arrive lowercased.

**Reset that never fired.** The asynchronous reset of bramp_ctrl never fired in Icarus when ``rst_n`` started at 0, because a variable initialised to 0 makes no falling edge. Every output stayed unknown until the first clock. The bench wrapper now drives ``rst_n`` low at 1 ns, and the unit testbench starts ``rst_n`` unknown.

**Bridge delays.** d_cosim and adc_bridge each add 1 ns by default, which put the selects 2.2 ns after the clock (cosim bench). The decks set ``delay=100p`` on d_cosim and 10 ps on the adc_bridge.

**Sequences against the comparator's timing.** The comparator needs the plate on its level at least 2 clocks before az rises, az held for at least 10 clocks, and neither plate nor ramp moving for 2 clocks after az falls. The first cut's trim trials moved the plate on the edge where az rose and moved the plate 50 ns and the ramp 75 ns after az fell, and ``az_start`` held az for 8 clocks after a jump from code 0 to 959, for which the ramp needs about 10.5 clocks at ss. A trial now sets the plate and trim code 3 clocks before az, holds az for 11 clocks and moves plate and ramp 3 and 3.5 clocks after az falls. ``az_start`` holds az for 14 clocks and keeps busy for 2 more, so the next command moves the code 3 clocks after az falls. The logic testbench checks these rules on every clock, and the comparator bench now runs the RTL's own sequence.

**Operating point with the logic.** Every d_cosim output is low at the operating point, az included, so the input gates of the comparator floated and the operating point failed and fell back to a transient one. Every bench with the logic now sets ``rshunt`` to 1 TΩ on every node, which defines the gates at DC. With the 3.42 fF sense node of the pixel model that shunt makes a time constant of 3.4 ms, so the node droops by about 1 mV a microsecond during a row. The function bench first took each read's input as the column's mean over its window, and that droop put the high-gain CDS code 0.7 to 1.7 LSB above its input (sign-off run, all three corners). The input is now the column voltage where the comparator decides, which gave 0.3 to 1.0 LSB on the same waveforms. A shunt of 1 PΩ removed the droop but left the operating point of the function bench unsolved at ff_hot.

**Shunt and the logic's operating point.** Without the 1 TΩ shunt of the previous note, and without anything in its place, the operating point of the ramp deck failed (dynamic gmin, true gmin and source stepping all failed) and left the comparator's input gates at 0.10 and 1.93 V. Those two gates are the only nodes that float while az is low, so benches/logic_io.sp gives both an initial condition of 1.6 V, the comparator's reset level, and the operating point then converges by dynamic gmin stepping. With the initial condition and no shunt, the function bench ran at tt and ff_hot in 510 and 639 s with the sense node holding within 0.004 mV across each window, but took 1528 s at ss_cold, and the ramp bench at ss_cold was stopped by signoff after 30 minutes. The same 3 µs of the ramp deck at ss_cold took 140 s with a shunt of 1e12 ohm and 172 s with 1e13 ohm (both 3088 accepted and 463 rejected points, about 13090 Newton iterations), and had not finished after 300 s with 1e14 ohm, 1e15 ohm or none. The shunt of 1e12 ohm stays for that reason, together with the initial condition. A current of v/1e12 ohm fed into the pixel's sense node and floating sense gate, to cancel the shunt there, made the sense node rise by 1.92 mV across a window at ss_cold (function bench, CDS error 0.528 LSB, gain ratio 3.175 from the codes 97 and 308), about what that current alone gives on 3.42 fF, so the shunt does not act on those nodes as assumed and the cancellation was taken out again. With the shunt and no cancellation, the function bench at tt gave a sense-node droop of 4.27 mV across a window (CDS error 0.773 LSB, gain ratio 3.163 from the codes 98 and 310, 3.171 from the inputs), so the sense node does not hold its charge within 0.1 mV in the decks as they stand. A shunt that keeps ss_cold fast and leaves the sense node alone has not been found yet.

Benches and simulation time
---------------------------

**Linearity sweep.** A DC sweep of the 1024 codes with behavioural sources on the switch gates took about 0.7 s a code (linearity bench). Each code step moves the gates by the full supply, and the operating point needs about 200 Newton iterations. A smoothed sweep was slower still. The bench now holds each code for 150 ns in a transient staircase (3.4 output time constants) and samples the end of each slot, which takes about 2 minutes for all codes.

**Time points in whole-circuit transients.** The first ramp bench ran at about 275 time points a clock, because every fast standard-cell edge was resolved to a few picoseconds under the default charge tolerance (``chgtol`` 1e-14). Raising ``chgtol`` to 1e-12 halved the time points. The long decks (function, calibration and power) also use ``reltol`` 1e-3, and the outputs of the logic go through an inverting bridge into sg13g2_inv_1 cells instead of buffers.

**Cost of the whole-circuit benches.** The sign-off run used about 236 core-minutes, with the function bench at 16 minutes a corner and the ramp bench at 15. A profile of 3 µs of the ramp deck at tt (ngspice ``rusage all``) gave 120 accepted time points a clock, a fifth as many rejected ones, 3.4 Newton iterations a point, and 82 % of the time in device evaluation. About 50 points a clock fall in the 2.5 ns after the rising clock edge, where the pulse source, the logic's bridges and the select inverters each set a breakpoint from which the step grows again from under a picosecond. About 45 fall in the 4 ns after the falling edge, where the latch drivers and the array switch. The rest are held at 2 ns by the step ceiling that ``.tran 2n`` implies. Note that ngspice lowers trtol from 7 to 1 whenever an XSPICE device is present, so chgtol is close to the charge error that each step may make, and 1e-12 C is 0.1 mV on the 10 pF ramp node.

Each run in the table is the same 3 µs of the ramp deck at tt, whose ramp starts at 1.3 µs. Points are counted over 32 ramp clocks, and the sample shift and fit error are taken over the first 27 ramp samples against the first row. The machine was shared with other runs, so the times are only a guide.

.. list-table::
   :header-rows: 1

   * - Run
     - Points a clock
     - Accepted, rejected
     - Newton iterations
     - Analysis (s)
     - Sample shift (LSB)
     - Fit error (LSB)
   * - gear, reltol 1e-4, chgtol 1e-12 (the configuration's), 2 ns ceiling
     - 120
     - 6774, 1683
     - 29054
     - 255
     -
     - 0.0173
   * - 10 ns ceiling
     - 108
     - 6051, 1658
     - 27404
     - 248
     - 0.002
     - 0.0174
   * - reltol 1e-3
     - 70
     - 4032, 429
     - 14797
     - 145
     - 0.003
     - 0.0156
   * - reltol 1e-3, 10 ns ceiling
     - 56.5
     - 3232, 425
     - 12958
     - 140
     - 0.003
     - 0.0154
   * - reltol 1e-3, chgtol 1e-11, 10 ns ceiling
     - 39
     - 2201, 102
     - 9029
     - 88
     - 0.20
     - 0.159
   * - trap, reltol 1e-3, 10 ns ceiling
     - 47
     - 2680, 328
     - 11381
     - 130
     - 0.008
     - 0.0121
   * - the 48 logic-output inverters replaced by 1 ohm (cost only)
     - 115
     - 6588, 1488
     - 27962
     - 213
     - 0.001
     - 0.0178

The ramp and power decks now use reltol 1e-3 with a 10 ns ceiling, and keep the configuration's chgtol, because 1e-11 moved clocked samples by 0.2 LSB. trap was not taken, because the configuration uses gear against the 'timestep too small' stops that trap met on this kit, and it saves only a sixth. The standard cells cost in proportion to their devices: the 48 inverters are 96 of about 740 transistors and 12 % of the time of a point (26.4 against 30.1 ms), and the design needs them. With the shunt removed, as it was for a while (see the section on the logic's operating point), the ramp samples at tt moved by a constant 0.0025 LSB and their fit error by under 0.0001 LSB (same 27 samples).

**Slow corner.** At ss_cold the function bench with no shunt took 1528 s against 510 s at tt, although it accepted fewer time points (12215 against 12756 over 228 clocks). The cause was the missing shunt, as the previous section on the logic's operating point shows.

**Co-simulation run time.** The first cosim deck buffered all 44 selects and ran ``tran 0.2n 8.2u``, which took 7 minutes at tt because the step bounds the largest time step. A 1 ns step brought it to 4 minutes, and buffering only the 18 outputs that are measured brought it to 2 minutes. The standard cells set the run time, since d_cosim alone runs the same 8.2 µs in under a second.

**Clock buffer in the comparator bench.** The first comparator bench driven by the RTL took 4 min 42 s at ss_cold, against 73 s for the bench with a voltage-source sequence. Most of it came from an sg13g2_buf_8 on a clock that only the logic reads and from a 1 ns step bound. Without that buffer and with a 2 ns bound, it takes under 2 minutes a corner. A 5 ns bound already agreed with a 1 ns run within 3 µV on the calibration inputs and 2.5 ns on the delays (ss_cold).

**Plot name in the loop bench.** The loop bench referred to the voltage-injection results by the plot name ``ac1``, which broke as soon as another analysis ran first. The bench now takes the plot name from ``$curplot``.

**Linearity staircase at an lsb edge.** A run of the staircase with one mismatch sample stopped with 'timestep too small' (reported at vref) at an lsb switch edge. The bench drove both switch gates of a cell with equal edges, so they crossed at mid-rail and both switches were off for a moment. The lsb cell's tail then hung on its cascode alone, and with a large time step Newton reached NaN. The same run with slow edges failed at tt on the first lsb edge. With gates that cross low, as the latch drivers make them, the staircase finished both samples run at tt and all seven runs at ss, -40 C and 3.6 V that were made before the bench changed, and its levels moved by under 0.01 LSB. The linearity bench that replaced it (below) has no switch edge at all.

**Linearity with the drawn array.** The staircase took 3 to 5 minutes a run with the extracted array (about 17 time points a code, set by the step restarts after each gate breakpoint), which put the 24 linearity runs alone near 100 core-minutes. A dc sweep of the code still failed at about half the codes, and no change of gmin, rshunt, pivot tolerance or solver helped. The cells share only the output node at dc, so the bench now forces the output from 0 to 1.15 V with every cell steered to it and solves the transfer at each code from the cells' currents, the load and the leakage. On the same sample at tt it agrees with the staircase within 0.005 LSB in level and 0.003 LSB in DNL, and a run takes about 10 s. The channel currents alone came 26 ppm short of the current into out at 1 V, which moved the top codes by 0.03 LSB, so the measured total is shared among the cells in proportion to their channels.

**Model skew run at ss_cold.** The model bench's transient of the 36 latch drivers on the extracted array took 130 s at ss_cold, and the model bench 3.7 minutes a run, which with twelve runs would have taken most of the core-minutes left for it. With the 1 TΩ shunt of the whole-circuit decks and a run that starts its clock 20 ns in and ends 170 ns after it, it takes 32 s, and every cell's steering delay is unchanged to 0.1 ps (ss_cold). A step ceiling of 1 ns instead of 0.2 ns would have saved another 9 s there, but at tt it moved the mean delays by 16 ps for cells joining and 46 ps for cells leaving, against a skew of about 70 ps, so the ceiling stays at 0.2 ns.

**Model check of the narrow unary cell.** The first command fault printed its expected words on a clean copy too, because the passing line also began with "model dnl", and signoff refused it. With that fixed, the model bench stopped on the faulty copy, because the sensor model refused a ramp that falls at one code (the 28-finger cell makes the step at code 447 fall by 3 LSB). A conversion now latches the first code, counting down, at which the ramp has fallen far enough, which is what the column counter does on such a ramp, and only a ramp with no positive full scale is refused.

**Solver and truncation tolerance.** ngspice sets trtol to 1 whenever XSPICE devices are present, and the ramp deck spends most of its time loading the devices at about four Newton iterations a time point. Each run below is one whole ramp bench at tt (signoff sim, extracted array, load segments of 1538 µm²) on a machine shared with other runs, so the times are only a guide. The fit error of this bench moves by up to 0.02 LSB with any change of time points, which is its resolution.

.. list-table::
   :header-rows: 1

   * - Options (with gear, chgtol 1e-12, 10 ns ceiling)
     - Wall time (min)
     - Fit error rising, falling (LSB)
   * - reltol 1e-4 (reference)
     - 22.2
     - 0.049, 0.046
   * - reltol 1e-3 (as before)
     - 11.3
     - 0.055, 0.053
   * - reltol 1e-3, klu
     - 8.0
     - 0.055, 0.053
   * - reltol 1e-3, klu, xtrtol 7
     - 5.7
     - 0.044, 0.060
   * - reltol 1e-3, klu, xtrtol 3
     - 6.4
     - 0.028, 0.030

``klu`` alone gave the default solver's figures to the printed digit, but in the sign-off run of .ci/run the three ramp runs took 7.8 to 8.3 minutes with it, as they had without it, so the shorter time above came from a lighter load on the machine. The function benches' own comparison found that ``klu`` changed the cost of a time point by about 3 %. Their cut, to about 65 % of the CPU time, came from ``xtrtol=7``, which took their time points from 19 023 to 12 684 (normal mode) and from 26 703 to 17 828 (gain mode) with every code and CDS code of the row unchanged but one fine code on its boundary. ``xtrtol=7`` failed elsewhere. With the first comparator the calibration deck stopped at ff_hot with "timestep too small" 0.5 µs into the run with both options, and the power deck's operating point failed with both. With the quiet comparator the calibration deck failed at ff_hot in the same way with ``xtrtol=7`` alone, and the fine ramp's fit error at ss_cold rose from 0.034 to 0.242 LSB. A 10 ns step ceiling in the calibration deck gave the same figures and no saving. The ramp, fine ramp and calibration decks therefore keep ``klu`` alone, the power deck neither, and the function decks both. The comparator row bench runs at a 5 ns step ceiling, which moved its delay differences by at most 0.04 LSB in 17 % less time, and the drift bench skips the plain Newton pass before each operating point, which every one of them left for gmin stepping (the same figures in about 10 % less time).

Gain mode and the model
-----------------------

**Gain-4 ratio and the load segments.** The load bench first held gain_switch at the nominal corner without mismatch, where the always-on foot switch makes the ratio 4 by construction (0.0002 %). Over eight mismatch samples at tt the 2 µm by 30.7 µm rppd segments gave 0.007 to 0.295 %, over the row's 0.1 %, because the ratio of one segment to four in parallel carries 0.87 times a segment's own spread. The segments, and the four copies of them in the V-to-I resistor, are now 10 µm by 153.8 µm (25 times the area, same 4.00 kΩ). Over eight samples at each corner the ratio is then within 0.066 % (load bench), fs_drift is unchanged at tt (0.140 %) and the linearity bench's gain_ratio falls from 0.259 % to 0.040 % at tt.


**Carry charge read inside the clock's kick.** The first carry charges of the model's switching run came out at -3.0 and -3.9 fC at ss_cold (ramp fit error 0.25 LSB), because the level before each edge was read 0.5 ns ahead of it, inside the clock's kick, which starts earlier at ss_cold. It is now read 2 ns ahead.

**Leakage at gain 4.** The off cells' leakage swept with the load at gain 4 came out 10 % off, because it is a sum of nA taken from two mA currents. The leakage is now taken from the gain-1 half of a nested sweep.

**Second noise run without a spectrum.** A second .noise run in the model's block deck wrote no spectrum, because the save list of the earlier dc sweeps carries over to later analyses. The gain-4 noise and impedance runs now come before the save.

**Slow operating points in the model's dc decks.** Every operating point of the model's dc decks ended in gmin stepping after a failed Newton pass. ``option noopiter`` cut the codes deck from 38.7 to 15.5 s at ss_cold and from 32.9 to 17.3 s at ff_hot, with the same answers to 1e-10.

**Model agreement at ff_hot.** With the gain segments on the load, model_agreement at ff_hot rose from about 2e-5 to 0.002 LSB. At 85 C the three open foot switches leak near 0 V, and the cubic fit of the load's curve does not follow that. A fit of higher order would remove it, and was not made because it would move the gain-1 figures. The row's limit is 0.3 LSB.

**Gain-4 auto-zero after dcg opens.** The first row sequence in gain mode auto-zeroed the high-gain read at gain 4 after dcg had opened, with the sense node already floating. The comparator then stored the sense node's kTC offset, both dark conversions of the high-gain read sat on its trip point, and nothing dithered the fine codes. The sensor model gave 3.6 e- of read noise and 86.0 dB at tt against at least 87 dB. The gain-4 auto-zero now ends while the sense node is still held in reset with dcg on, as the low-gain one does, so the offset dithers the codes again (2.6 e-, 88.7 dB in the same model run with the fine ramp taken as a quarter of the normal one).

**Run too short for the last window.** The gain-mode function deck first stopped at 13.0 µs and then at 13.4 µs. The gain-4 auto-zero adds 19 clocks to a row and the fine signal window 16 codes, and the column counter hands its last code out one clock after the window closes, at 13.40 µs. Both runs ended without the high-gain signal code (printed as 0, CDS error 470 LSB). The deck now runs to 13.5 µs.

**Read noise with every source.** Counted with the comparator and the pixel chain, the gain mode's read noise rose from 2.8 e- to 5.0 to 6.8 e- on the first comparator (model bench at tt over four samples, 80.4 to 83.1 dB). The quiet comparator brought it to 3.45 e- at tt without mismatch (86.27 dB), with the bench pixel's follower (2.00 e-, 1.73 e- of it below 100 kHz) the largest analog source. A follower of twice the gate area (w=1u l=1u) with a column bias of l=6u gave 85.93 dB, because its gate lowered the chain's gain from 0.84 to 0.72. With its gate counted in the sense node's 3.42 fF the chain's gain came back (0.85), but the follower fell only to 1.92 e- and the range to 86.61 dB. The fine step's quantisation (2.52 e-) leaves 1.94 e- for every analog source at 87 dB, so gain_mode_dynamic_range is out of reach with this pixel and step. The follower stays w=1u l=0.5u.

**CDS integral on a log sweep.** Integrated on the .noise sweep's 20 points a decade, the CDS transfer 4 sin²(πfT) read white noise 5 % high, because it swings every 1/T. The model interpolates each density onto a linear grid of 40 points a period.

**Photodiode node in the noise deck.** Without a shunt, the pixel's photodiode node has no dc path while sel is high, and the model's noise deck fell back to a transient operating point. A noiseless 1 Tohm resistor defines it.

Array layout
------------

**Well ties at the row ends only.** The first layout tied the well with one n-tap at the left end of each row, and the kit's DRC deck reported 461 LU.a errors, because P+ diffusion must lie within 20 µm of a tie. Every row now has an n-tap strip 2 µm above its diffusion along its whole length.

**Tie strip with too few contacts.** The strip was first contacted only where a riser went up to the avdd rail, about every 35 µm, and LU.d (no tie diffusion more than 6 µm from a contact) failed 383 times. NW.e1 also failed at the strip's end, which had 0.5 µm of NWell beyond it instead of 0.62 µm. Contacts with small Metal1 pads are now placed every 4 µm wherever the risers leave room, and the well extends 1 µm past the strip.

**Finger-by-finger extraction.** Magic extracts each finger as a device of its own, and signoff simulates its netlist as it is: 2494 devices in the array against 144 in the schematic. The power bench at tt took 1707 s with that netlist against 297 s with the schematic array, so every whole-circuit bench would run about six times longer. The array's extracted netlist is now Magic's with parallel fingers merged and shorted dummies dropped (layout/merge_fingers.py), which has every one of Magic's capacitors. It took 311 s in the same bench, and the schematic array 313 s in the run after it. Neither of two linearity runs at tt with the per-finger netlist finished within signoff's 30-minute limit, where the merged netlist takes about 2 minutes a run.

**Gate rail beside the supply rail.** With a row pitch of 7.4 µm the vbp rail of each row ran 0.25 µm from the avdd rail of the row below for 440 µm, and vbp carried 5.3 pF of wiring capacitance, 4.8 pF of it to avdd, against the 0.1 pF estimated before. That capacitance adds to the time constant of the vbp filter. A pitch of 8.0 µm brought vbp down to 3.7 pF.

**Fill over the density maximum.** The first fill put Metal3, Metal4 and Metal5 over the 60 % maximum (64.9, 62.5 and 61.7 %) and Activ under its 35 % minimum (34.4 %), because the tiles had been sized without counting the drawn metal. Smaller upper-metal tiles, 1 µm n-tap strips and a smaller poly tile fixed both.

**TopMetal fill lost.** The TopMetal fill came out empty, because removing slivers at the tile's own 5 µm width erased every tile. The sliver width is now 4.99 µm.

**Fill over the avdd buses.** Metal5 and top-metal fill over the avdd buses would have blocked the top level's vias to the pins. It is now kept clear of them.

**Sign of gm/Id.** The array bench's gm/Id first read negative, because the added source lowered vbp instead of raising it. Its nodes are now the other way round.

**Drop solve on many threads.** The avdd drop estimate took 88 CPU-seconds through multithreaded BLAS on the shared machine. Pinned to one thread, it takes 2 s.
