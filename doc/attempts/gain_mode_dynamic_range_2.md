# Gain-mode dynamic range, attempt 2: a larger pixel follower

The bench pixel's follower is drawn w=1u l=1u (twice the gate area, against its flicker noise) and the column bias w=2u l=6u (lower gm), on the design of attempt 1. The sense node's explicit capacitance is left as it was (cgate 0.82 fF).

Run: `signoff sim signoff/bramp.toml model --corner tt --samples 0` in a scratch copy of the project with those two device lines changed.

| Figure | Value |
|---|---|
| fine_dynamic_range_db | 85.93 dB (row: at least 87) |
| fine_read_noise_e | 3.85 e- |
| chain gain | 0.725 (0.843 in attempt 1) |
| follower, column bias after CDS | 2.12, 0.78 e- |
| follower below 100 kHz | 1.82 e- |
| largest charge | 76.2 ke- |

The larger gate adds about 0.56 fF to the sense node, which lowers the chain's gain by 14 %, so the noise in electrons rose although it fell in volts.
