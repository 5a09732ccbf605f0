# Calibration: trim settling and sequence timing

## Trim search

The search tries each trim bit from the MSB down in a trial of 28 clocks. A trial sets the trim code with the bit under test, code 1023 and the plate on vcal, asserts az 3 clocks later for 11 clocks, and 3 clocks after az falls steps the ramp to code 3 and the plate to avss. The decision is sampled 8.5 clocks after the ramp moves. The five trials take 140 clocks (7.0 us) at 20 MHz.

The trim DAC has 14 clocks (700 ns) from its change to the store at the fall of az. vbp carries the 2.4 pF filter capacitor and about 14 pF of array gates, fed through rppd w=1u l=5u (about 1.3 kohm) and the reference diode, and its time constant is about 120 ns at ss. The largest step of a search is 8 codes (4.3% of full scale), or up to 16 codes (8.6%) in the first trial when the previous frame's code sits at a rail. At the store 0.012% of full scale is left of the 8-code step at ss_cold (below), and the 16-code step leaves about 0.025% by the same time constant.

The filter resistor hardly sets the ramp noise, because most of the filtering comes from the array's gate capacitance against the diode's 1/gm. The noise estimate at tt is 77.8 uV rms with 5.2 kohm, 78.4 uV with 2.6 kohm, 78.7 uV with 1.3 kohm and 78.8 uV with 0.65 kohm (`signoff sim signoff/bramp.toml noise --corner tt`, against the 150 uV stretch goal). With 1.3 kohm it is 75.1 uV at ss_cold and 81.1 uV at ff_hot (`signoff sim signoff/bramp.toml noise -j 1 --corner ss_cold,ff_hot --out build/noise-runs`), where the first cut gave 75.4 and 79.2 uV.

## Settling at ss_cold

The calibration bench prints vbp and the ramp top where az falls in each trial, and the part of full scale still to come there. That part is the move of vbp from the store to the end of the trial, 13.5 clocks later, scaled by the change of full scale per volt of vbp between trials 1 and 2.

Nominal run of the mismatch set of `make dr-calibration` (ss, 3.0 V, wcs passives, at 27 C, vref 6% low, no mismatch):

| Trial | Code tried | vbp (V) | Ramp top (V) | Still to come (% of FS) | Bit |
|---|---|---|---|---|---|
| 1 | 16 | 1.8207 | 0.9436 | -0.0004 | kept |
| 2 | 24 | 1.8102 | 0.9841 | 0.0122 | kept |
| 3 | 28 | 1.8046 | 1.0059 | 0.0065 | dropped |
| 4 | 26 | 1.8074 | 0.9951 | -0.0037 | kept |
| 5 | 27 | 1.8060 | 1.0005 | 0.0012 | kept |

The decision threshold is vcal x 1023/1020 = 1.0029 V at the ramp top. The search ends at code 27 with full scale 0.046% from the target. The first cut stored full scale 500 ns after the trim change and ended at code 28 with 0.61%.

![vbp and ramp through the trim search at ss_cold](../plots/trim_settling_ss_cold.png)

The plot is the calibration bench at ss_cold in the sign-off run of .ci/run (extracted array, vref 6% low), drawn by `python3 doc/plots/make_plots.py`. `python3 doc/plots/trim_settling.py RUN` draws it from any calibration run folder, such as build/dr-calibration/mismatch/spec/calibration/ss_cold_temp_27 after `make dr-calibration`.

## Results

Schematic with estimated wire loads, whole circuit on transistors, at 27 C. The bench moves vref by -3%, -6% and +6% at tt, ss_cold and ff_hot, and `--at vref_shift` replaces that.

| Run | Corner | vref (V) | End code | Full scale error (%) | Largest step still to come (% of FS) | Wall time (min) |
|---|---|---|---|---|---|---|
| corner | tt | 0.97 | 21 | 0.060 | 0.006 | 6.3 |
| corner, nominal of the mismatch set | ss_cold | 0.94 | 27 | 0.046 | 0.012 | 5.4 |
| corner | ff_hot | 1.06 | 4 | 0.140 | 0.005 | 6.9 |
| vref 5% high | ss_cold | 1.05 | 6 | 0.208 | 0.006 | 6.2 |
| vref 5% low | ss_cold | 0.95 | 25 | 0.013 | 0.011 | 6.2 |
| vref 5% high | ff_hot | 1.05 | 6 | 0.172 | 0.005 | 6.4 |
| vref 5% low | ff_hot | 0.95 | 25 | 0.010 | 0.004 | 6.4 |
| mismatch sample 1 | ss_cold | 0.94 | 27 | 0.297 | 0.005 | 5.5 |
| mismatch sample 2 | ss_cold | 0.94 | 27 | 0.080 | 0.005 | 5.6 |
| mismatch sample 3 | ss_cold | 0.94 | 28 | 0.027 | 0.005 | 6.1 |
| mismatch sample 4 | ss_cold | 0.94 | 26 | 0.177 | 0.005 | 6.0 |

