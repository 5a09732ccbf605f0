.subckt bramp_bias avdd avss ibias vcp

* threshold-referenced core
xp1 core ibias avdd avdd sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ copy of the consumers' reference device
xp2 ibias ibias avdd avdd sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ output diode, carries the resistor current
xn1 core gate avss avss sg13_hv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ vov near 0.4 v, where its vgs drifts with the rppd sheet and the current stays flat
xn2 ibias core gate avss sg13_hv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u $ follower, wide for a low drop so xp1 keeps 0.7 v at ss_cold
xr1 gate r1 avss rppd w=1u l=101u $ four segments, 103 kohm in all, sets 10 ua
xr2 r1 r2 avss rppd w=1u l=101u
xr3 r2 r3 avss rppd w=1u l=101u
xr4 r3 avss avss rppd w=1u l=101u

* start-up
xs1 kick avss avdd avdd sg13_hv_pmos w=0.5u l=80u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak pull-up, about 0.5 ua
xs2 kick gate avss avss sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ overpowers xs1 once the core runs
xs3 avdd kick core avss sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ lifts core, so xn2 turns on and draws ibias down

* cascode gate, replica of a source over a cascode
xn3 vcp gate avss avss sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ half of xn1, 5 ua
xp3 stack vcp avdd avdd sg13_hv_pmos w=2.8u l=8u ng=1 as=0.95p ad=0.95p ps=6.28u pd=6.28u $ runs in triode, its drop stands for the array source's vdsat plus margin
xp4 vcp vcp stack avdd sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u $ array cascode density, bulk on avdd like the array

* compensation and decoupling
xccore core avss cap_cmim w=18u l=18u $ 0.5 pf, dominant pole of the core loop, well below the pole at gate
xc1 ibias avdd cap_cmim w=20u l=20u $ 0.6 pf against kicks from the comparator tail
xc2 vcp avdd cap_cmim w=20u l=20u $ 0.6 pf against drain kicks through the cascode gates

* wire loads
xw1 ibias avss cparasitic c=20f
xw2 vcp avss cparasitic c=20f
xw3 gate avss cparasitic c=5f
xw4 core avss cparasitic c=5f
.ends bramp_bias
