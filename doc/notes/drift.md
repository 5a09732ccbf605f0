# Full-scale drift

## Method

Full scale is trimmed once at start of frame and must then hold within 0.75% of its 27 C value over temperature and supply. The drift bench (benches/drift.py) is a command bench that measures this at each process corner on the reference path, the extracted array and the load as transistors (bramp_bias, bramp_vtoi, bramp_trim, bramp_array, bramp_load), at dc. The switch gates sit at avdd or 0 behind 500 ohm, as the latch drivers leave them between clock edges.

The trim code is found first, at 27 C, avdd 3.3 V and dvdd 1.2 V with the reference at 1.000 V, by the rule of bramp_ctrl's search: from bit 4 down, a trial keeps its bit when the ramp falls less than vcal (1.000 V) from code 1023 to code 3. Each trial takes the two levels from operating points. The logic itself, with the comparator, runs in the calibration bench (fs_calibrated). Where full scale lies within the comparator's residual of a decision, the two searches can end one code apart (code 15 here and 16 in the calibration logic at ss_cold with a nominal reference), and since drift is taken against the code's own 27 C value, such a difference moves the figure by under 0.01%.

With that code held, full scale is the ramp at code 1023 less the ramp at code 0, at each of the nine conditions below. The first version ran the logic's trim search as a transient in this bench too, which cost about 7 minutes a corner and, with a 10 ns step ceiling, stopped with 'timestep too small' at ff_hot.

| Temperature (C) | avdd (V) | dvdd (V) |
|---|---|---|
| -40, 27, 85 | 3.0 | 1.08 |
| -40, 27, 85 | 3.3 | 1.2 |
| -40, 27, 85 | 3.6 | 1.32 |

## Bench conditions

| Input | Level | Source |
|---|---|---|
| switch gates sw0 to sw35 | 0 (on) or avdd (off) | 500 ohm |
| switch gates swb0 to swb35 | the complement of their sw | 500 ohm |
| trim0 to trim4 | from the trim code, dvdd or 0 | 1 kohm |
| vref | 1.000 V | 1 kohm |
| ramp load | bramp_load and cap_cmim w=81.65u l=81.65u (10 pF) | |

## Figures

| Figure | Meaning |
|---|---|
| fs_drift_pct | worst drift over the nine conditions (%) |
| trim_code | code found by the search at 27 C |
| fs_27c_v | DC full scale at 27 C, 3.3 V with the code held |
| worst_temp_c, worst_avdd_v, worst_dvdd_v | condition of the worst drift |

## Results

Figures are from the extracted array, single runs of `signoff sim signoff/bramp.toml drift --corner C` on this revision, about 2 minutes each (the search 44 s and the nine conditions 81 s at tt).

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| fs_drift_pct | 0.1549 | 0.1563 | 0.1524 | at most 0.75 |
| trim_code | 15 | 15 | 15 | |
| fs_27c_v | 0.99855 | 0.99858 | 0.99847 | |
| worst condition | -40 C, 3.6 V | -40 C, 3.6 V | -40 C, 3.6 V | |

## Design failures

- The earlier bench, which ran the logic's search as a transient, listed only bramp among its cells, so its netlist lacks the sg13g2_buf_8 that benches/logic_io.sp uses for the clock, and the trim search deck could not be elaborated. The bench now copies any standard cell that the search deck uses and the netlist lacks from the kit's sg13g2_stdcell.spice into the run folder.
- The first trim search ran with the earlier measure windows of benches/calibration.sp, whose code-0 sample at 41.5 clocks after cal_done fell beyond the 7.9 us run. The bench failed as intended on the failed measure. The windows have since moved to 15.5 and 31.5 clocks.
- At tt with code 15, one operating point printed a singular matrix warning on the V-to-I resistor string before gmin stepping converged. A bare match on that warning failed a sound run, so the bench now fails only on errors and on the transient fallback that follows a real non-convergence.
