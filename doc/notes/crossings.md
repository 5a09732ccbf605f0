# Crossings of the specification's ranges

The sign-off corners put slow process with cold and low supply, and fast process with hot and high supply. Each block's shortest bench was also run once, outside CI, at the four crossings that those corners leave out. They are the corners of signoff/crossings/bramp_crossings.toml, which includes the project's configuration, and `make crossings` runs them. The comparator's auto-zero loop has its lowest margin at ss_cold_bcs, so signoff/bramp_crossing_rows.toml, which CI runs, holds it there to the 55 degrees of loop_stability (row comp_loop_ss_cold_bcs).

| Crossing | Process | Temperature | avdd, dvdd | Passives |
|---|---|---|---|---|
| ss_cold_high | ss | -40 C | 3.6 V, 1.32 V | wcs |
| ff_hot_low | ff | 85 C | 3.0 V, 1.08 V | bcs |
| ss_cold_bcs | ss | -40 C | 3.0 V, 1.08 V | bcs |
| ff_hot_wcs | ff | 85 C | 3.6 V, 1.32 V | wcs |

## Results

Every block ran at every crossing. The array is the extracted one with its fingers merged. Linearity is the worst of eight fixed-seed mismatch samples at each crossing, and every one of the 32 runs finished. The other benches ran once at each crossing.

| Bench, figure | ss_cold_high | ff_hot_low | ss_cold_bcs | ff_hot_wcs | Limit |
|---|---|---|---|---|---|
| linearity, dnl (LSB) | 0.262 | 0.186 | 0.237 | 0.205 | 0.8 |
| linearity, inl (LSB) | 0.557 | 0.418 | 0.510 | 0.455 | 2 (stretch 1) |
| loop, phase margin (deg) | 85.8 | 77.9 | 83.1 | 80.2 | 55 |
| stability, worst other loop (deg) | 66.3 | 69.6 | 65.7 | 69.0 | 55 |
| stability, comparator auto-zero loop, bench source on pix (deg) | 84.9 | 72.4 | 65.7 | 76.1 | 55 (project's row at ss_cold_bcs) |
| stability, comparator auto-zero loop, bench pixel's column on pix (deg) | 90.1 | 79.0 | 71.0 | 82.3 | 55 (project's row at ss_cold_bcs) |
| stability, bias loop (deg) | 88.5 | 89.3 | 91.4 | 90.0 | 55 (project's row) |
| startup (us after the avdd ramp) | 0 | 0 | 0 | 0 | 20 |
| startup, bias current (uA) | 9.79 | 10.54 | 12.50 | 8.08 | 6 to 15 |
| load, dump at rest (V) | 0.573 | 0.430 | 0.447 | 0.494 | |
| load, dump return current (uA) | 42.8 | 42.9 | 40.7 | 44.4 | |
| driver, crossing level (share of avdd) | 0.007 | 0.010 | 0.022 | 0.008 | |
| comp, calibration decisions at ±1.3 mV | right | right | right | right | |
| comp, delay (ns) | 60.2 | 58.2 | 58.6 | 69.5 | |
| comp, fall of the column in the high-gain read (V) | 0.922 | 0.896 | 0.903 | 0.917 | |
| linearity at gain 4, dnl (LSB of the fine step) | 0.262 | 0.186 | 0.237 | 0.205 | 0.8 |
| linearity at gain 4, inl (LSB of the fine step) | 0.556 | 0.418 | 0.509 | 0.454 | 2 |
| linearity, gain ratio error (%) | 0.259 | 0.262 | 0.259 | 0.263 | 1 |
| load, gain switch error (%) | 0.0003 | 0.0027 | 0.0002 | 0.0028 | 0.1 (project's row) |

## Runs

The runs are `signoff sim signoff/crossings/bramp_crossings.toml BENCH --corner CROSSING` on the revisions named below.

- linearity, loop, load and driver: `make crossings` on the revision that added the crossings configuration and the dc linearity bench, with the dump return's 2 pF feed capacitor. Neither of these benches depends on that capacitor.
- stability: rerun after the feed capacitor became 3 pF. With 2 pF the dump return had 57.4 deg at ss_cold_bcs.
- startup and comp: one run each at the same revision. The comparator bench's operating point failed at ff_hot_low ('timestep too small' in the transient operating point), because its input gates had only its 10 TOhm shunt to define them. The bench now starts them at the reset level (1.6 V), as the whole-circuit benches do, and the ff_hot_low figures come from that run.

- gain mode and the pixel's lower reset: `make crossings` again on the revision that added the gain mode, for every bench listed there. The comparator bench then failed at ss_cold_high: its 23 500-electron packet made the column fall 0.942 V in the high-gain read, more than the ramp can fall below the auto-zero code (0.939 V at code 0), so the crossing was never reached. The chain's gain no longer compresses near reset, which had kept that fall smaller. The bench's packet is now 23 000 electrons, the column falls 0.896 to 0.922 V, and the comparator figures above are from that run, with the three sign-off corners rerun too (falls 0.903 to 0.917 V, every decision right).
- stability on the quiet comparator: `signoff sim signoff/crossings/bramp_crossings.toml stability --corner ss_cold_high,ff_hot_low,ss_cold_bcs,ff_hot_wcs -j 4` on the revision that added the comparator's 15 kohm zero resistor, which gives the stability figures above. The worst other loop is the dump return's, except at ss_cold_bcs, where the comparator's and the dump return's are 65.7 and 65.8 deg. The comparator's loop is cut at its pixel-side auto-zero switch, with pix from 2.1 V through 10 kohm and from the bench pixel's column (4 uA follower on 200 fF, sense node floating at its reset level).

Every block works and meets its rows at every crossing in these runs. The stability figures are from the quiet comparator. The comp and startup figures are from the comparator before it was made quiet, and comp and startup were not run again at the crossings.
