one pixel row in gain mode, the high-gain read on the quarter-slope ramp
.include ../spice/bramp.sp
.include pixel.sp
.include harness.sp

* reltol 1e-3 and a 10 ns step ceiling, as in the function bench
.option reltol=1e-3

* pixel with 3000 electrons, which the high-gain read at gain 4 converts below its knee
xpixel avdd 0 pix pix_rst pix_tx pix_dcg pix_sel vbn bramp_pixel packet=3000 cgate=0.82f
.include row.sp

* the low-gain window starts 24 codes and the high-gain one 32 codes above the expected crossing
.model ctl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/gain.vvp" "+lg_start=942" "+hg_start=505"] delay=100p

.tran 2n 13.5u 0 10n
.end
