20 mhz ramp across midscale, rising then falling
.include ../spice/bramp.sp
.include harness.sp

* reltol 1e-3 and a 10 ns step ceiling moved no clocked sample by more than 0.004 lsb, and chgtol is
* left at the configuration's because 1e-11 moved them by 0.2 lsb. klu gives the same figures as the
* default solver to the printed digit, and saves little, because most of the time goes into loading the
* devices.
.option reltol=1e-3 klu
.include ramp_run.sp

.model ctl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ramp.vvp"] delay=100p

.tran 2n 14.5u 0 10n
.end
