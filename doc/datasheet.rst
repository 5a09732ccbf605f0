Bramp datasheet
===============

Bramp is a 10-bit current-steering ramp DAC for the column single-slope ADCs of a dual-gain HDR image sensor on IHP SG13G2. Every analog device is sg13_hv on avdd (3.3 V, 3.0 to 3.6 V), and the logic runs at dvdd (1.2 V, 1.08 to 1.32 V). The ramp spans 1.000 V into a 4 kohm rppd load with 10 pF of cap_cmim that stands for the other columns.

Full scale
----------

Full scale is set by a ratio of like parts::

   V_FS = V_ref * (R_L / R_vi) * (W_array / W_ref(code))
        = 1.000 V * (4 kohm / 16 kohm) * 4 / (1 + 0.0054 * (16 - code))

R_vi is four copies in series of the R_L segment (rppd w=2u l=30.7u), so the body and contact temperature coefficients of rppd cancel. The reference diode is widest at code 0 because a set trim bit removes its branch, so full scale rises with the code, from -8.0 % at code 0 to +8.9 % at code 31 in steps of 0.47 to 0.59 %. Code 16 is nominal. The trim search leaves full scale within about 0.3 % of the calibration level vcal.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Use
   * - avdd, avss
     - supply
     - 3.3 V
     - analog supply and ground
   * - dvdd
     - supply
     - 1.2 V
     - logic supply of the level shifters' inputs and the comparator's output
   * - vref
     - in
     - 1.000 V
     - bench reference of the V-to-I converter
   * - clk
     - in
     - dvdd
     - 20 MHz DAC clock. The latch drivers are transparent while clk is low, so the ramp steps on its falling edge
   * - therm0 to therm30, bin0 to bin4
     - in
     - dvdd
     - thermometer lines of code[9:5] and binary lines of code[4:0], from bramp_ctrl
   * - trim0 to trim4
     - in
     - dvdd
     - trim code, a set bit raises full scale
   * - az, cal_sel, cal_low
     - in
     - dvdd
     - comparator auto-zero, and the pixel-side plate on pix (cal_sel low), vcal (cal_sel high) or avss (cal_sel and cal_low high)
   * - pix, vcal
     - in
     - analog
     - pixel column and calibration level (1.000 V)
   * - ramp
     - out
     - 0 to 1.0 V
     - the ramp, for every column's comparator
   * - cmp
     - out
     - dvdd
     - decision of the column comparator, high while the ramp side is above the pixel side

Blocks
------

.. list-table::
   :header-rows: 1

   * - Block
     - Content
     - avdd current at tt
   * - bramp_bias
     - threshold-referenced bias (current = Vgs / R across 103 kohm of rppd) with a start-up device, giving ibias (10 uA in a w=4u l=4u PMOS) and the cascode gate vcp near avdd - 1.69 V from a replica stack
     - 25.7 uA
   * - bramp_vtoi
     - two-stage Miller op-amp (20 uA PMOS pair, 30 uA second stage, 1 pF and 5 kohm compensation) driving an NMOS follower onto R_vi, 62.5 uA sunk at iref
     - 113.0 uA with bramp_trim
   * - bramp_trim
     - cascoded PMOS reference diode of 235 fingers of 0.5 um by 8 um, five binary branches of 0.69 um fingers switched out by their set bits, static level shifters, and a 1.3 kohm rppd and 2.4 pF cap_cmim filter on vbp
     - (counted with bramp_vtoi)
   * - bramp_array
     - 31 unary cells of 32 fingers and binary cells of 16 to 1 fingers, each finger a 0.5 um by 8 um source under a 0.5 um by 1 um cascode, and a PMOS switch pair per cell; every cell is its own instance. Drawn common-centroid (see Layout)
     - 250.9 uA
   * - bramp_driver (36)
     - clocked cross-coupled level-shifting latch with hv NMOS pull-downs from dvdd inputs; falling edges lead, so both switches of a pair are on during a change and never both off
     - 3.1 uA
   * - bramp_load
     - R_L = 4.00 kohm rppd on ramp, and a flipped voltage follower at 20 uA, with a 3 pF feed capacitor, that holds dump at 0.43 to 0.57 V
     - 42.6 uA
   * - bramp_comp
     - auto-zeroed column comparator: PMOS hv input pair behind 200 fF cap_cmim input capacitors, auto-zero through PMOS source followers (inputs reset near 1.6 V), switched compensation, second stage and a shift to dvdd
     - 25.6 uA

