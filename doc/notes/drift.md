# Full-scale drift

## Method

Full scale is trimmed once at start of frame and must then hold within 0.75% of its 27 C value over temperature and supply. The drift bench (benches/drift.py) measures this on the whole top cell bramp, as transistors, at each process corner. It is a command bench that builds two decks from `$SIGNOFF_HEADER`, `$SIGNOFF_NETLIST` (the leaf blocks), spice/bramp.sp and the shared bench harness benches/harness.sp, and runs them in `$SIGNOFF_DIR`.

The first deck is the trim search of benches/calibration.sp at 27 C, avdd 3.3 V and dvdd 1.2 V, with the reference at exactly 1.000 V (`vref_shift` is set to 0). The corner's process, resistor and capacitor models are kept, and its own temperature and supplies are replaced. The step ceiling is 10 ns, and the run stops two clocks after cal_done rises, because the full-scale measure that follows in benches/calibration.sp is that bench's own figure. The bench reads `trim_code` and requires cal_done to be high.

The second deck holds that code on static trim inputs and finds full scale at DC. Every select line (therm0 to therm30, bin0 to bin4) is driven high for the top level and low for the bottom level, and full scale is the difference of the two values of `ramp`. At each of the nine conditions below both levels come from one `dc` sweep of the select level from 0 to dvdd, so the top level starts from the bottom one. Drift is the worst |FS - FS(27 C, 3.3 V)| in percent of FS(27 C, 3.3 V).

| Temperature (C) | avdd (V) | dvdd (V) |
|---|---|---|
| -40, 27, 85 | 3.0 | 1.08 |
| -40, 27, 85 | 3.3 | 1.2 |
| -40, 27, 85 | 3.6 | 1.32 |

## Bench conditions

| Input | Level | Source |
|---|---|---|
| therm0 to therm30, bin0 to bin4 | dvdd (top), 0 (bottom) | 200 ohm |
| trim0 to trim4 | from the trim code, dvdd or 0 | 200 ohm |
| az | dvdd | 200 ohm |
| cal_sel, cal_low, clk | 0 | 200 ohm |
| vref, vcal | 1.000 V | 1 kohm |
| pix | 2.1 V | 10 kohm |
| ramp load | cap_cmim w=81.65u l=81.65u (10 pF) | |

The supplies, reference sources, top instance and ramp load are those of the harness, with its logic I/O replaced by the static levels above. With clk held low the drivers' clocked pull-downs stay on, so every switch latch follows its select at DC. The plots are destroyed before each sweep, so a failed solution leaves no stale `v(ramp)` to be read. The bench exits non-zero on any ngspice error, on a transient operating point, on a missing or non-finite value and on a trim code outside 0 to 31.

## Figures

| Figure | Meaning |
|---|---|
| fs_drift_pct | worst drift over the nine conditions (%) |
| trim_code | code found by the search at 27 C |
| fs_27c_v | DC full scale at 27 C, 3.3 V with the code held |
| worst_temp_c, worst_avdd_v, worst_dvdd_v | condition of the worst drift |

## Results

Figures are from the schematic. A run at tt took 410 s of one core on a shared machine (`signoff sim signoff/bramp.toml drift --corner tt` on this revision), of which the trim search took 251 s and the nine sweeps 158 s. The earlier bench, which ran the whole calibration deck with a 2 ns ceiling and solved 18 operating points, took about 10 minutes, 7 for the search and 3 for the operating points.

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| fs_drift_pct | 0.155 | | 0.152 | at most 0.75 |
| trim_code | 15 | | 15 | |
| fs_27c_v | 0.99855 | | 0.99847 | |
| worst condition | -40 C, 3.6 V | | -40 C, 3.6 V | |

## Design failures

- The drift bench lists only bramp among its cells, so its netlist lacks the sg13g2_buf_8 that benches/logic_io.sp uses for the clock, and the trim search deck could not be elaborated. The bench now copies any standard cell that the search deck uses and the netlist lacks from the kit's sg13g2_stdcell.spice into the run folder.
- The first trim search ran with the earlier measure windows of benches/calibration.sp, whose code-0 sample at 41.5 clocks after cal_done fell beyond the 7.9 us run. The bench failed as intended on the failed measure. The windows have since moved to 15.5 and 31.5 clocks.
- At tt with code 15, one operating point printed a singular matrix warning on the V-to-I resistor string before gmin stepping converged. A bare match on that warning failed a sound run, so the bench now fails only on errors and on the transient fallback that follows a real non-convergence.
