# Gain-mode dynamic range, attempt 1: the quiet comparator

The comparator's first stage is narrowed in conversion by a 1.2 pF capacitor to a 180 kHz corner, its pair is w=40u l=2u behind 500 fF, and the row's windows lead their crossings as the quiet comparator needs (gain-4 reset from code 1023 over 128 codes). The bench pixel is unchanged (follower w=1u l=0.5u, column bias w=2u l=2u).

Run: `signoff sim signoff/bramp.toml model --corner tt --samples 0` (model bench, block runs on the extracted array, comparator and pixel as schematics, no mismatch).

| Figure | Value |
|---|---|
| fine_dynamic_range_db | 86.27 dB (row: at least 87) |
| fine_read_noise_e | 3.45 e- |
| quantisation of the fine step | 2.52 e- |
| comparator, follower, column bias, row select, ramp after CDS | 0.86, 2.00, 0.78, 0.12, 0.28 e- |
| follower below 100 kHz | 1.73 e- |
| largest charge | 70.98 ke- |

The comparator, at 0.86 e-, is now under its planned share. The follower's flicker noise after CDS is the largest analog source, and with the quantisation it takes the read noise past the 3.19 e- that 87 dB at 71 ke- allows.