The currents are measured by the power bench at tt on the extracted array, each block's avdd pin through its own meter, averaged over 32 clocks of a running ramp (``signoff sim signoff/bramp.toml power --corner tt``). They add up to the avdd total of 460.8 uA, and dvdd draws 21.6 uA.

Operation
---------

A row is converted with one ramp. bramp_ctrl's az_start command holds the ramp at the auto-zero code with the plate on pix and asserts az for 14 clocks, long enough for the ramp to settle after a jump from code 0, and keeps busy 2 clocks longer so that nothing moves just after az falls. Conversions then run the ramp down, one code a clock, and the column counter latches the code at which cmp falls. The CDS code of a read is the reset code less the signal code. The pixel's one exposure is read twice: at low gain with the packet under the floating sense gate, then at high gain after the sense node has been reset and the packet moved on to it. The function bench auto-zeroes at code 959 and starts each reset conversion 16 codes above it (32 codes), and each signal conversion 24 codes above its expected crossing (48 codes), so a row takes about 11.7 us.

At the start of a frame cal_start runs the trim search from bit 4 down. Each trial sets its bit, the ramp at code 1023 and the plate on vcal, asserts az 3 clocks later for 11 clocks, and 3 clocks after az falls steps the ramp to code 3 and the plate to avss. The synchronised comparator is read 8.5 clocks after the ramp moves. The trim DAC has 14 clocks to settle before the auto-zero stores full scale. The bit is kept when the ramp fell less than vcal. Ending at code 3 instead of 0 moves the decision by half a trim step, so the search rounds. A trial takes 28 clocks and the search 140.

Layout
------

The array is drawn by layout/bramp_array.py in KLayout Python from the kit's pmosHV PCells, with the fingers of the schematic (0.5 um by 8 um sources, 0.5 um by 1 um cascodes). The sources are split into units of four fingers on a grid of 8 columns by 33 rows, and a unit at column c and row r has its twin at column 7 - c and row -r, so every cell's fingers share the array's centre as their centroid. The binary cells of 4, 2 and 1 LSB sit in the centre. A ring of shorted dummy units surrounds the grid, every row has an n-tap strip along its length, and vbp, vcp, avdd, out and dump run on Metal3 straps. Every port is labelled in the top cell.

.. image:: plots/layout_array.png
   :width: 600

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - area
     - 1.236e5 um2 (442.4 um by 279.4 um)
     - ``signoff run signoff/bramp_array.toml`` (bramp_array.area_um2)
   * - DRC errors, LVS
     - 0, match (144 devices, 77 ports)
     - same run
   * - unary current spread, sigma over mean, 4 samples at tt
     - 0.135 to 0.200 % (row unary_matching, at most 0.42 %)
     - same run, extracted
   * - devices, Magic's netlist and merged
     - 2494 and 144
     - ``make extracted``
   * - wiring capacitance, all nets and vbp
     - 7.66 pF and 3.66 pF
     - same

Magic extracts every finger as a device. The benches simulate a copy of its netlist in which the parallel fingers of each device are merged into one device with their widths, areas and perimeters summed, and the shorted dummies are dropped, keeping all of Magic's wiring capacitors. signoff's pex check accepts that netlist against Magic's. The notes on the array layout give the floorplan and straps in full.

Model
-----

The Python model in model/ predicts the ramp and the sensor's conversion from block runs that its own bench makes at each corner and mismatch sample (``benches/model.py``, the model bench, through ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST`` with the bias, V-to-I, trim, extracted array, load and driver cells). Nothing is taken from another bench.

**Block runs.** With the trim at code 16, every cell steered to out and out forced from 0 to 1.1 V, the bench records each cell's current through its output switch, shared out in proportion so that the cells add up to the measured total, and the load's current. It repeats the sweep with every cell steered to dump for the leakage, runs .noise at full code for the source noise at out, and an ac run of the output impedance for the output pole. A transient of the 36 latch drivers on the array, clocked as in the top cell, steps every select from code 0 to 1023 and back and gives each cell's steering delay in both directions. A transient of the pixel bench model reads one exposure of 22 packets from 0 to 200 ke- at both gains.

