ramp noise at full code
.include ../spice/bramp.sp
.param dvdd=1.2

* supplies, reference and calibration level
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vref vrefsrc 0 dc 1.0 ac 1
rref vrefsrc vref 1k
xcref vref 0 cap_cmim w=20u l=20u
vcal vcalsrc 0 1.0
rcal vcalsrc vcal 1k
vpix pixsrc 0 dc 2.1 pwl(0 2.1 2u 2.1 2.001u 2.1002)
rpix pixsrc pix 10k

* logic inputs held through their source impedance, every cell on, trim 16, comparator in auto-zero
vhigh highsrc 0 {dvdd}
rhigh highsrc high 200
vlow lowsrc 0 0
rlow lowsrc low 200
vclk clksrc 0 0
rclk clksrc clk 200

xdut avdd dvdd 0 vref clk high high high high high high high high high high high high high high high high high high high high high high high high high high high high high high high high high high high high low low low low high high low low pix vcal ramp cmp bramp
xcolumns ramp 0 cap_cmim w=81.65u l=81.65u

.control
* comparator band: az released, then a 0.2 mv step on the pixel side, and the first stage's
* single-pole time constant from its 10 to 90 % rise
save xdut.xcomp.out
tran 1n 3u 1.9u
meas tran out_start find v(xdut.xcomp.out) at=1.999u
meas tran out_end find v(xdut.xcomp.out) at=3u
let out_step = out_end - out_start
let level_10 = out_start + 0.1*out_step
let level_90 = out_start + 0.9*out_step
meas tran rise_10 when v(xdut.xcomp.out)=$&level_10 cross=1
meas tran rise_90 when v(xdut.xcomp.out)=$&level_90 cross=1
let tau = (rise_90 - rise_10)/ln(9)
let comparator_gain = out_step/0.2m
let band_mhz = 1/(4*tau)/1e6
if comparator_gain lt 3
  echo "error: the comparator's first stage did not answer the step"
  quit 1
end
let band_hz = band_mhz*1e6
print comparator_gain band_mhz

* ramp noise integrated from 1 khz to the comparator's noise bandwidth, 1/(4 tau)
noise v(ramp) vref dec 20 1k $&band_hz
setplot noise2
let ramp_noise_uv = onoise_total * 1e6
print ramp_noise_uv
.endc
.end
