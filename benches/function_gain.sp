one pixel row in gain mode, the high-gain read on the quarter-slope ramp
.include ../spice/bramp.sp
.include pixel.sp
.include harness.sp

* tolerances as in the function bench. Without KLU and the truncation tolerance the run at tt took
* 26703 time points and 807 s of analysis, against 17828 and 519 s. The high-gain signal then latched
* one code lower (CDS code 485 against 484, inputs 484.33 and 484.36 lsb), the other codes stayed the
* same and the CDS inputs moved by at most 0.03 lsb.
.option reltol=1e-3 klu xtrtol=7

* pixel with 3000 electrons, which the high-gain read at gain 4 converts below its knee
xpixel avdd 0 pix pix_rst pix_tx pix_dcg pix_sel vbn bramp_pixel packet=3000 cgate=0.82f
.include row.sp

* the low-gain window starts 24 codes and the high-gain one 64 fine codes above the expected crossing
* (914 and 471 at tt)
.model ctl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/gain.vvp" "+lg_start=938" "+hg_start=535"] delay=100p

* the run ends 16 clocks after the high-gain signal's expected crossing, as in the function bench. The
* last window opens at 16.70 us.
.tran 2n 20.75u 0 10n
.end
