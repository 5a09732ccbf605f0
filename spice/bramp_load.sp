.subckt bramp_load avdd avss dvdd gain out dump
* ramp load, four like segments, the last three joined in by gain for a quarter of the slope
xrload out foot0 avss rppd w=10u l=153.8u $ 4.00 kohm, the segment that the v-to-i resistor repeats four times, 1538 um2 so that the gain-4 ratio matches within about 0.02 % rms
xrgain1 out foot1 avss rppd w=10u l=153.8u $ like xrload, so full scale at gain 4 is a ratio of like parts
xrgain2 out foot2 avss rppd w=10u l=153.8u
xrgain3 out foot3 avss rppd w=10u l=153.8u
xwout out avss cparasitic c=40f

* foot switches, with the full avdd on their gates
* xkeep is always on and matches the gain switches, so every segment carries the same on-resistance
* and the gain ratio does not depend on it. It adds about 3.5 ohm (0.09 %) to full scale at gain 1.
xkeep foot0 avdd avss avss sg13_hv_nmos w=400u l=0.45u ng=40 as=80p ad=80p ps=436u pd=436u $ about 3.5 ohm at tt, 0.09 % of a segment
xgain1 foot1 on avss avss sg13_hv_nmos w=400u l=0.45u ng=40 as=80p ad=80p ps=436u pd=436u $ as xkeep
xgain2 foot2 on avss avss sg13_hv_nmos w=400u l=0.45u ng=40 as=80p ad=80p ps=436u pd=436u
xgain3 foot3 on avss avss sg13_hv_nmos w=400u l=0.45u ng=40 as=80p ad=80p ps=436u pd=436u

* gain select to avdd, buffered for the 2 pf of the three switch gates
xshift avdd avss dvdd gain shifted bramp_shift
xbufp onb shifted avdd avdd sg13_hv_pmos w=2u l=0.45u as=0.76p ad=0.76p ps=4.76u pd=4.76u $ only drives the output stage
xbufn onb shifted avss avss sg13_hv_nmos w=1u l=0.45u as=0.38p ad=0.38p ps=2.76u pd=2.76u
xdrivep on onb avdd avdd sg13_hv_pmos w=8u l=0.45u as=3.04p ad=3.04p ps=17.52u pd=17.52u $ swings the switch gates within about 20 ns
xdriven on onb avss avss sg13_hv_nmos w=4u l=0.45u as=1.52p ad=1.52p ps=8.76u pd=8.76u
xwon on avss cparasitic c=20f

* dump return, a flipped voltage follower
xrfeed avdd feed avss rppd w=1u l=470u $ about 120 kohm, 20 ua into the follower at 3.3 v
xfollow feed bias dump avss sg13_hv_nmos w=4u l=1u as=1.52p ad=1.52p ps=8.76u pd=8.76u $ follower of the flipped pair, 20 ua
xsink dump feed avss avss sg13_hv_nmos w=20u l=0.5u as=7.6p ad=7.6p ps=40.76u pd=40.76u $ sinks up to 250 ua with 0.2 v overdrive

* follower bias, a replica of the follower over 0.5 v
xrbias avdd bias avss rppd w=1u l=310u $ about 80 kohm, 20 ua like the follower
xreplica bias bias level avss sg13_hv_nmos w=4u l=1u as=1.52p ad=1.52p ps=8.76u pd=8.76u $ matches xfollow, so dump sits at the level node
xrlevel level avss avss rppd w=1u l=97u $ about 25 kohm, 0.5 v at 20 ua, which dump follows
xcfeed feed avss cap_cmim w=44.7u l=44.7u $ 3 pf, dominant pole of the follower loop, keeps the crossing well under the dump node pole with the drawn array on dump
xwdump dump avss cparasitic c=40f
.ends bramp_load
