# Bramp

Bramp is the 10-bit current-steering ramp DAC for the column single-slope ADCs of a dual-gain HDR automotive image sensor on IHP SG13G2. A V-to-I converter turns a 1.000 V bench reference into 62.5 uA across a 16 kohm rppd resistor, a 5-bit trim DAC scales that current in 0.5 % steps, and a cascoded PMOS array of 31 unary and 5 binary cells steers four times the trimmed current into a 4 kohm rppd load, so the ramp spans 1.0 V on sg13_hv devices from a 3.3 V supply. Full scale is a ratio of like parts. What is left (mismatch, op-amp offset and the reference's tolerance) is trimmed at the start of each frame by a successive-approximation search that compares the full-scale ramp with a bench level through the real column comparator. One ramp then makes the four matched conversions of a row: the low-gain and high-gain reads of one exposure of a floating-gate pixel, each a correlated double sample. In gain mode the load joins three more like segments (1 kohm), so the high-gain read converts on a ramp of a quarter of the slope and the sensor's read noise falls from about 10 e- to about 3.5 e-. The column comparator narrows its first stage's band in conversion for noise, and bramp_ctrl presets it onto its clamp for the first clock of every window, so that every conversion leaves the clamp along the same path and its delay cancels in the correlated double sample.

## Block diagram

```
 vref --> bramp_vtoi --iref--> bramp_trim --vbp--> bramp_array (31 unary + 5 binary) --ramp--> bramp_load (4 or 1 kohm, gain)
              ^                   ^   vcp            ^ sw/swb x36              \--dump--> 0.5 V return
          bramp_bias -ibias,vcp   |                  |                            |
                              trim<4:0>        bramp_driver x36 <-- clk           +--> 10 pF (other columns)
                                  |                  ^ therm/bin                  |
       bramp_ctrl (counter, thermometer decoder, trim search) <-- cmp -- bramp_comp <-- ramp, pix, vcal
```

The blocks are hand-written SPICE in spice/, one subcircuit a file, and the logic is SystemVerilog in rtl/, which flow/run.sh takes through the stock OpenROAD flow. The Python model in model/ predicts the ramp and the sensor's conversion from block runs that the model bench makes at each corner and mismatch sample. The array is drawn common-centroid from the kit's pmosHV PCells by layout/bramp_array.py, and every bench that uses it simulates its extracted netlist. The documents in doc/ are the Bramp datasheet (ports, blocks, operation, layout, results and the record of changes), the Design review, and Design failures, the failures met on the way with their causes and fixes. doc/notes/ holds the notes on the comparator and pixel model, the logic, the calibration, the layout, the drift and the crossings.

![array layout](doc/plots/layout_array.png)

## Results

The table gives the worst value at each corner from the sign-off run of .ci/run in a clean clone of this revision (`signoff run` on signoff/bramp.toml, signoff/bramp_array.toml and signoff/bramp_crossing_rows.toml; tables in build/signoff/NAME/spec/table.md). Corners: tt (27 C, 3.3 V), ss_cold (ss, -40 C, 3.0 V, wcs passives), ff_hot (ff, 85 C, 3.6 V, bcs passives). The source of each figure is the transistor schematic of every block, with the array as its extracted layout (C only, parallel fingers merged) wherever a bench uses the array. The array is the only drawn block so far, so signoff calls these rows "met on the schematic". Linearity figures are the worst of eight fixed-seed mismatch samples at each corner. The rows below the specification's are the project's own, for the gain mode, its parts and the quiet comparator.

| Row | Limit | tt | ss_cold | ff_hot | Source | Status |
|---|---|---|---|---|---|---|
| dnl (LSB) | at most 0.8 | 0.217 | 0.262 | 0.186 | extracted array | met |
| inl (LSB, endpoint) | at most 2 (stretch 1) | 0.475 | 0.556 | 0.422 | extracted array | met, stretch met |
| ramp_midscale (LSB, worse of rising and falling) | at most 0.5 | 0.054 | 0.040 | 0.067 | whole circuit, extracted array | met |
| phase_margin (deg, V-to-I loop) | at least 55 | 80.8 | 84.9 | 77.1 | schematic | met |
| loop_stability (deg, dump return and comparator auto-zero) | at least 55 | 67.0 | 67.5 | 67.0 | schematic, extracted array | met |
| startup (us after a 50 us avdd ramp) | at most 20 | 0 | 0 | 0 | whole circuit, extracted array | met, every current settled before the ramp ends |
| fs_calibrated (%, at 27 C) | at most 1 | 0.021 | 0.128 | 0.268 | whole circuit with the logic, extracted array | met |
| fs_drift (%) | at most 0.75 | 0.140 | 0.142 | 0.137 | reference path, extracted array and load | met |
| power (mW, tt) | at most 2.5 | 1.534 | | | whole circuit, extracted array | met |
| noise (uV rms, estimate from .noise) | stretch, at most 150 | 34.8 | 31.7 | 35.8 | whole circuit, extracted array | met |
| function_typical and function (LSB) | at most 2 | 0.835 | 0.362 | 0.465 | whole circuit with the logic, extracted array | met |
| logic_bench, logic_reset | 0 | 0, 0 | | | Icarus | met |
| area (um2) | reported | 1.243e5 | | | drawn array | reported |
| model_agreement (LSB, 4 samples) | at most 0.3 | 4e-6 | 1.5e-5 | 0.0022 | model against the extracted array's operating points at ten codes | met |
| flow_violations, flow_setup, flow_hold | 0, at least 0 ns, at least 0 ns | 0, 37.1 ns (slow), 0.093 ns (fast) | | | bramp_ctrl through the stock OpenROAD flow | met |
| bias_stability (deg) | at least 55 | 88.8 | 88.9 | 89.1 | schematic | met |
| dnl_fine, inl_fine (LSB of the fine step, gain 4) | at most 0.8, at most 2 | 0.217, 0.475 | 0.262, 0.556 | 0.186, 0.417 | extracted array | met |
| gain_ratio (%, full scale at gain 1 over gain 4 against 4) | at most 1 | 0.040 | 0.040 | 0.043 | extracted array, 8 samples | met |
| gain_ratio_drift (%, -40 to 85 C and both supply ranges) | at most 0.2 | 0.0006 | 0.0001 | 0.0027 | reference path, extracted array and load | met |
| gain_switch (%, the load alone, 8 samples) | at most 0.1 | 0.063 | 0.063 | 0.066 | schematic | met |
| ramp_fine_midscale (LSB of the fine step, falling) | at most 0.5 | | 0.034 | | whole circuit, extracted array | met |
| function_gain_mode (LSB of each read's own step) | at most 2 | 0.979 | | | whole circuit with the logic, extracted array | met |
| gain_mode_dynamic_range (dB, 4 samples) | at least 87 (aim 90, stretch) | 86.04 | | | model from block runs on the extracted array, every source of the chain | unmet, out of reach after three recorded attempts (pending), aim missed |
| comp_noise (uV rms at the column, after CDS over 20 us) | at most 60 | 34.7 | 27.7 | 42.2 | comparator, schematic | met |
| comp_row_crossings (conversions, reset level 5 sigma up and down, both modes) | 0 | 0 | 0 | 0 | comparator with bramp_ctrl, schematic | met |
| comp_row_delay (LSB, lead against full ramp, both gains) | at most 0.5 | 0.057 | 0.144 | 0.147 | comparator with bramp_ctrl, schematic | met |
| comp_loop_ss_cold_bcs (deg, comparator auto-zero loop at ss, -40 C, 3.0 V with bcs passives) | at least 55 | | 65.7 (ss_cold_bcs) | | schematic (signoff/bramp_crossing_rows.toml) | met |
| unary_matching (%, the array's own row) | at most 0.42 | 0.214 | | | Magic's per-finger extraction, 4 samples | met |

The calibration bench moves the reference by -3 %, -6 % and +6 % at tt, ss_cold and ff_hot, so that the trim search must reach codes near 22, 27 and 5 (it ended at 21, 27 and 3). The function bench reads one exposure of 8000 electrons at both gains. Its gain ratio is 3.016, 3.005 and 3.023 from the column steps and 2.991, 3.000 and 3.009 from the CDS codes (108 and 323 at tt). In gain mode the function bench reads 3000 electrons, 41 codes at gain 1 and 484 fine codes at gain 4, and the sense node takes its kTC offset when dcg opens (0.989 mV from its zeroed level against 0.9945 mV drawn at tt). At tt the low-gain reads' CDS inputs lie 0.17 and 0.02 codes above a code boundary (107.17 and 40.02), so their errors of 0.835 and 0.979 LSB are one code of quantisation. Power counts avdd and dvdd with the standard cells of the bench, but not the synthesised bramp_ctrl, which the flow bench puts at 0.192 mW at 20 MHz (1.73 mW in all).

The column comparator draws 21.7 uA at tt (power bench), against 25.6 uA before it was made quiet. Its own noise after a correlated double sample over 20 us is 28 to 42 uV at the column, its first stage's band in conversion is 180 kHz, and it decides 320 to 377 ns after a crossing in steady tracking (comp bench). Its auto-zero loop has 72.5 to 80.2 degrees of phase margin at the three corners and 65.7 at ss, -40 C and 3.0 V with bcs passives, the crossing of the specification's ranges where it has least. A 15 kohm rppd resistor in series with its compensation adds a zero that moves with the bias current. Every trim decision is right with 1.14 to 1.46 mV at its input at the three corners, because the band-limiting capacitor is out during the search. With the reset level 5 sigma of kTC above or below its auto-zero level, no conversion of a row loses its crossing in either mode, and a conversion from the row's lead decides within 0.147 LSB of one that arrives from a full ramp (comp_row). The top cell still reaches no operating point from an integrator's plain deck with az low, because the comparator's ac-coupled gates have no dc path, so such a deck needs an initial level on them (datasheet, Known limitations). This part of the review's findings is not built and stands in signoff/pending.

The model bench predicts, from block runs on the same samples, a worst INL that equals the transistors' to within 0.0022 LSB, and a matched-cell ramp fit error of 0.043 to 0.065 LSB at tt, 0.015 to 0.048 at ss_cold and 0.071 to 0.080 at ff_hot against the ramp bench's 0.054, 0.040 and 0.067. For the sensor it counts every source of the conversion chain, each from .noise runs of the comparator with the bench pixel's chain at each corner, passed through the CDS transfer of the row's own conversion interval. At tt (four samples) it gives 76.6 to 76.7 dB of dynamic range in normal mode (read noise 10.3 to 10.5 e-, largest charge 70.5 to 71.1 ke-) and 86.0 to 86.4 dB in gain mode (read noise 3.42 to 3.54 e-), against the pixel paper's 93.5 dB (114 ke- over 2.4 e-, High Dynamic Range Pinned Photodiode Pixel with Floating Gate Readout and Dual Gain, section IV). In gain mode the fine step's quantisation (2.51 e-) and the bench pixel follower's flicker noise (about 1.7 e- of its 2.0 to 2.1 e-) take 86 to 88 % of the read noise's variance, and the comparator 0.8 to 1.0 e-. The project's row of at least 87 dB is therefore missed. Three recorded attempts (doc/attempts) reached at most 86.6 dB at tt without mismatch, so the row stands as out of reach in signoff/pending. The comparator's delay and the column's synchroniser take 8 to 11 codes off the top of the low-gain read. The stitch step at the knee is -21 to -6 e- (under 0.16 shot-noise sigmas) in normal mode and -6 to +2 e- in gain mode. The datasheet gives the noise budget by source, each block's current and the figures that the benches print beside their rows, and doc/notes/crossings.md the runs at the crossings of the specification's ranges, of which only the stability bench was run again on the quiet comparator.

![one row in gain mode](doc/plots/function_gain_tt.png)

## Set-up

Two commands do all the set-up on a fresh machine of this project's kind (Debian with ngspice 45, Icarus Verilog, KLayout, Magic, the IHP SG13G2 PDK under $PDK_ROOT, OpenROAD-flow-scripts under $FLOW_HOME with openroad and Yosys, and the `signoff` command):

    make function    # builds the logic, draws and extracts the array, and runs the whole circuit converting one pixel row at typical
    make test        # the measurement tests (pytest) and the logic's self-checking Icarus bench

`make function` shows each command of the bench's row sequence with its simulated time while ngspice runs, and ends with a table of the four latched codes, the CDS codes and their errors, the gain ratio, the worst error against the specification's 2 LSB and the blocks that ran as extracted layout. On this machine `make function` took 8.6 minutes on this revision with the logic already built, drawing and extracting the array included. `make function-plot` then draws the row from that run.

`make bench BENCH=calibration CORNER=ss_cold` runs one bench at one corner. `make dr-calibration` repeats the trim search with the reference 5 % high and 5 % low at ss_cold and ff_hot and with four mismatch samples at ss_cold, and `make crossings` runs each block's shortest bench at the four crossings of the specification's ranges that the corners leave out (results in doc/notes/crossings.md). `make startup-fast` runs the startup bench with a 1 us avdd ramp at the three corners, which no row reads. `make flow` takes bramp_ctrl through the stock OpenROAD flow to a routed block and prints its routing, slack and power figures. `make model-check` runs the model bench on the schematic at typical without mismatch and holds its DNL and INL to the specification's limits, which is how the planted narrow unary cell is caught. `make layout` draws the array and prints the estimate of its avdd drop, `make extracted` extracts it and merges its parallel fingers, and `make layout-plot` redraws the picture above. After a sign-off run, `make key-figures` writes the datasheet's table of key figures and `python3 doc/plots/make_plots.py` redraws the plots in doc/plots, and `make timing-plot` draws the timing diagrams from an Icarus run of the logic. The Python tests need pytest and numpy, which .ci/run installs.

The repository is licensed under the Apache License 2.0 (LICENSE), as the kit is.

## Sign-off

`signoff` is a required tool: the project's sign-off command, installed on the machine and not part of this repository. `signoff run signoff/bramp.toml` runs every bench at the three corners of signoff/bramp.limits.toml (tt; ss at -40 C and 3.0 V with wcs passives; ff at 85 C and 3.6 V with bcs passives), with fixed-seed mismatch samples where matching matters, and holds each figure to the specification's limit. `signoff run signoff/bramp_array.toml` checks the drawn array: DRC, LVS, its C-only extraction and its own matching row. `signoff run signoff/bramp_crossing_rows.toml` holds the comparator's auto-zero loop to the 55 degrees of loop_stability at ss, -40 C and 3.0 V with bcs passives, a crossing of the specification's ranges that the three corners leave out and where that loop has its least margin. Both bench configurations take their cells and netlists from signoff/parts/bramp_cells.toml, so they simulate the same circuit. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, with its reason, and .ci/run prints that list.

## CI

.ci/run installs what it uses (make, patch and rsync from Debian, pytest, numpy and matplotlib from PyPI), checks that signoff, ngspice, Icarus Verilog, KLayout, OpenROAD, Yosys, OpenSTA, the PDK and OpenROAD-flow-scripts are present, builds the logic's Icarus images, draws the array and extracts it (`make extracted`), runs `signoff run` on every configuration in signoff/, prints signoff/pending, fails on SIGNOFF FAIL or ERROR, and then runs `make test`.

The recorded run is .ci/run in a clean clone with CI=true and an empty HOME, made on the last revision that changed a circuit, bench or script (the commits after it change only documents), on this project's 8-core machine with nothing else running. The whole of .ci/run took 2344 s (39 minutes). signoff/bramp.toml ended SIGNOFF OPEN, with gain_mode_dynamic_range unmet, out of reach after three recorded attempts and pending, and signoff/bramp_array.toml and signoff/bramp_crossing_rows.toml SIGNOFF PASS, and 260 tests passed. Measured from the run folders (from each run's .cmd file to its last file), the benches of the three configurations used 185.2, 4.3 and 0.6 core-minutes. The checks that keep no run folder add 5.3: DRC 33 s, LVS 11 s, extraction 11 s, the seven planted faults of signoff/bramp.toml 171 s and the array's layout fault 91 s, each counted as if it had run on one core. The sign-off run used about 195 core-minutes, over the project's own budget of 115 (which keeps a machine 1.4 times slower within 160), and the longest single run was the function bench in gain mode at tt, 12.5 minutes, over the 10.5 allowed. The budget is not kept.

Run times on this machine varied widely on the day of the run. A clean-clone run an hour earlier, on the revision before, which simulated the same circuit (every figure in the values files of the three configurations is the same to the digit), used 158 core-minutes with a longest run of 10.7 minutes. The benches that hold no changed part varied as much as the others: linearity took 10.3 core-minutes against 6.0 an hour earlier and 4.8 in the recorded run of the revision before the comparator's zero resistor, and flow 4.6 against 3.6 and 2.8. The zero resistor itself costs almost nothing: the function bench takes the same time points at tt and ss_cold as before it (12 671 and 13 083) with 0.2 % more Newton iterations, and on this machine on the same day the revision before it took 9.1 minutes for the ramp bench at tt and 7.4 for the function bench at ss_cold (`signoff sim`, one other run beside it), against 9.75 and 8.05 in the earlier of the two sign-off runs with every core busy.

The table gives each bench's core-minutes in that run, in the run an hour earlier, and in the recorded run of the revision before the zero resistor.

| Bench | Runs | Core-minutes | An hour earlier | Before the zero resistor |
|---|---|---|---|---|
| model | 12 | 34.0 | 24.2 | 16.6 |
| ramp | 3 | 32.6 | 29.9 | 22.1 |
| function | 3 | 24.6 | 23.6 | 17.5 |
| calibration | 3 | 20.4 | 18.2 | 13.3 |
| comp_row | 6 | 18.5 | 10.2 | 7.7 |
| function_gain | 1 | 12.5 | 10.7 | 8.9 |
| linearity | 24 | 10.3 | 6.0 | 4.8 |
| ramp_fine | 1 | 7.7 | 6.7 | 4.8 |
| drift | 3 | 6.4 | 5.1 | 4.2 |
| startup | 3 | 4.7 | 3.2 | 2.8 |
| flow | 1 | 4.6 | 3.6 | 2.8 |
| array (Magic's per-finger netlist) | 4 | 4.3 | 4.7 | 3.4 |
| power | 1 | 3.8 | 2.3 | 2.0 |
| noise, stability, loop, load, comp_noise, logic | 37 | 5.1 | 3.2 | 2.8 |
| stability at ss_cold_bcs (signoff/bramp_crossing_rows.toml, new) | 1 | 0.6 | 0.5 | |
| DRC, LVS, extraction, faults | | 5.3 | 5.6 | 4.5 |
| total | | 195 | 158 | 118 |

The function decks run with ``xtrtol=7``, which cut their time points by a third with the same codes, and grew with the quiet comparator's longer windows. The startup bench's 1 us avdd ramp, which no row reads, moved to ``make startup-fast``, the drift bench skips the plain Newton pass that every one of its operating points left for gmin stepping, and the comparator rows run at a 5 ns step ceiling. KLU in the ramp, fine ramp and calibration decks gave the same figures and saved little under a full load, and ``xtrtol=7`` in those decks failed the calibration at ff_hot and moved the fine ramp's fit error to 0.24 LSB (Design failures, section Benches and simulation time). The comparator rows added with the quiet comparator cost 7.7 core-minutes in the run that first held them, which those cuts did not fully repay.

A full sign-off run of the first cut, with the schematic array and the staircase linearity bench, used 222 core-minutes. What was tried to cut it is in Design failures, section Benches and simulation time.
