start-of-frame trim search through the column comparator
.include ../spice/bramp.sp
.include harness.sp

* a looser tolerance than the configuration's, so that the whole row runs within its time budget
.option reltol=1e-3

* the reference is moved away from nominal by a different amount at each corner, so that the
* search has to reach codes near 22, 27 and 5 rather than the 16 that a perfect part needs
.param vref_shift = {vdd < 3.15 ? -0.06 : (vdd > 3.45 ? 0.06 : -0.03)}

* resting pixel column
vpix pixsrc 0 2.1
rpix pixsrc pix 10k

.model ctl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/calibration.vvp"] delay=100p

.tran 2n 7.9u
.csparam half_dvdd = {dvdd/2}

.control
save v(ramp) v(cal_done) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(vref)
run

* code 1023 is held for 17 clocks from cal_done, and code 0 for 16 clocks after that
meas tran done when v(cal_done)=0.5 rise=1
let top_at = done + 15.5 * 50n
let bottom_at = done + 31.5 * 50n
meas tran top find v(ramp) at=$&top_at
meas tran bottom find v(ramp) at=$&bottom_at
let full_scale_v = top - bottom
let fs_error_pct = abs(full_scale_v - 1.0) * 100
let last = length(time) - 1
let trim_code = 16 * (v(trim4)[last] gt $&half_dvdd) + 8 * (v(trim3)[last] gt $&half_dvdd) + 4 * (v(trim2)[last] gt $&half_dvdd) + 2 * (v(trim1)[last] gt $&half_dvdd) + (v(trim0)[last] gt $&half_dvdd)
let vref_v = v(vref)[last]
print full_scale_v fs_error_pct trim_code vref_v
.endc
.end