**Ramp.** Cell k gives I0_k - g_k v into out at the output voltage v. I0_k carries the unit mismatch and g_k the output conductance, which bows the transfer. At code c, with s_k(c) the cell's select and n the number of cells on, the output settles where::

   sum_k s_k(c) (I0_k - g_k v) + (1 - n / 36) (I_leak - g_leak v) = I_load(v)

with I_load a cubic fitted to the load's sweep. DNL and endpoint INL come from the levels at every code. The clocked ramp relaxes through the output pole tau towards the level of whichever cells are on, each cell moving at its own delay after the driver clock, and is sampled half a clock later. Its fit error is taken across midscale (448 to 576, rising and falling) as in the ramp bench. The source noise is the .noise density at out integrated from 1 kHz to 100 MHz, which covers the output pole's own band. It is wider than the comparator's band of the noise row, so the model's noise is the larger of the two estimates.

**Check on the transistors.** The bench then runs operating points of the same circuit, with its out released onto the real load, at ten codes: both ends and the four highest and four lowest codes of the model's INL, at least 16 codes apart. The decks of the block runs and of these points have the same circuit lines, so they draw the same mismatch, and the bench fails if the forced cell currents of the two differ by more than 1e-4. model.inl_agreement_lsb is the difference between the model's worst INL over every code and the transistors' worst INL over the ten codes.

