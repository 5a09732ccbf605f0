# Reference path

## Bias cell

bramp_bias is a threshold-referenced self-biased source. The current through the rppd string (103 kohm, four segments of w=1u l=101u) is the gate-source voltage of xn1 divided by the resistance, and the output diode xp2 (sg13_hv_pmos w=4u l=4u) carries exactly that current. With xn1 at about 0.4 V overdrive its gate-source voltage rises at ss_cold and falls at ff_hot nearly in step with the rppd sheet resistance, so the current moves by less than 5% across the three corners.

The cell has a stable zero-current state. A weak always-on PMOS (xs1, about 0.5 uA) holds the kick node high until the core runs, and the kick lifts the core node through an NMOS follower (xs3). Once the resistor node exceeds one NMOS threshold, xs2 pulls the kick node to avss and the start-up path is off.

The cascode gate vcp comes from a replica stack carrying 5 uA. A long device (w=2.8u l=8u) runs in triode under a diode at the array cascode's current density (w=10u l=1u, bulk on avdd). The triode drop stands for the array source's saturation voltage plus margin, and the diode tracks the cascode threshold including body effect, so vcp sits near avdd - 1.69 V at every corner and supply.

## V-to-I converter

bramp_vtoi is a two-stage Miller op-amp with a PMOS input pair (20 uA tail) and an NMOS common-source second stage (30 uA), compensated by 1 pF of cap_cmim in series with about 5 kohm of rppd. Its output drives the NMOS follower xn8 (w=40u l=1u) onto R_vi, four copies of the load segment (rppd w=2u l=30.7u). The inverting input is the port fb, and the mirror diode of the first stage sits on the fb side so that the loop through the follower closes with negative sign.

## Results

Figures are from the schematic, with the stand-in reference diode (sg13_hv_pmos w=128u l=8u and 10 pF) on iref in the loop bench and the whole top cell bramp in the startup bench.

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| loop.phase_margin_deg | 81.8 | 85.9 | 78.1 | at least 55 |
| loop.unity_gain_mhz | 11.2 | 11.4 | 11.5 | |
| loop.dc_gain_db | 89.3 | 89.7 | 88.4 | |
| startup.settle_us (50 us ramp) | 0 | 0 | 0 | at most 20 |
| startup.inband_us (from the start of the ramp) | 38.6 | 43.9 | 34.3 | |
| startup.settle_fast_us (1 us ramp) | 1.63 | 1.85 | 1.43 | |
| startup.full_scale_v at code 1023 | 0.9980 | 0.9975 | 0.9984 | |

The slow-ramp figure is zero because full scale is within 0.1% of its final value before avdd reaches its end value (at 2.55 V, 2.63 V and 2.47 V of avdd).

| Operating point | tt | ss_cold | ff_hot |
|---|---|---|---|
| current of a w=4u l=4u PMOS on ibias, drain at 1.0 V (uA) | 10.12 | 9.79 | 10.57 |
| avdd - ibias (V) | 1.518 | 1.534 | 1.497 |
| ibias (V) | 1.782 | 1.466 | 2.103 |
| avdd - vcp (V) | 1.693 | 1.685 | 1.696 |
| vcp (V) | 1.607 | 1.315 | 1.904 |
| I_ref (uA) | 62.5 | 57.4 | 68.6 |
| op-amp offset, sense - vref (uV) | -31 | -27 | -35 |
| avdd current of bias and op-amp, without I_ref (uA) | 76.2 | 73.6 | 79.6 |

With the cascoded reference diode and one array cell at a 1.45 V switch source, every source and cascode device stays at least 0.19 V above its saturation voltage over process ss and ff, -40 and 85 C, avdd 3.0 and 3.6 V, and rppd wcs and bcs in all combinations. The ibias current spans 8.1 to 12.6 uA over those crossings, because it goes inversely with the rppd sheet resistance.

## Design failures

A constant-gm cell (NMOS pair with a 4:1 ratio and an rppd source resistor) gave 13.7 uA at tt, 10.2 uA at ss_cold and 18.8 uA at ff_hot for one resistor value, far outside the 10% that the consumers of ibias expect. Its current goes as the inverse of mobility (or as absolute temperature in weak inversion) and falls further with the wcs sheet resistance. It was replaced by the threshold-referenced cell, which moves by -3% and +4.5% at the same corners.

The first start-up device pulled ibias to avss directly. At tt the operating point settled with ibias held at 0.42 V and the resistor node at 0.41 V, below the threshold of the release transistor, so the kick never let go. The kick now lifts the core node through an NMOS follower, which cannot hold the core away from its operating point.

Without the start-up device the bias cell stays at 8 nA after a 50 us avdd ramp at ss_cold, which confirms that the zero-current state is real and that the start-up device is needed.

vcp from a single diode (w=2u l=8u at 5 uA) was almost constant at avdd - 1.85 V over the corners. That left the cascode of the trim's reference diode only 0.13 V above its saturation voltage at ff_hot, because its drain sits one source gate-source voltage below avdd. The self-cascode replica stack tracks the PMOS threshold and keeps at least 0.19 V on every device.

In the loop bench, referring to the voltage-injection results by the plot name ac1 broke as soon as another analysis ran first. The bench keeps the plot name from $curplot instead.
