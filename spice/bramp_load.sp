.subckt bramp_load avdd avss out dump
* ramp load
xrload out avss avss rppd w=2u l=30.7u $ 4.00 kohm, the segment that the v-to-i resistor repeats four times
xwout out avss cparasitic c=40f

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
