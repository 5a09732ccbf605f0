# Bramp

Bramp is the 10-bit current-steering ramp DAC for the column single-slope ADCs of a dual-gain HDR automotive image sensor on IHP SG13G2. A V-to-I converter turns a 1.000 V bench reference into 62.5 uA across a 16 kohm rppd resistor, a 5-bit trim DAC scales that current in 0.5 % steps, and a cascoded PMOS array of 31 unary and 5 binary cells steers four times the trimmed current into a 4 kohm rppd load, so the ramp spans 1.0 V on sg13_hv devices from a 3.3 V supply. Full scale is a ratio of like parts. What is left (mismatch, op-amp offset and the reference's tolerance) is trimmed at the start of each frame by a successive-approximation search that compares the full-scale ramp with a bench level through the real column comparator. One ramp then makes the four matched conversions of a row: the low-gain and high-gain reads of one exposure of a floating-gate pixel, each a correlated double sample.

## Block diagram

```
 vref --> bramp_vtoi --iref--> bramp_trim --vbp--> bramp_array (31 unary + 5 binary) --ramp--> bramp_load (4 kohm)
              ^                   ^   vcp            ^ sw/swb x36              \--dump--> 0.5 V return
          bramp_bias -ibias,vcp   |                  |                            |
                              trim<4:0>        bramp_driver x36 <-- clk           +--> 10 pF (other columns)
                                  |                  ^ therm/bin                  |
       bramp_ctrl (counter, thermometer decoder, trim search) <-- cmp -- bramp_comp <-- ramp, pix, vcal
```

The blocks are hand-written SPICE in spice/, one subcircuit a file, and the logic is SystemVerilog in rtl/, which flow/run.sh takes through the stock OpenROAD flow. The Python model in model/ predicts the ramp and the sensor's conversion from block runs that the model bench makes at each corner and mismatch sample. The array is drawn common-centroid from the kit's pmosHV PCells by layout/bramp_array.py, and every bench that uses it simulates its extracted netlist. The documents in doc/ are the Bramp datasheet (ports, blocks, operation, layout, results and the record of changes), the Design review, and Design failures, the failures met on the way with their causes and fixes. doc/notes/ holds the notes on the comparator and pixel model, the logic, the calibration, the layout, the drift and the crossings.

![array layout](doc/plots/layout_array.png)

## Results

The table gives the worst value at each corner from the sign-off run of .ci/run in a clean clone of this revision (`signoff run signoff/bramp.toml` and `signoff run signoff/bramp_array.toml`; tables in build/signoff/NAME/spec/table.md). Corners: tt (27 C, 3.3 V), ss_cold (ss, -40 C, 3.0 V, wcs passives), ff_hot (ff, 85 C, 3.6 V, bcs passives). The source of each figure is the transistor schematic of every block, with the array as its extracted layout (C only, parallel fingers merged) wherever a bench uses the array. Linearity figures are the worst of eight fixed-seed mismatch samples at each corner.

| Row | Limit | tt | ss_cold | ff_hot | Source | Status |
|---|---|---|---|---|---|---|
| dnl (LSB) | at most 0.8 | 0.218 | 0.262 | 0.186 | extracted array | met |
| inl (LSB, endpoint) | at most 2 (stretch 1) | 0.476 | 0.557 | 0.418 | extracted array | met, stretch met |
| ramp_midscale (LSB, worse of rising and falling) | at most 0.5 | 0.057 | 0.042 | 0.070 | whole circuit, extracted array | met |
| phase_margin (deg, V-to-I loop) | at least 55 | 81.7 | 85.9 | 78.0 | schematic | met |
| loop_stability (deg, dump return and comparator auto-zero) | at least 55 | 67.1 | 67.6 | 67.1 | schematic, extracted array | met |
| bias_stability (deg, the project's own row) | at least 55 | 88.8 | 88.9 | 89.1 | schematic | met |
| startup (us after a 50 us avdd ramp) | at most 20 | 0 | 0 | 0 | whole circuit, extracted array | met, every current settled before the ramp ends |
| fs_calibrated (%, at 27 C) | at most 1 | 0.067 | 0.040 | 0.132 | whole circuit with the logic, extracted array | met |
| fs_drift (%) | at most 0.75 | 0.155 | 0.156 | 0.152 | reference path, extracted array and load | met |
| power (mW, tt) | at most 2.5 | 1.547 | | | whole circuit, extracted array | met |
| noise (uV rms, estimate from .noise) | stretch, at most 150 | 57.7 | 57.7 | 58.4 | whole circuit, extracted array | met |
| function_typical and function (LSB) | at most 2 | 0.311 | 0.485 | 0.709 | whole circuit with the logic, extracted array | met |
| logic_bench, logic_reset | 0 | 0, 0 | | | Icarus | met |
| area (um2) | reported | 1.236e5 | | | drawn array | reported |
| model_agreement (LSB, 4 samples) | at most 0.3 | 1.0e-5 | 1.5e-5 | 2.4e-5 | model against the extracted array's operating points at ten codes | met |
| flow_violations, flow_setup, flow_hold | 0, at least 0 ns, at least 0 ns | 0, 37.5 ns (slow), 0.090 ns (fast) | | | bramp_ctrl through the stock OpenROAD flow | met |

The calibration bench moves the reference by -3 %, -6 % and +6 % at tt, ss_cold and ff_hot, so that the trim search must reach codes near 22, 27 and 5 (it ended at 21, 27 and 4). The function bench reads one exposure of 8000 electrons at both gains. Its measured gain ratio (high-gain CDS code over low-gain CDS code) is 3.198, 3.198 and 3.165 at the three corners, and the pixel's sense node moves by at most 0.004 mV over a conversion window. Power counts avdd and dvdd with the standard cells of the bench, but not the synthesised bramp_ctrl, which the flow bench puts at 0.246 mW at 20 MHz (1.79 mW in all). The model bench predicts, from block runs on the same samples, a worst INL that equals the transistors' to within 0.00003 LSB, a ramp fit error of 0.06 to 0.12 LSB across midscale with mismatch, and for the sensor a dynamic range of 79.0 to 79.2 dB (against the pixel paper's 93.5 dB, because the 0.98 mV LSB at high gain and the 1 V span at low gain set both ends), a read noise of 8.0 to 8.1 e- and a stitch error of 0.1 to 2.3 % at the knee. The datasheet gives each block's current and the figures that the benches print beside their rows, and doc/notes/crossings.md the runs at the crossings of the specification's ranges.

## Set-up

Two commands do all the set-up on a fresh machine of this project's kind (Debian with ngspice 45, Icarus Verilog, KLayout, Magic, the IHP SG13G2 PDK under $PDK_ROOT, OpenROAD-flow-scripts under $FLOW_HOME with openroad and Yosys, and the `signoff` command):

    make function    # builds the logic, draws and extracts the array, and runs the whole circuit converting one pixel row at typical
    make test        # the measurement tests (pytest) and the logic's self-checking Icarus bench

`make bench BENCH=calibration CORNER=ss_cold` runs one bench at one corner. `make dr-calibration` repeats the trim search with the reference 5 % high and 5 % low at ss_cold and ff_hot and with four mismatch samples at ss_cold, and `make crossings` runs each block's shortest bench at the four crossings of the specification's ranges that the corners leave out (results in doc/notes/crossings.md). `make flow` takes bramp_ctrl through the stock OpenROAD flow to a routed block and prints its routing, slack and power figures. `make model-check` runs the model bench on the schematic at typical without mismatch and holds its DNL and INL to the specification's limits, which is how the planted narrow unary cell is caught. `make layout` draws the array, `make extracted` extracts it and merges its parallel fingers, and `make layout-plot` redraws the picture above. The Python tests need pytest and numpy, which .ci/run installs.

## Sign-off

`signoff` is a required tool: the project's sign-off command, installed on the machine and not part of this repository. `signoff run signoff/bramp.toml` runs every bench at the three corners of signoff/bramp.limits.toml (tt; ss at -40 C and 3.0 V with wcs passives; ff at 85 C and 3.6 V with bcs passives), with fixed-seed mismatch samples where matching matters, and holds each figure to the specification's limit. `signoff run signoff/bramp_array.toml` checks the drawn array: DRC, LVS, its C-only extraction and its own matching row. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, with its reason, and .ci/run prints that list.

## CI

.ci/run installs what it uses (make, patch and rsync from Debian, pytest, numpy and matplotlib from PyPI), checks that signoff, ngspice, Icarus Verilog, KLayout, OpenROAD, Yosys, OpenSTA, the PDK and OpenROAD-flow-scripts are present, builds the logic's Icarus images, draws the array and extracts it (`make extracted`), runs `signoff run` on every configuration in signoff/, prints signoff/pending, fails on SIGNOFF FAIL or ERROR, and then runs `make test`.

The recorded run is .ci/run in a clean clone of this revision with CI=true and an empty HOME, on this project's 8-core machine with nothing else running. The whole of .ci/run took 1559 s (26 minutes), and both configurations ended SIGNOFF PASS. Measured from the run folders (from each run's .cmd file to its last file), the benches of signoff/bramp.toml used 130.8 core-minutes and those of signoff/bramp_array.toml 0.2. The checks that keep no run folder add 4.0: DRC 18 s, LVS 6 s, extraction 6 s, the three planted faults of signoff/bramp.toml 133 s and the array's layout fault 76 s, each counted as if it had run on one core. The sign-off run used about 135 of the 160 core-minutes. The longest single run was the ramp bench at ss_cold, 11.8 minutes, and the longest model run 2.0 minutes (ss_cold). The flow bench runs the flow on one core.

| Bench | Runs | Core-minutes |
|---|---|---|
| ramp | 3 | 35.2 |
| function | 3 | 29.1 |
| calibration | 3 | 21.2 |
| model | 12 | 18.1 |
| startup | 3 | 5.8 |
| drift | 3 | 5.5 |
| linearity | 24 | 5.3 |
| flow | 1 | 4.4 |
| power | 1 | 2.5 |
| noise | 3 | 2.3 |
| stability, loop, logic, array | 11 | 1.7 |
| DRC, LVS, extraction, faults | | 4.0 |
| total | | 135 |

A full sign-off run of the first cut, with the schematic array and the staircase linearity bench, used 222 core-minutes. What was tried to cut it is in Design failures, section Benches and simulation time.
