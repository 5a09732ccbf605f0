.subckt bramp_driver avdd avss clk d db sw swb
* clocked pull-downs
xpulld sw d pull avss sg13_hv_nmos w=4u l=0.45u as=1.52p ad=1.52p ps=8.76u pd=8.76u $ wide, only 0.3 v overdrive from a 1.08 v dvdd
xpulldb swb db pull avss sg13_hv_nmos w=4u l=0.45u as=1.52p ad=1.52p ps=8.76u pd=8.76u
xclock pull clk avss avss sg13_hv_nmos w=8u l=0.45u as=3.04p ad=3.04p ps=16.76u pd=16.76u $ shared by both sides, twice the width

* cross-coupled latch on avdd
xupsw sw swb avdd avdd sg13_hv_pmos w=0.3u l=2u as=0.114p ad=0.114p ps=1.36u pd=1.36u $ weak, so the pull-downs win and falling edges lead
xupswb swb sw avdd avdd sg13_hv_pmos w=0.3u l=2u as=0.114p ad=0.114p ps=1.36u pd=1.36u
xkeepsw sw swb avss avss sg13_hv_nmos w=0.3u l=1u as=0.114p ad=0.114p ps=1.36u pd=1.36u $ keeps the low side static between clocks
xkeepswb swb sw avss avss sg13_hv_nmos w=0.3u l=1u as=0.114p ad=0.114p ps=1.36u pd=1.36u

* wire loads
xwsw sw avss cparasitic c=4f
xwswb swb avss cparasitic c=4f
.ends bramp_driver
