bramp top cell in a plain deck, without the project's harness
.include header.sp
.include initial.sp

* supplies
vavdd avdd 0 3.3
vdvdd dvdd 0 1.2

* reference and calibration level, each from 1 kohm
vrefsrc refsrc 0 1.0
rref refsrc vref 1k
vcalsrc calsrc 0 1.0
rcal calsrc vcal 1k
vpixsrc pixsrc 0 1.5
rpix pixsrc pix 1k

* 20 mhz clock
vclk clk 0 pulse(0 1.2 100n 0.2n 0.2n 24.8n 50n)

* static selects: code 959 (therm0 to therm28 and bin0 to bin4 high), trim code 16, az, preset,
* cal_sel, cal_low and gain low
vhigh high 0 1.2
vlow low 0 0

xdut avdd dvdd 0 vref clk
+ high high high high high high high high high high high high high high high high high high high
+ high high high high high high high high high high low low
+ high high high high high
+ low low low low high
+ low low low low low pix vcal ramp cmp bramp

* other columns
xcolumns ramp 0 cap_cmim w=81.65u l=81.65u

.control
set num_threads=1
op
print v(xdut.xcomp.gate_ramp) v(xdut.xcomp.gate_pix) v(ramp) v(cmp) v(xdut.xcomp.out) i(vavdd)
tran 2n 3u
meas tran gate_ramp_end find v(xdut.xcomp.gate_ramp) at=3u
meas tran gate_pix_end find v(xdut.xcomp.gate_pix) at=3u
meas tran ramp_end find v(ramp) at=3u
meas tran cmp_end find v(cmp) at=3u
meas tran avdd_ua avg i(vavdd) from=2u to=3u
.endc
.end
