.subckt bramp_trim avdd avss dvdd vcp iref trim4 trim3 trim2 trim1 trim0 vbp
* reference diode, cascoded, gate on iref
xbase common iref avdd avdd sg13_hv_pmos w=117.5u l=8u ng=235 as=44.7p ad=44.7p ps=413.6u pd=413.6u $ code 31 width, 0.919 of a quarter of the array, in the array's 0.5 um fingers
xcascode iref vcp common avdd sg13_hv_pmos w=128u l=1u ng=256 as=48.6p ad=48.6p ps=450u pd=450u $ a quarter of the array's cascodes

* trim branches, removed when their bit is set
xsource4 branch4 iref avdd avdd sg13_hv_pmos w=11.05u l=8u ng=16 as=4.2p ad=4.2p ps=22.9u pd=22.9u $ 16 steps of 0.54 % of nominal
xsource3 branch3 iref avdd avdd sg13_hv_pmos w=5.52u l=8u ng=8 as=2.1p ad=2.1p ps=11.8u pd=11.8u $ 8 steps
xsource2 branch2 iref avdd avdd sg13_hv_pmos w=2.76u l=8u ng=4 as=1.05p ad=1.05p ps=6.3u pd=6.3u
xsource1 branch1 iref avdd avdd sg13_hv_pmos w=1.38u l=8u ng=2 as=0.52p ad=0.52p ps=3.5u pd=3.5u
xsource0 branch0 iref avdd avdd sg13_hv_pmos w=0.69u l=8u as=0.26p ad=0.26p ps=2.1u pd=2.1u $ one step, 0.0054 of 127.9 um, fingers near the array's width
xswitch4 common off4 branch4 avdd sg13_hv_pmos w=2u l=0.45u as=0.76p ad=0.76p ps=4.76u pd=4.76u $ drop under 10 mv in series with the branch
xswitch3 common off3 branch3 avdd sg13_hv_pmos w=1u l=0.45u as=0.38p ad=0.38p ps=2.76u pd=2.76u $ 2.7 ua or less, so a small switch drops under 5 mv
xswitch2 common off2 branch2 avdd sg13_hv_pmos w=1u l=0.45u as=0.38p ad=0.38p ps=2.76u pd=2.76u
xswitch1 common off1 branch1 avdd sg13_hv_pmos w=1u l=0.45u as=0.38p ad=0.38p ps=2.76u pd=2.76u
xswitch0 common off0 branch0 avdd sg13_hv_pmos w=1u l=0.45u as=0.38p ad=0.38p ps=2.76u pd=2.76u

* trim bits to avdd
xshift4 avdd avss dvdd trim4 off4 bramp_shift
xshift3 avdd avss dvdd trim3 off3 bramp_shift
xshift2 avdd avss dvdd trim2 off2 bramp_shift
xshift1 avdd avss dvdd trim1 off1 bramp_shift
xshift0 avdd avss dvdd trim0 off0 bramp_shift

* filter on the array gate
xrfilter iref vbp avss rppd w=1u l=5u $ about 1.3 kohm, so the trim step settles within a trial; ramp noise hardly depends on it
xcfilter avdd vbp cap_cmim w=40u l=40u $ 2.4 pf to avdd, with the array's own gate capacitance
xwiref iref avss cparasitic c=50f
xwvbp vbp avss cparasitic c=100f
.ends bramp_trim