Every search lands within 0.30% of the target. The largest error, mismatch sample 1, comes from its last trial: code 27 put the ramp top 0.06 mV above the decision threshold and the bit was kept, which is well inside the comparator's ±1.5 mV share of the error budget. Code 26 would have left about -0.28%.

The tt and ff_hot rows come from `signoff sim signoff/bramp.toml calibration -j 2 --corner tt,ff_hot`. The vref and mismatch runs are the two commands of `make dr-calibration`:

    signoff sim signoff/bramp.toml calibration -j 2 --corner ss_cold,ff_hot --at vref_shift=0.05,-0.05 --out build/dr-calibration/vref
    signoff sim signoff/bramp.toml calibration -j 2 --corner ss_cold --samples 4 --out build/dr-calibration/mismatch

Wall times are for one run while one other calibration run shared the machine. The deck simulates 8.2 us, against 7.9 us before the trials grew by 6 clocks each, because the bottom level is now read at code 0 before the search and the top 13.5 clocks after `cal_done`, where the old deck waited 15.5 clocks for the top and 16 more for the bottom. The first cut's deck, run from a copy of the previous revision with `signoff sim signoff/bramp.toml calibration -j 1 --corner ff_hot`, took 7.5 minutes of wall time at ff_hot on the same shared machine. Neither deck stays under 6 minutes at ff_hot.

## Results with the drawn array

The array was drawn afterwards, and its extraction adds 3.66 pF of wiring on vbp. The same runs were repeated with the extracted array on the final revision (`signoff sim signoff/bramp.toml calibration -j 4 --corner ss_cold,ff_hot --at vref_shift=0.05,-0.05`, and `--corner ss_cold --samples 4`, which are the commands of `make dr-calibration` with four runs at a time), and the sign-off run gives the corner figures.

| Run | Corner | End code | Full scale error (%) |
|---|---|---|---|
| sign-off run | tt, ss_cold, ff_hot | 21, 27, 4 | 0.067, 0.040, 0.132 |
| vref +5 % / -5 % | ss_cold | 6 / 25 | 0.205 / 0.007 |
| vref +5 % / -5 % | ff_hot | 6 / 25 | 0.164 / 0.019 |
| mismatch samples 1 to 4 | ss_cold | 27, 27, 27, 28 | 0.097, 0.325, 0.051, 0.156 |

Every search ends within ±0.35 % of its target. Sample 2 comes closest, at 0.325 %.

## Findings of the first-cut review

### AR1, trim settling

Failing case: vbp settled with a time constant of about 150 ns at tt and 190 ns at ss behind 5.2 kohm of rppd, and a trial stored full scale 500 ns after its trim bit changed, with 4 to 7% of the step still to come. At ss_cold the search ended at code 28 with full scale 0.61% high, where code 27 is right.

Fix: the filter resistor is 1.3 kohm (time constant about 120 ns at ss), and a trial changes the trim code 14 clocks (700 ns) before az falls. The logic testbench models the vbp lag and fails a search that stores full scale too early.

Run: the calibration bench at ss_cold (nominal run of `make dr-calibration`'s mismatch set) ends at code 27 with 0.046%, and at most 0.012% of full scale is still to come at any store. `signoff sim signoff/bramp.toml calibration -j 2 --corner tt,ff_hot` ends at code 21 (0.060%) and 4 (0.140%). `make dr-calibration` ends within 0.21% with vref 5% high and low at ss_cold and ff_hot, and within 0.30% in four mismatch samples at ss_cold. The logic testbench (`make rtl-test`) gives failures = 0, and 1812 failures when the trial leaves 11 clocks from the trim change to the store.

### AR2, sequence timing

Failing case: the comparator needs the plate on its level 2 clocks before az rises, az held 10 clocks, and neither plate nor ramp moving for 2 clocks after az falls. bramp_ctrl moved the plate on the edge where az rose, moved the plate 50 ns and the ramp 75 ns after az fell, and `az_start` held az for 8 clocks after a jump from code 0 to 959, for which the ramp needs about 10.5 clocks at ss. The comp bench checked its own sequence from an ideal ramp source.

Fix: a trim trial puts the plate on vcal 3 clocks before az, holds az 11 clocks and moves plate and ramp 3 and 3.5 clocks after az falls. `az_start` holds az 14 clocks and keeps busy 2 clocks longer. The logic testbench checks these rules on every clock, and comp runs bramp_ctrl in d_cosim.

Run: `signoff sim signoff/bramp.toml comp -j 1 --corner ss_cold,tt,ff_hot --out build/comp-runs`. Every trial decision is right and the search ends at code 10, with inputs of -1.27/+1.33 mV (tt), -1.14/+1.46 mV (ss_cold) and -1.30/+1.30 mV (ff_hot). At ss_cold the plate is within 0.054 mV of vcal as az rises 3.00 clocks after it moved, az lasts 11.0 clocks (14.0 after `az_start`), the plate and the ramp move 3.00 and 3.53 clocks after az falls, and the ramp moves by 5 uV after `az_start` ends. Each run takes under 2 minutes.
