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

The blocks are hand-written SPICE in spice/, one subcircuit a file, and the logic is SystemVerilog in rtl/. The datasheet (doc/datasheet.rst) gives ports, sizes, operation and the record of changes, doc/design_review.rst keeps the review of the plan, and doc/failures.rst the design failures met on the way.

## Results

RESULTS_TABLE

## Set-up

Two commands do all the set-up on a fresh machine of this project's kind (Debian with ngspice 45, Icarus Verilog, the IHP SG13G2 PDK under $PDK_ROOT and the `signoff` command):

    make function    # builds the logic and runs the whole circuit converting one pixel row at typical, printing the codes
    make test        # the measurement tests (pytest) and the logic's self-checking Icarus bench

`make bench BENCH=calibration CORNER=ss_cold` runs one bench at one corner, and `make dr-calibration` repeats the trim search with the reference 5 % high and 5 % low. The Python tests need pytest and numpy, which .ci/run installs.

## Sign-off

`signoff` is a required tool: the project's sign-off command, installed on the machine and not part of this repository. `signoff run signoff/bramp.toml` runs every bench at the three corners of signoff/bramp.limits.toml (tt; ss at -40 C and 3.0 V with wcs passives; ff at 85 C and 3.6 V with bcs passives), with fixed-seed mismatch samples where matching matters, and holds each figure to the specification's limit. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, with its reason, and .ci/run prints that list.

CI_TIMES
