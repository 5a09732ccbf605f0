.subckt bramp_shift avdd avss dvdd in out
* dvdd to avdd level shifter, out follows in
xinvp inb in dvdd dvdd sg13_hv_pmos w=1u l=0.45u as=0.38p ad=0.38p ps=2.76u pd=2.76u $ small, it only drives one pull-down gate
xinvn inb in avss avss sg13_hv_nmos w=1u l=0.45u as=0.38p ad=0.38p ps=2.76u pd=2.76u
xpullout outb in avss avss sg13_hv_nmos w=2u l=0.45u as=0.76p ad=0.76p ps=4.76u pd=4.76u $ 0.3 v overdrive at dvdd 1.08 v
xpullin out inb avss avss sg13_hv_nmos w=2u l=0.45u as=0.76p ad=0.76p ps=4.76u pd=4.76u
xupout out outb avdd avdd sg13_hv_pmos w=0.3u l=2u as=0.114p ad=0.114p ps=1.36u pd=1.36u $ weak against the pull-downs
xupin outb out avdd avdd sg13_hv_pmos w=0.3u l=2u as=0.114p ad=0.114p ps=1.36u pd=1.36u
.ends bramp_shift