**Sensor.** The conversion follows the sensor's row: one auto-zero at code 959 on the low-gain reset level, a reset conversion of 128 codes and a signal conversion of up to 1024 codes for each read, every conversion with its own sample of the model's ramp noise, and fresh kTC offsets in every row (0.63 mV on the joined 10.3 fF node and 1.1 mV on the 3.42 fF sense node, times the follower's gain). The CDS swing of each read against charge is interpolated in the pixel run, so the follower's gain and its compression come from the pixel's transistors. The high-gain read is kept up to a knee at 75 % of its 959 codes, and above it the low-gain code is multiplied by the gain ratio, which is measured in the same pixel run as the least-squares ratio of the two swings over the charges whose high-gain swing stays below 0.5 V. The read noise is sqrt(LSB^2 / 12 + 2 sigma_ramp^2) referred to electrons through the high-gain column gain. The largest charge is the one at which the low-gain swing fills the 959 codes below the auto-zero code, or at which the pixel saturates if that comes first. The dynamic range is their ratio. The stitch error is the step of the stitched transfer at the knee, r s_lg(q) / s_hg(q) - 1, and the transfer error the worst error of the stitched transfer from the high-gain line between half and twice the knee charge.

The figures below are from the model bench in the sign-off run of this revision (``signoff run signoff/bramp.toml``, row model_agreement, four fixed-seed mismatch samples a corner, extracted array), as the range over the four samples. The transistor figures are operating points of the same circuit on the same samples.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - worst INL, model over every code (LSB)
     - 0.160 to 0.476
     - 0.184 to 0.557
     - 0.143 to 0.418
   * - worst INL, transistors over the ten codes (LSB)
     - 0.160 to 0.476
     - 0.184 to 0.557
     - 0.143 to 0.418
   * - model_agreement, and the largest difference at one code (LSB)
     - 5e-6 to 1.0e-5, 6e-6 to 1.1e-5
     - 7e-6 to 1.5e-5, 3.0e-5 to 5.2e-5
     - 1e-6 to 2.4e-5, 1.9e-5 to 3.5e-5
   * - worst DNL, model (LSB)
     - 0.144 to 0.218
     - 0.167 to 0.262
     - 0.127 to 0.186
   * - unary current spread, sigma over mean (%)
     - 0.150 to 0.192
     - 0.176 to 0.224
     - 0.132 to 0.170
   * - output resistance of the array at full scale (Gohm)
     - 23.6 to 24.1
     - 28.3 to 29.3
     - 17.5 to 18.0
   * - steering delay after the driver clock, cells joining and leaving (ns)
     - 0.979 to 0.995, 0.979 to 1.004
     - 1.641 to 1.662, 1.639 to 1.664
     - 0.743 to 0.750, 0.741 to 0.751
   * - switch skew, spread of every cell's delays (ps)
     - 31 to 43
     - 93 to 122
     - 36 to 43
   * - output pole (ns)
     - 40.7 to 40.9
     - 48.7 to 48.9
     - 33.4 to 33.6
   * - ramp fit error across midscale, model with mismatch (LSB)
     - 0.072 to 0.108
     - 0.086 to 0.122
     - 0.063 to 0.097
   * - ramp noise, 1 kHz to 100 MHz (uV rms)
     - 79.0 to 79.2
     - 74.8 to 74.9
     - 82.3 to 82.4
   * - follower gain, and gain ratio of the pixel run
     - 0.800 to 0.805, 3.164 to 3.204
     - 0.801 to 0.807, 3.164 to 3.212
     - 0.800 to 0.805, 3.162 to 3.196
   * - knee (ke-)
     - 18.1 to 18.2
     - 18.1 to 18.3
     - 18.0 to 18.2
   * - stitch error, the step at the knee (%)
     - 0.19 to 1.75
     - 0.56 to 2.26
     - 0.12 to 1.40
   * - transfer error between half and twice the knee (%)
     - 6.3 to 8.7
     - 6.0 to 8.9
     - 6.3 to 8.3
   * - read noise, high gain (e- rms)
     - 8.04 to 8.11
     - 7.98 to 8.06
     - 8.08 to 8.14
   * - largest charge, low-gain read full (ke-)
     - 72.5 to 72.7
     - 72.8 to 73.1
     - 72.1 to 72.4
   * - dynamic range (dB)
     - 79.0 to 79.1
     - 79.1 to 79.2
     - 79.0

The model and the transistors agree to within 0.00006 LSB because the array's output resistance of 18 to 29 Gohm makes the dc transfer almost exactly the sum of the cells' own currents, and the cascodes keep the dump node's movement from the cells. The bow of that resistance is under 0.001 LSB of INL, so the INL is the unary and binary mismatch. The model's ramp fit error with mismatch, 0.06 to 0.12 LSB, is mostly that mismatch across the three carries in the window. The ramp bench runs without mismatch and gave 0.042 to 0.070 LSB, and the model without mismatch gave 0.004 LSB at tt (the clean run of ``make model-check`` in the faults check of the same sign-off run, schematic array), so the transistors' ramp error at nominal is mostly the switching glitches that the model leaves out, and switch skew of about 20 ps there costs under 0.004 LSB.

.. figure:: plots/model_inl_tt.png

   INL of the model at every code and of the extracted transistors at the ten codes of their operating points, tt, mismatch sample 1 (model bench, from the sign-off run).

.. figure:: plots/sensor_tt.png

   The sensor's stitched transfer and its error against charge, tt, mismatch sample 1 (model bench, from the sign-off run). The shaded window is where the transfer error is taken.

**Dynamic range.** The model gives 79.0 to 79.2 dB at the three corners, against the 93.5 dB (47 500) of the pixel paper (High Dynamic Range Pinned Photodiode Pixel with Floating Gate Readout and Dual Gain, section III), which divides a low-gain full well of 114 ke- by a high-gain read noise of 2.4 e- rms. Both ends are set here by the ramp and not by the pixel. At the bottom, one LSB of 0.98 mV is 26 e- at the high-gain column gain of 37.7 uV/e- (46.8 uV/e- times the follower's 0.80), so quantisation alone is 7.5 e- rms, and the ramp noise of each conversion brings the read noise to 8.1 e-. At the top, the 959 codes below the auto-zero code hold about 72.6 ke- at the low-gain column gain, while the pixel model saturates only beyond 140 ke-. The paper's figure would need a read noise near 2.4 e-, that is a high-gain ramp step about a quarter as large (a slower ramp for the high-gain read), and about 1.4 V of low-gain range.

**Stitch error.** The step at the knee, 0.1 to 2.3 % over the corners and samples, comes from the pixel's follower, whose gain grows by about 15 % over its swing. The gain ratio is measured on small signals, while at the knee the high-gain read swings 0.70 V and the low-gain read 0.22 V, so the two reads use the follower at different points, and how far apart depends on the follower's mismatch sample. The same growth gives the transfer error of 6 to 9 % against the small-signal high-gain line. A gain ratio measured near the knee would remove most of the step.

Results
-------

The table gives each row of the specification at the worst of each corner, from the sign-off run of .ci/run in a clean clone of this revision (``signoff run signoff/bramp.toml`` and ``signoff run signoff/bramp_array.toml``), with the bench that made it. Every block is its transistor schematic, and the array is its extracted layout (C only, parallel fingers merged) wherever a bench uses it. Linearity figures are the worst of eight fixed-seed mismatch samples at each corner, and model_agreement the worst of four.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Source
     - Run
     - Status
   * - dnl (LSB)
     - at most 0.8
     - 0.218
     - 0.262
     - 0.186
     - extracted array
     - linearity bench
     - met
   * - inl (LSB, endpoint)
     - at most 2 (stretch 1)
     - 0.476
     - 0.557
     - 0.418
     - extracted array
     - linearity bench
     - met, stretch met
   * - ramp_midscale (LSB, worse of rising and falling)
     - at most 0.5
     - 0.057
     - 0.042
     - 0.070
     - whole circuit, extracted array
     - ramp bench
     - met
   * - phase_margin (deg, V-to-I loop)
     - at least 55
     - 81.7
     - 85.9
     - 78.0
     - schematic
     - loop bench
     - met
   * - loop_stability (deg, dump return and comparator auto-zero)
     - at least 55
     - 67.1
     - 67.6
     - 67.1
     - schematic, extracted array
     - stability bench
     - met
   * - bias_stability (deg, the project's own row)
     - at least 55
     - 88.8
     - 88.9
     - 89.1
     - schematic
     - stability bench
     - met
   * - startup (us after a 50 us avdd ramp)
     - at most 20
     - 0
     - 0
     - 0
     - whole circuit, extracted array
     - startup bench
     - met, every current settled before the ramp ends
   * - fs_calibrated (%, at 27 C)
     - at most 1
     - 0.067
     - 0.040
     - 0.132
     - whole circuit with the logic, extracted array
     - calibration bench
     - met
   * - fs_drift (%)
     - at most 0.75
     - 0.155
     - 0.156
     - 0.152
     - reference path, extracted array and load
     - drift bench
     - met
   * - power (mW, tt)
     - at most 2.5
     - 1.547
     -  
     -  
     - whole circuit, extracted array
     - power bench
     - met
   * - noise (uV rms, estimate from .noise)
     - stretch, at most 150
     - 57.7
     - 57.7
     - 58.4
     - whole circuit, extracted array
     - noise bench
     - met
   * - function_typical and function (LSB)
     - at most 2
     - 0.311
     - 0.485
     - 0.709
     - whole circuit with the logic, extracted array
     - function bench
     - met
   * - logic_bench, logic_reset
     - 0
     - 0, 0
     -  
     -  
     - Icarus
     - logic bench
     - met
   * - area (um2)
     - reported
     - 1.236e5
     -  
     -  
     - drawn array
     - ``signoff run signoff/bramp_array.toml``
     - reported
   * - model_agreement (LSB, 4 samples)
     - at most 0.3
     - 1.0e-5
     - 1.5e-5
     - 2.4e-5
     - model against the extracted array's operating points at ten codes
     - model bench
     - met
   * - flow_violations, flow_setup, flow_hold
     - 0, at least 0 ns, at least 0 ns
     - 0, 37.5 ns (slow), 0.090 ns (fast)
     -  
     -  
     - bramp_ctrl through the stock OpenROAD flow
     - flow bench
     - met

The next table gives the figures that the benches print beside their rows, from the same run, and the comparator bench, which has no row, from ``signoff sim signoff/bramp.toml comp --corner C`` on this revision.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - full scale of the linearity bench at trim code 16, over the eight samples (V)
     - 0.9990 to 1.0074
     - 1.0005 to 1.0089
     - 0.9980 to 1.0064
   * - ramp fit error rising, falling (LSB)
     - 0.057, 0.055
     - 0.042, 0.041
     - 0.070, 0.064
   * - ramp step across midscale (mV)
     - 0.9812
     - 0.9827
     - 0.9802
   * - trim code after the search, vref moved by -3 %, -6 % and +6 %
     - 21
     - 27
     - 4
   * - trim code held in the drift bench (nominal vref)
     - 15
     - 15
     - 15
   * - function, low-gain and high-gain CDS codes
     - 96, 307
     - 96, 307
     - 97, 307
   * - function, gain ratio from the codes and from the column steps
     - 3.198, 3.193
     - 3.198, 3.196
     - 3.165, 3.187
   * - function, sense node's largest change over a window (mV)
     - 0.0038
     - 0.0040
     - 0.0033
   * - startup, bias, op-amp and comparator currents (uA)
     - 10.1, 50.5, 25.6
     - 9.8, 48.8, 24.7
     - 10.5, 52.8, 26.8
   * - noise bandwidth of the comparator (MHz)
     - 1.34
     - 1.45
     - 1.29
   * - comparator, inputs at the two calibration decisions (mV), both right
     - +1.33, -1.27
     - +1.46, -1.14
     - +1.30, -1.30
   * - comparator, offset (mV) and delay (ns)
     - 0.011, 61.3
     - 0.013, 59.3
     - -0.081, 67.3

The gain ratio sits above 46.8 / 15.5 = 3.02 because the pixel's follower has a gain of about 0.76 on the low-gain step and 0.80 on the high-gain step. The noise is an estimate from .noise, integrated from 1 kHz to pi/2 times the corner of the comparator's first stage in conversion.

The trim search was also run with the reference 5 % high and 5 % low at ss_cold and ff_hot, and with four mismatch samples at ss_cold (``make dr-calibration``, extracted array). Every search ended within 0.33 % of its target. The runs and their figures are in the notes on the calibration.

The flow bench of the same run takes bramp_ctrl through the stock OpenROAD flow (``flow/run.sh``): 608 cells on a core of 14 005 um2, no routing violation, a worst setup slack of 37.5 ns at the slow corner and a worst hold slack of 0.090 ns at the fast corner, both with the 5 % derate and a 0.2 ns clock uncertainty, and 0.246 mW at 20 MHz at the typical corner with every input at an activity of 0.1. The power row (1.547 mW) counts the bench's standard cells but not the synthesised controller. With the controller, the supply power at tt is 1.79 mW against 2.5 mW. The flow's settings are in the notes on the logic, section Place and route.

.. figure:: plots/linearity_tt.png

   DNL and INL of the extracted array with the load and reference path at tt, mismatch sample 1 (linearity bench, from the sign-off run).

.. figure:: plots/function_tt.png

   The whole circuit converting one exposure at both gains at tt (function bench, extracted array, from the sign-off run).

.. figure:: plots/trim_settling_ss_cold.png

   vbp and the ramp through the trim search at ss_cold (calibration bench, schematic array, from the run in the notes on the calibration).

Open items
----------

signoff/pending is empty: every row of the specification is built and met in the sign-off run, and every part and planted fault is built. The weak points are these. loop_stability is met with 22 % margin (67 degrees against 55), and the dump return would need a larger feed capacitor or a zero for more. The hold slack of bramp_ctrl is 0.09 ns at the fast corner with the 0.2 ns clock uncertainty counted. The comp, cosim, driver and load benches have no row, so ``signoff run`` does not run them, and their figures come from single ``signoff sim`` runs. The function, ramp and calibration benches take 8 to 13 minutes a run, close to the 15-minute limit of a run.

Record of changes
-----------------

Each change to the plan is listed with its reason. The Design review, section Changes to the plan, lists the same changes with the runs that cover them.

.. list-table::
   :header-rows: 1

   * - Change
     - Reason
   * - bias cell threshold-referenced (current = Vgs / R) instead of constant-gm
     - a constant-gm cell moved its current from 10.2 to 18.8 uA over the corners, against the 10 % that its consumers need; the new cell moves by -3 % and +4.5 %
   * - bramp_vtoi has the ports fb and sense, joined in the top cell
     - the loop bench breaks the loop there to measure phase margin
   * - bramp_comp takes ibias, and bramp_trim takes vcp
     - the comparator's local bias is a copy of ibias, and the trim's reference diode is cascoded like the array
   * - bramp_driver has no dvdd port
     - the latch needs none, because its hv NMOS pull-downs take the dvdd inputs directly
   * - every array cell and the reference diode in 0.5 um fingers
     - binary cells drawn as single narrow devices carried 5 to 7 % more current per width, which gave -0.67 LSB of DNL at every carry
   * - comparator auto-zero through PMOS source followers on its drains, with compensation switched in only during az
     - a plain gate-drain short left the pair in triode at the bottom of the input range, and fixed compensation made decisions take up to 520 ns
   * - bramp_ctrl has the command az_start, and ramp_start never touches az
     - a row needs one auto-zero on the pixel's reset level before its four conversions
   * - the function bench auto-zeroes at code 959 and starts its resets at 975
     - a reset conversion that starts at its own auto-zero code crosses at step 0, and the high-gain reset's kTC offset would put the crossing before the start in about half of the rows
   * - the calibration bench moves vref by -3 %, -6 % and +6 % at tt, ss_cold and ff_hot
     - with tracking resistors and no mismatch the search would end at code 16 at every corner and could not show a broken trim bit
   * - the CDS input of the function bench is the column voltage at each decision
     - a mean over the window ignored a column that still moves during a conversion
   * - the pixel model holds one packet, read at low gain under the floating sense gate and at high gain after a second transfer
     - the specification reads one exposure twice, and the stitching of the two reads needs a gain ratio measured on one charge
   * - the function bench's resets use 32 codes and its signal conversions 48, started 24 codes above the expected crossing
     - a row takes about 230 clocks instead of 455, which keeps the bench within its share of CI time
   * - the logic's operating point is set by an initial condition on the comparator's two input gates, and the 1 TΩ shunt is kept for the transient, while the pixel model returns the shunt's current on its two charge-holding nodes and switches its own 10 fS leaks off once the transient starts
     - without the shunt the benches cost three times as much a time point at ss_cold, and the sense node must hold its charge within 0.1 LSB over a row
   * - the ramp bench runs the ramp up from 448 to 576 and back down
     - conversions use the falling direction
   * - the power bench feeds each block's avdd pin through its own meter, in the bench's copy of the top cell
     - the block currents in this datasheet are measured, and their sum is checked against the avdd total
   * - vbp filter resistor 1.3 kohm instead of 5.2 kohm, and a trim trial of 28 clocks with 14 clocks from the trim change to the store
     - the trim step was 4 to 7 % unsettled when full scale was stored, and the search ended one code high at ss_cold
   * - az_start holds az 14 clocks, and the plate moves 3 clocks before az rises and 3 clocks after it falls
     - the comparator's own timing needs, with margin at ss_cold
   * - dump return at 20 uA with a 3 pF feed capacitor, and 0.5 pF on the bias cell's core node
     - the return drew 165 uA, and the two loops had 27 and 36 degrees of phase margin
   * - the array is drawn, and simulated from Magic's extraction with the parallel fingers of each device merged and shorted dummies dropped
     - Magic's netlist has a device for every finger, 2494 against 144, which made whole-circuit runs about 5.7 times slower
   * - the linearity bench solves the dc transfer from each cell's current against the output voltage
     - a dc sweep of the code does not converge, and the staircase transient cost 3 to 5 minutes a run
   * - the noise bench integrates up to the comparator's measured noise bandwidth instead of 10 MHz
     - the band is the comparator's own, pi/2 times the corner of its first stage in conversion
   * - the model bench checks the model with transistor operating points at ten codes chosen from the model's INL, in a deck whose circuit lines equal those of its block runs
     - a second full sweep would double the bench's cost, and equal circuit lines give equal mismatch draws, which the bench checks
   * - the model takes switch skew from one transient of the 36 latch drivers on the array stepping between codes 0 and 1023, and its ramp noise over the output pole's own band
     - one run gives every cell's delay in both directions, and the comparator's band is the noise row's, measured by the noise bench
   * - the sensor model stitches at 75 % of the high-gain range with the small-signal gain ratio of the pixel model's own run, and its stitch error is the step at the knee
     - the follower's gain grows with the swing, so an error against the small-signal line measures the follower more than the stitch
   * - the circuit fault on a model figure is a unary cell entered with 28 fingers, caught by ``make model-check`` (the model bench on the schematic at tt, its DNL and INL held to the specification's limits)
     - a command fault runs once at typical instead of at every corner
   * - bramp_ctrl is placed and routed on a 160 um die with one free site beside each cell, the platform's tracks replaced by the cell grid's pitches, and a clock tree with at most 8 leaves to a buffer
     - the platform's power ring needs a 100 um core, pin access with the platform's tracks had not finished after 2.5 minutes, and the Liberty fanout limit of 8 holds on the clock too

