# Bramp

Bramp is the 10-bit current-steering ramp DAC for the column single-slope ADCs of a dual-gain HDR automotive image sensor on IHP SG13G2. A V-to-I converter turns a 1.000 V bench reference into 62.5 uA across a 16 kohm rppd resistor, a 5-bit trim DAC scales that current in 0.5 % steps, and a cascoded PMOS array of 31 unary and 5 binary cells steers four times the trimmed current into a 4 kohm rppd load, so the ramp spans 1.0 V on sg13_hv devices from a 3.3 V supply. Full scale is a ratio of like parts. What is left (mismatch, op-amp offset and the reference's tolerance) is trimmed at the start of each frame by a successive-approximation search that compares the full-scale ramp with a bench level through the real column comparator. One ramp then makes the four matched conversions of a row: the low-gain and high-gain reads of a floating-gate pixel, each a correlated double sample.

## Block diagram

```
 vref --> bramp_vtoi --iref--> bramp_trim --vbp--> bramp_array (31 unary + 5 binary) --ramp--> bramp_load (4 kohm)
              ^                   ^   vcp            ^ sw/swb x36              \--dump--> 0.5 V return
          bramp_bias -ibias,vcp   |                  |                            |
                              trim<4:0>        bramp_driver x36 <-- clk           +--> 10 pF (other columns)
                                  |                  ^ therm/bin                  |
       bramp_ctrl (counter, thermometer decoder, trim search) <-- cmp -- bramp_comp <-- ramp, pix, vcal
```

The blocks are hand-written SPICE in spice/, one subcircuit a file, and the logic is SystemVerilog in rtl/. The documents in doc/ are the Bramp datasheet (ports, blocks, operation, results and the record of changes), the Design review of the plan, and Design failures, the failures met on the way with their causes and fixes.

## Results

Every figure below is from the schematic with estimated wire loads (no block is drawn yet), from the sign-off run that .ci/run makes (`signoff run signoff/bramp.toml`, whose table lands in build/signoff/bramp/spec/table.md). Linearity figures are the worst of eight fixed-seed mismatch samples at each corner. Corners: tt (27 C, 3.3 V), ss_cold (ss, -40 C, 3.0 V, wcs passives), ff_hot (ff, 85 C, 3.6 V, bcs passives).

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| dnl (LSB) | at most 0.8 | 0.200 | 0.228 | 0.178 | met on the schematic; the array is not drawn yet |
| inl (LSB, endpoint) | at most 2 (stretch 1) | 0.427 | 0.493 | 0.382 | met on the schematic, stretch met too |
| ramp_midscale (LSB) | at most 0.5 | 0.022 | 0.011 | 0.027 | met on the schematic |
| phase_margin (deg) | at least 55 | 81.8 | 85.9 | 78.1 | met |
| startup (us after a 50 us avdd ramp) | at most 20 | 0.0 | 0.0 | 0.0 | met, already settled when the ramp ends |
| fs_calibrated (%, at 27 C) | at most 1 | 0.06 | 0.61 | 0.14 | met |
| fs_drift (%) | at most 0.75 | 0.155 | 0.147 | 0.152 | met |
| power (mW, tt) | at most 2.5 | 1.95 | | | met |
| noise (uV rms, estimate from .noise) | stretch, at most 150 | 77.8 | 75.4 | 79.2 | met |
| function_typical and function (LSB) | at most 2 | 0.50 | 0.30 | 0.98 | met |
| logic_bench, logic_reset | 0 | 0, 0 | | | met |
| model_agreement | at most 0.3 LSB | | | | open: the Python model is not built |
| flow_violations, flow_setup, flow_hold | 0, at least 0 ns | | | | open: the OpenROAD flow is not built |
| area (um2) | reported | | | | the array is not drawn |

The calibration bench moves the reference by -3 %, -6 % and +6 % at tt, ss_cold and ff_hot, so that the trim search must reach codes near 22, 27 and 5 (it ended at 21, 28 and 4). Power counts avdd and dvdd with the standard cells of the bench, but not the synthesised bramp_ctrl, which the plan budgets at 0.05 mW.

## Set-up

Two commands do all the set-up on a fresh machine of this project's kind (Debian with ngspice 45, Icarus Verilog, the IHP SG13G2 PDK under $PDK_ROOT and the `signoff` command):

    make function    # builds the logic and runs the whole circuit converting one pixel row at typical, printing the codes
    make test        # the measurement tests (pytest) and the logic's self-checking Icarus bench

`make bench BENCH=calibration CORNER=ss_cold` runs one bench at one corner, and `make dr-calibration` repeats the trim search with the reference 5 % high and 5 % low. The Python tests need pytest and numpy, which .ci/run installs.

## Sign-off

`signoff` is a required tool: the project's sign-off command, installed on the machine and not part of this repository. `signoff run signoff/bramp.toml` runs every bench at the three corners of signoff/bramp.limits.toml (tt; ss at -40 C and 3.0 V with wcs passives; ff at 85 C and 3.6 V with bcs passives), with fixed-seed mismatch samples where matching matters, and holds each figure to the specification's limit. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, with its reason, and .ci/run prints that list.

## CI

.ci/run installs what it uses (make, patch and rsync from Debian, pytest, numpy and matplotlib from PyPI), checks that signoff, ngspice, Icarus Verilog and the PDK are present, builds the logic's Icarus images, runs `signoff run` on every configuration in signoff/, prints signoff/pending, fails on SIGNOFF FAIL or ERROR, and then runs `make test`. On this project's 8-core machine the sign-off run of .ci/run in a clean clone took 1812 s (30 minutes), and the whole of .ci/run about 31 minutes. An earlier full sign-off run with the same benches took 2124 s and used 222 core-minutes. The longest single runs were then the function bench, about 20 minutes a corner, and the ramp bench, about 16 minutes a corner.

The whole-circuit benches have since been cut to the clocks that their figures need (see Design failures, section Benches and simulation time). The table gives single runs of `signoff sim signoff/bramp.toml BENCH --corner C` on this revision, on the 8-core machine while other work shared it. Times in seconds under Before are single runs of the earlier decks on the same machine, and times in minutes are from the earlier sign-off run. No whole sign-off run has been made since.

| Bench and corner | Before | After | Time points a clock, before and after |
|---|---|---|---|
| ramp, tt | 740 s, rising ramp only (8 us) | 731 s, rising and falling (14.5 us) | 119, 57 |
| ramp, ss_cold | about 15 minutes (8 us) | 725 s, rising and falling (14.5 us) | 54 after |
| function, tt | about 16 minutes (22.6 us) | 510 s (11.4 us) | 56 after |
| function, ss_cold | about 16 minutes | 1528 s with no shunt, about 650 s with it | 54 after |
| function, ff_hot | about 16 minutes | 639 s | 55 after |
| power, tt | 244 s (5.1 us) | 107 s (2.75 us) | 69, 55 |
| drift, tt | about 10 minutes | 410 s | |
| calibration, tt | about 7.5 minutes | 358 s, deck unchanged but for the shared harness | |

The function, power and drift runs at tt and ff_hot were made while the decks had no shunt at all, and the ramp and function runs at ss_cold with the 1 TΩ shunt that the decks now keep (see Design failures, section Logic and co-simulation). The targets of 10 minutes for the function bench, 6 for the ramp bench and 5 for the drift bench are not met on this machine.

