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

The table gives the worst value at each corner from the sign-off run of .ci/run in a clean clone of this revision (`signoff run signoff/bramp.toml` and `signoff run signoff/bramp_array.toml`; tables in build/signoff/NAME/spec/table.md). Corners: tt (27 C, 3.3 V), ss_cold (ss, -40 C, 3.0 V, wcs passives), ff_hot (ff, 85 C, 3.6 V, bcs passives). The source of each figure is the transistor schematic of every block, with the array as its extracted layout (C only, parallel fingers merged) wherever a bench uses the array. The array is the only drawn block so far, so signoff calls these rows "met on the schematic". Linearity figures are the worst of eight fixed-seed mismatch samples at each corner. The rows below the specification's are the project's own, for the gain mode and its parts.

| Row | Limit | tt | ss_cold | ff_hot | Source | Status |
|---|---|---|---|---|---|---|
| dnl (LSB) | at most 0.8 | 0.218 | 0.262 | 0.186 | extracted array | met |
| inl (LSB, endpoint) | at most 2 (stretch 1) | 0.476 | 0.557 | 0.423 | extracted array | met, stretch met |
| ramp_midscale (LSB, worse of rising and falling) | at most 0.5 | 0.056 | 0.041 | 0.069 | whole circuit, extracted array | met |
| phase_margin (deg, V-to-I loop) | at least 55 | 81.7 | 85.9 | 78.0 | schematic | met |
| loop_stability (deg, dump return and comparator auto-zero) | at least 55 | 67.0 | 67.5 | 67.0 | schematic, extracted array | met |
| startup (us after a 50 us avdd ramp) | at most 20 | 0 | 0 | 0 | whole circuit, extracted array | met, every current settled before the ramp ends |
| fs_calibrated (%, at 27 C) | at most 1 | 0.020 | 0.128 | 0.219 | whole circuit with the logic, extracted array | met |
| fs_drift (%) | at most 0.75 | 0.140 | 0.142 | 0.138 | reference path, extracted array and load | met |
| power (mW, tt) | at most 2.5 | 1.547 | | | whole circuit, extracted array | met |
| noise (uV rms, estimate from .noise) | stretch, at most 150 | 57.7 | 57.6 | 58.5 | whole circuit, extracted array | met |
| function_typical and function (LSB) | at most 2 | 0.881 | 0.871 | 0.439 | whole circuit with the logic, extracted array | met |
| logic_bench, logic_reset | 0 | 0, 0 | | | Icarus | met |
| area (um2) | reported | 1.243e5 | | | drawn array | reported |
| model_agreement (LSB, 4 samples) | at most 0.3 | 4e-6 | 1.5e-5 | 0.0022 | model against the extracted array's operating points at ten codes | met |
| flow_violations, flow_setup, flow_hold | 0, at least 0 ns, at least 0 ns | 0, 37.1 ns (slow), 0.096 ns (fast) | | | bramp_ctrl through the stock OpenROAD flow | met |
| bias_stability (deg) | at least 55 | 88.8 | 88.9 | 89.1 | schematic | met |
| dnl_fine, inl_fine (LSB of the fine step, gain 4) | at most 0.8, at most 2 | 0.218, 0.476 | 0.262, 0.556 | 0.186, 0.418 | extracted array | met |
| gain_ratio (%, full scale at gain 1 over gain 4 against 4) | at most 1 | 0.259 | 0.259 | 0.262 | extracted array, 8 samples | met |
| gain_ratio_drift (%, -40 to 85 C and both supply ranges) | at most 0.2 | 0.0006 | 0.0001 | 0.0027 | reference path, extracted array and load | met |
| gain_switch (%, the load alone) | at most 0.1 | 0.0002 | 0.0003 | 0.0027 | schematic | met |
| ramp_fine_midscale (LSB of the fine step, falling) | at most 0.5 | | 0.032 | | whole circuit, extracted array | met |
| function_gain_mode (LSB of each read's own step) | at most 2 | 0.88 | | | whole circuit with the logic, extracted array | met |
| gain_mode_dynamic_range (dB, 4 samples) | at least 87 (aim 90, stretch) | 88.2 | | | model from block runs on the extracted array | met, aim missed |
| unary_matching (%, the array's own row) | at most 0.42 | 0.214 | | | Magic's per-finger extraction, 4 samples | met |

The calibration bench moves the reference by -3 %, -6 % and +6 % at tt, ss_cold and ff_hot, so that the trim search must reach codes near 22, 27 and 5 (it ended at 21, 27 and 4). The function bench reads one exposure of 8000 electrons at both gains. Its measured gain ratio is 3.019, 3.012 and 3.022 from the column steps and 3.000, 3.038 and 3.009 from the CDS codes (108 and 324 at tt), and the pixel's sense node moves by at most 0.008 mV over a conversion window. The function error rose from 0.31 to 0.88 LSB at tt because the new low-gain input (107.2 LSB) falls between codes, and a difference of two quantised codes can be off by up to 1 LSB. In gain mode the function bench reads 3000 electrons, 41 codes at gain 1 and 484 fine codes at gain 4. Power counts avdd and dvdd with the standard cells of the bench, but not the synthesised bramp_ctrl, which the flow bench puts at 0.170 mW at 20 MHz (1.72 mW in all).

The model bench predicts, from block runs on the same samples, a worst INL that equals the transistors' to within 0.0022 LSB, and, with the carry's charge measured in its own switching run and the cells matched as on the ramp bench, a ramp fit error of 0.044 to 0.067 LSB at tt, 0.016 to 0.049 at ss_cold and 0.073 to 0.081 at ff_hot against the ramp bench's 0.056, 0.041 and 0.069. Over 10 000 virtual arrays drawn from each sample's unit mismatch it puts the median worst INL at 0.21 to 0.35 LSB and the yield at the specification's limits at 100 %. For the sensor it gives 76.6 to 76.8 dB of dynamic range in normal mode (read noise 10.5 e-, largest charge 71 to 72 ke-) and 88.0 to 88.4 dB in gain mode (read noise 2.8 e-), against the pixel paper's 93.5 dB (114 ke- over 2.4 e-, High Dynamic Range Pinned Photodiode Pixel with Floating Gate Readout and Dual Gain, section IV). Quantisation of the high-gain read sets the floor in both modes and the low-gain read's 959 codes set the top. The read noise is the standard deviation of the model's own stitched output at zero and sub-LSB charges, referred at the gain at dark. The stitch step at the knee is -21 to -5 e- (under 0.16 shot-noise sigmas) in normal mode and -7 to +2 e- in gain mode. The datasheet gives each block's current and the figures that the benches print beside their rows, and doc/notes/crossings.md the runs at the crossings of the specification's ranges.

![one row in gain mode](doc/plots/function_gain_tt.png)

## Set-up

Two commands do all the set-up on a fresh machine of this project's kind (Debian with ngspice 45, Icarus Verilog, KLayout, Magic, the IHP SG13G2 PDK under $PDK_ROOT, OpenROAD-flow-scripts under $FLOW_HOME with openroad and Yosys, and the `signoff` command):

    make function    # builds the logic, draws and extracts the array, and runs the whole circuit converting one pixel row at typical
    make test        # the measurement tests (pytest) and the logic's self-checking Icarus bench

`make function` shows each command of the bench's row sequence with its simulated time while ngspice runs, and ends with a table of the four latched codes, the CDS codes and their errors, the gain ratio, the worst error against the specification's 2 LSB and the blocks that ran as extracted layout. On this machine `make function` took 8.2 minutes with the logic already built, drawing and extracting the array included. `make function-plot` then draws the row from that run.

`make bench BENCH=calibration CORNER=ss_cold` runs one bench at one corner. `make dr-calibration` repeats the trim search with the reference 5 % high and 5 % low at ss_cold and ff_hot and with four mismatch samples at ss_cold, and `make crossings` runs each block's shortest bench at the four crossings of the specification's ranges that the corners leave out (results in doc/notes/crossings.md). `make startup-fast` runs the startup bench with a 1 us avdd ramp at the three corners, which no row reads. `make flow` takes bramp_ctrl through the stock OpenROAD flow to a routed block and prints its routing, slack and power figures. `make model-check` runs the model bench on the schematic at typical without mismatch and holds its DNL and INL to the specification's limits, which is how the planted narrow unary cell is caught. `make layout` draws the array and prints the estimate of its avdd drop, `make extracted` extracts it and merges its parallel fingers, and `make layout-plot` redraws the picture above. After a sign-off run, `make key-figures` writes the datasheet's table of key figures and `python3 doc/plots/make_plots.py` redraws the plots in doc/plots, and `make timing-plot` draws the timing diagrams from an Icarus run of the logic. The Python tests need pytest and numpy, which .ci/run installs.

The repository is licensed under the Apache License 2.0 (LICENSE), as the kit is.

## Sign-off

`signoff` is a required tool: the project's sign-off command, installed on the machine and not part of this repository. `signoff run signoff/bramp.toml` runs every bench at the three corners of signoff/bramp.limits.toml (tt; ss at -40 C and 3.0 V with wcs passives; ff at 85 C and 3.6 V with bcs passives), with fixed-seed mismatch samples where matching matters, and holds each figure to the specification's limit. `signoff run signoff/bramp_array.toml` checks the drawn array: DRC, LVS, its C-only extraction and its own matching row. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, with its reason, and .ci/run prints that list.

## CI

.ci/run installs what it uses (make, patch and rsync from Debian, pytest, numpy and matplotlib from PyPI), checks that signoff, ngspice, Icarus Verilog, KLayout, OpenROAD, Yosys, OpenSTA, the PDK and OpenROAD-flow-scripts are present, builds the logic's Icarus images, draws the array and extracts it (`make extracted`), runs `signoff run` on every configuration in signoff/, prints signoff/pending, fails on SIGNOFF FAIL or ERROR, and then runs `make test`.

The recorded run is .ci/run in a clean clone with CI=true and an empty HOME, made on the last revision that changed a circuit, bench or script (the commits after it change only documents, the plots drawn from that run and the wording of the fine ramp row's reason), on this project's 8-core machine with nothing else running. The whole of .ci/run took 1591 s (27 minutes), and both configurations ended SIGNOFF PASS (the stretch row gain_mode_dynamic_range_aim is printed as missed, 88.2 dB against 90 aimed at, and gates nothing). Measured from the run folders (from each run's .cmd file to its last file), the benches of signoff/bramp.toml used 111.8 core-minutes and those of signoff/bramp_array.toml 3.3. The checks that keep no run folder add 3.9: DRC 21 s, LVS 7 s, extraction 7 s, the four planted faults of signoff/bramp.toml 135 s and the array's layout fault 66 s, each counted as if it had run on one core. The sign-off run used about 119 of the 160 core-minutes. The longest single run was the function bench in gain mode at tt, 8.7 minutes, and the longest ramp run 8.1 minutes (ff_hot). The flow bench runs the flow on one core. Run times on this machine vary: in the two recorded runs before this one the longest ramp runs took 11.8 and 13.4 minutes.

| Bench | Runs | Core-minutes |
|---|---|---|
| ramp | 3 | 23.9 |
| function | 3 | 19.0 |
| model | 12 | 17.0 |
| calibration | 3 | 14.2 |
| function_gain | 1 | 8.6 |
| drift | 3 | 6.3 |
| ramp_fine | 1 | 5.7 |
| startup | 3 | 5.4 |
| linearity | 24 | 4.8 |
| array (Magic's per-finger netlist) | 4 | 3.3 |
| flow | 1 | 2.6 |
| power | 1 | 1.8 |
| noise, stability, loop, load, logic | 13 | 2.6 |
| DRC, LVS, extraction, faults | | 3.9 |
| total | | 119 |

A full sign-off run of the first cut, with the schematic array and the staircase linearity bench, used 222 core-minutes. What was tried to cut it is in Design failures, section Benches and simulation time.
