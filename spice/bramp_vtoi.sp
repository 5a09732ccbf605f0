.subckt bramp_vtoi avdd avss vref ibias iref fb sense

* input stage
xp5 tail ibias avdd avdd sg13_hv_pmos w=8u l=4u ng=2 as=1.64p ad=1.36p ps=11.3u pd=8.68u $ twice the ibias reference, 20 ua
xp1 o1 vref tail tail sg13_hv_pmos w=20u l=1u ng=2 as=4.1p ad=3.4p ps=26.8u pd=20.7u $ wide and short for gm, bulk on tail to keep the drop low at 1 v common mode
xp2 d2 fb tail tail sg13_hv_pmos w=20u l=1u ng=2 as=4.1p ad=3.4p ps=26.8u pd=20.7u
xn3 d2 d2 avss avss sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ fb side carries the diode, so the loop closes with negative sign
xn4 o1 d2 avss avss sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* output stage
xp7 out ibias avdd avdd sg13_hv_pmos w=12u l=4u ng=3 as=2.72p ad=2.04p ps=17.4u pd=13u $ 30 ua
xn6 out o1 avss avss sg13_hv_nmos w=12u l=2u ng=3 as=2.72p ad=2.04p ps=17.4u pd=13u $ three times xn4 at three times the current, no systematic offset

* compensation
xrz o1 oz avss rppd w=1u l=20u $ about 5 kohm, zero pushed past unity gain
xcc oz out cap_cmim w=26u l=26u $ 1 pf miller

* follower
xn8 iref out sense avss sg13_hv_nmos w=40u l=1u ng=4 as=8.2p ad=6.8p ps=53.6u pd=41.4u $ moderate inversion at 62.5 ua, keeps out within reach of xp7 at ss_cold

* r_vi, four copies of the load segment
xr1 sense r1 avss rppd w=10u l=153.8u
xr2 r1 r2 avss rppd w=10u l=153.8u
xr3 r2 r3 avss rppd w=10u l=153.8u
xr4 r3 avss avss rppd w=10u l=153.8u

* wire loads
xw1 out avss cparasitic c=10f
xw2 o1 avss cparasitic c=5f
xw3 sense avss cparasitic c=10f
xw4 iref avss cparasitic c=20f
.ends bramp_vtoi
