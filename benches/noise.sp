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
vpix pixsrc 0 2.1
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

.noise v(ramp) vref dec 20 1k 10meg

.control
run
setplot noise2
let ramp_noise_uv = onoise_total * 1e6
print ramp_noise_uv
.endc
.end
