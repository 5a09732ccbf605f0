full-scale settling after a slow avdd ramp from zero
.include ../spice/bramp.sp

* the configuration's loose charge tolerance stalls this run at tt while the op-amp wakes, so the default is restored
.option chgtol=1e-14

vdd avdd 0 pwl(0 0 {ramp_time} {vdd})
.param ramp_time=50u

* the 1 us ramp sets no row, so it runs only when asked for (make startup-fast)
.param fast_ramp=0
.csparam fast_ramp={fast_ramp}
vdvdd dvdd 0 {dvdd}
vsrc vsrc 0 1.0
rsrc vsrc vref 1k
csrc vref 0 5p

* selects at code 1023, trim at code 16, clock held low so the drivers stay transparent
vhigh high 0 {dvdd}
vlow low 0 0
rclk low clk 1k
rt0 high t0 1k
rt1 high t1 1k
rt2 high t2 1k
rt3 high t3 1k
rt4 high t4 1k
rt5 high t5 1k
rt6 high t6 1k
rt7 high t7 1k
rt8 high t8 1k
rt9 high t9 1k
rt10 high t10 1k
rt11 high t11 1k
rt12 high t12 1k
rt13 high t13 1k
rt14 high t14 1k
rt15 high t15 1k
rt16 high t16 1k
rt17 high t17 1k
rt18 high t18 1k
rt19 high t19 1k
rt20 high t20 1k
rt21 high t21 1k
rt22 high t22 1k
rt23 high t23 1k
rt24 high t24 1k
rt25 high t25 1k
rt26 high t26 1k
rt27 high t27 1k
rt28 high t28 1k
rt29 high t29 1k
rt30 high t30 1k
rb0 high b0 1k
rb1 high b1 1k
rb2 high b2 1k
rb3 high b3 1k
rb4 high b4 1k
rtrim4 high trim4 1k
rtrim3 low trim3 1k
rtrim2 low trim2 1k
rtrim1 low trim1 1k
rtrim0 low trim0 1k

* comparator idle
raz low az 1k
rsel low cal_sel 1k
rcallow low cal_low 1k
rgain low gain 1k
vpix pixsrc 0 1.5
rpix pixsrc pix 1k
vcal vcalsrc 0 1.0
rcal vcalsrc vcal 1k

xdut avdd dvdd 0 vref clk t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 b0 b1 b2 b3 b4 trim0 trim1 trim2 trim3 trim4 az low cal_sel cal_low gain pix vcal ramp cmp bramp

* other columns
xcolumns ramp 0 cap_cmim w=81.65u l=81.65u

.control
save ramp @n.xdut.xbias.xp2.nsg13_hv_pmos[ids]
+ @n.xdut.xvtoi.xp5.nsg13_hv_pmos[ids] @n.xdut.xvtoi.xp7.nsg13_hv_pmos[ids]
+ @n.xdut.xcomp.xcopy.nsg13_hv_pmos[ids] @n.xdut.xcomp.xbias.nsg13_hv_pmos[ids] @n.xdut.xcomp.xtail.nsg13_hv_pmos[ids]
+ @n.xdut.xcomp.xsrcramp.nsg13_hv_pmos[ids] @n.xdut.xcomp.xsrcpix.nsg13_hv_pmos[ids] @n.xdut.xcomp.xsecondload.nsg13_hv_pmos[ids]

* slow ramp
tran 20n 110u 0 100n
let bias = abs(@n.xdut.xbias.xp2.nsg13_hv_pmos[ids])
let opamp = abs(@n.xdut.xvtoi.xp5.nsg13_hv_pmos[ids]) + abs(@n.xdut.xvtoi.xp7.nsg13_hv_pmos[ids])
let comparator = abs(@n.xdut.xcomp.xcopy.nsg13_hv_pmos[ids]) + abs(@n.xdut.xcomp.xbias.nsg13_hv_pmos[ids]) + abs(@n.xdut.xcomp.xtail.nsg13_hv_pmos[ids]) + abs(@n.xdut.xcomp.xsrcramp.nsg13_hv_pmos[ids]) + abs(@n.xdut.xcomp.xsrcpix.nsg13_hv_pmos[ids]) + abs(@n.xdut.xcomp.xsecondload.nsg13_hv_pmos[ids])
meas tran early avg v(ramp) from=100u to=105u
meas tran final avg v(ramp) from=105u to=110u
meas tran bias_final avg bias from=105u to=110u
meas tran opamp_final avg opamp from=105u to=110u
meas tran comparator_final avg comparator from=105u to=110u
let drift = abs(early - final)/final
if drift gt 2e-4
  echo "error: full scale still moving at the end of the slow run"
  quit 1
end

* a start-up device that never lets go leaves the currents settled far from their design values
let bias_ua = bias_final*1e6
let opamp_ua = opamp_final*1e6
let comparator_ua = comparator_final*1e6
print bias_ua opamp_ua comparator_ua
if bias_ua lt 6 or bias_ua gt 15
  echo "error: the bias current settled outside 6 to 15 ua"
  quit 1
end
if opamp_ua lt 30 or opamp_ua gt 75
  echo "error: the op-amp settled outside 30 to 75 ua"
  quit 1
end
if comparator_ua lt 15 or comparator_ua gt 40
  echo "error: the comparator settled outside 15 to 40 ua"
  quit 1
end

* ramp voltage stands for the current through the 4 kohm load; each quantity is settled once within 0.1 % of its final value for good
let error = abs(v(ramp) - final)/final
let bias_error = abs(bias - bias_final)/bias_final
let opamp_error = abs(opamp - opamp_final)/opamp_final
let comparator_error = abs(comparator - comparator_final)/comparator_final
meas tran last_out when error=1e-3 cross=last
meas tran last_bias when bias_error=1e-3 cross=last
meas tran last_opamp when opamp_error=1e-3 cross=last
meas tran last_comparator when comparator_error=1e-3 cross=last
let latest = max(max(last_out, last_bias), max(last_opamp, last_comparator))
let settle_us = (latest - 50u)*1e6
if settle_us lt 0
  let settle_us = 0
end
let inband_us = last_out*1e6
let bias_inband_us = last_bias*1e6
let opamp_inband_us = last_opamp*1e6
let comparator_inband_us = last_comparator*1e6
let full_scale_v = final
print settle_us inband_us bias_inband_us opamp_inband_us comparator_inband_us full_scale_v

* fast ramp
if fast_ramp gt 0
  alterparam ramp_time=1u
  reset
  tran 10n 40u 0 50n
  meas tran early_fast avg v(ramp) from=30u to=35u
  meas tran final_fast avg v(ramp) from=35u to=40u
  let drift_fast = abs(early_fast - final_fast)/final_fast
  if drift_fast gt 2e-4
    echo "error: full scale still moving at the end of the fast run"
    quit 1
  end
  let error_fast = abs(v(ramp) - final_fast)/final_fast
  meas tran last_out_fast when error_fast=1e-3 cross=last
  let settle_fast_us = (last_out_fast - 1u)*1e6
  print settle_fast_us
end
.endc
.end
