# Full-scale drift

## Method

Full scale is trimmed once at start of frame and must then hold within 0.75% of its 27 C value over temperature and supply. The drift bench (benches/drift.py) measures this on the whole top cell bramp, as transistors, at each process corner. It is a command bench that builds two decks from `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` and runs them in `$SIGNOFF_DIR`.

The first deck is the trim search of benches/calibration.sp at 27 C, avdd 3.3 V and dvdd 1.2 V, with the reference at exactly 1.000 V (`vref_shift` is set to 0). The corner's process, resistor and capacitor models are kept, and its own temperature and supplies are replaced. The bench reads `trim_code` and `full_scale_v` from that run.

The second deck holds that code on static trim inputs and finds full scale at DC. Every select line (therm0 to therm30, bin0 to bin4) is driven high for the top level and low for the bottom level, and full scale is the difference of the two values of `ramp`. Both levels are solved by `op` at each of the nine conditions below. Drift is the worst |FS - FS(27 C, 3.3 V)| in percent of FS(27 C, 3.3 V).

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

With clk held low the drivers' clocked pull-downs stay on, so every switch latch follows its select at DC. The plots are destroyed before each `op`, so a failed solution leaves no stale `v(ramp)` to be read. The bench exits non-zero on any ngspice error, on a transient operating point, on a missing or non-finite value and on a trim code outside 0 to 31.

## Figures

| Figure | Meaning |
|---|---|
| fs_drift_pct | worst drift over the nine conditions (%) |
| trim_code | code found by the search at 27 C |
| calibration_full_scale_v | full scale measured by the search deck on the ramp |
| fs_27c_v | DC full scale at 27 C, 3.3 V with the code held |
| worst_temp_c, worst_avdd_v, worst_dvdd_v | condition of the worst drift |

## Results

Figures are from the schematic. A run at tt takes about 10 minutes of one core, of which the trim search takes 7 and the 18 operating points 3.

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| fs_drift_pct | 0.155 | | 0.152 | at most 0.75 |
| trim_code | 15 | | 15 | |
| calibration_full_scale_v | 0.99843 | | 0.99829 | |
| fs_27c_v | 0.99855 | | 0.99847 | |
| worst condition | -40 C, 3.6 V | | -40 C, 3.6 V | |

## Design failures

- The drift bench lists only bramp among its cells, so its netlist lacks the sg13g2_buf_8 that benches/logic_io.sp uses for the clock, and the trim search deck could not be elaborated. The bench now copies any standard cell that the search deck uses and the netlist lacks from the kit's sg13g2_stdcell.spice into the run folder.
- The first trim search ran with the earlier measure windows of benches/calibration.sp, whose code-0 sample at 41.5 clocks after cal_done fell beyond the 7.9 us run. The bench failed as intended on the failed measure. The windows have since moved to 15.5 and 31.5 clocks.
- At tt with code 15, one operating point printed a singular matrix warning on the V-to-I resistor string before gmin stepping converged. A bare match on that warning failed a sound run, so the bench now fails only on errors and on the transient fallback that follows a real non-convergence.
