one pixel row, one exposure read at low and high gain
.include ../spice/bramp.sp
.include pixel.sp
.include harness.sp

* reltol 1e-3 and a 10 ns step ceiling, as in the ramp bench. chgtol stays at the configuration's,
* because 1e-11 moved two codes of the row by one lsb. KLU and a truncation tolerance of 7 (ngspice
* drops it to 1 once XSPICE devices are present) took the run at tt from 19023 time points and 587 s
* of analysis to 12684 and 379 s. Against the run without them, the codes, CDS codes and gain ratio
* stayed the same, the CDS inputs moved by at most 0.06 lsb and the ramp steps by 0.05 %.
.option reltol=1e-3 klu xtrtol=7

* pixel with 8000 electrons
xpixel avdd 0 pix pix_rst pix_tx pix_dcg pix_sel vbn bramp_pixel packet=8000 cgate=0.82f
.include row.sp

* signal windows start 24 codes above the expected crossing (847 and 631 at tt)
.model ctl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/function.vvp" "+lg_start=871" "+hg_start=655"] delay=100p

* the run ends 16 clocks after the high-gain signal's expected crossing, because the column stores a
* code as it latches it and nothing is read after that. The last window opens at 12.80 us.
.tran 2n 14.85u 0 10n
.end
