# Gain-mode dynamic range, attempt 3: the larger follower within the sense node's 3.42 fF

As attempt 2, with the follower's larger gate counted in the sense node's 3.42 fF (cgate 1.4 fF), so that the conversion gain of the pixel model is kept.

Run: `signoff sim signoff/bramp.toml model --corner tt --samples 0` in a scratch copy of the project with the follower, column bias and cgate changed in the pixel model and its decks.

| Figure | Value |
|---|---|
| fine_dynamic_range_db | 86.61 dB (row: at least 87) |
| fine_read_noise_e | 3.37 e- |
| chain gain | 0.850 |
| comparator, follower, column bias, row select, ramp after CDS | 0.85, 1.92, 0.70, 0.10, 0.27 e- |
| follower below 100 kHz | 1.65 e- |
| largest charge | 72.1 ke- |

Twice the gate area lowered the follower's share by only 4 %. At 87 dB and 71 ke- the read noise may be 3.19 e-, of which the fine step's quantisation takes 2.52 e-, which leaves 1.94 e- for every analog source, and the follower alone needs more than that share of a pixel of the pixel paper's pitch. The row is out of reach with this pixel and step, and the design keeps the follower of attempt 1. A finer step (gain 8 of the same load) is the next step for the range.
