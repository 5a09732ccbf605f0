one pixel row, one exposure read at low and high gain
.include ../spice/bramp.sp
.include pixel.sp
.include harness.sp

* reltol 1e-3 and a 10 ns step ceiling, as in the ramp bench. chgtol stays at the configuration's,
* because 1e-11 moved two codes of the row by one lsb.
.option reltol=1e-3

* pixel with 8000 electrons
xpixel avdd 0 pix pix_rst pix_tx pix_dcg pix_sel vbn bramp_pixel packet=8000 cgate=0.82f
.include row.sp

* signal windows start 24 codes above the expected crossing
.model ctl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/function.vvp" "+lg_start=882" "+hg_start=671"] delay=100p

.tran 2n 11.8u 0 10n
.end
