20 mhz fine ramp at gain 4, falling across midscale
.include ../spice/bramp.sp
.include harness.sp

* tolerances and solver as in the ramp bench
.option reltol=1e-3 klu
.include ramp_run.sp

* conversions and the trim search run the ramp down only, so the fine ramp is held to its fall
.model ctl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/fine.vvp"] delay=100p

.tran 2n 8.8u 0 10n
.end
