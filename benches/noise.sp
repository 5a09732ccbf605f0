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
vpix pixsrc 0 dc 2.1 ac 0
rpix pixsrc pix 10k

* logic inputs held through their source impedance, every cell on, trim 16, comparator in auto-zero
vhigh highsrc 0 {dvdd}
rhigh highsrc high 200
vlow lowsrc 0 0
rlow lowsrc low 200
vclk clksrc 0 0
rclk clksrc clk 200

xdut avdd dvdd 0 vref clk high high high high high high high high high high high high high high high high high high high high high high high high high high high high high high high high high high high high low low low low high low low low low low pix vcal ramp cmp bramp
xcolumns ramp 0 cap_cmim w=81.65u l=81.65u

* comparator in conversion, its gates held at their auto-zero levels through 1 tohm, so the
* auto-zero loop is closed at dc and open above a few hertz
rholdpix xdut.xcomp.level_pix xdut.xcomp.gate_pix 1e12
rholdramp xdut.xcomp.level_ramp xdut.xcomp.gate_ramp 1e12

.control
* comparator band, from the pixel input to the first stage in conversion
alter vref ac=0
alter vpix ac=1
ac dec 20 1k 1g
let stage_db = db(v(xdut.xcomp.out)/v(pix))
let stage_gain_db = stage_db[0]
let level_3db = stage_gain_db - 3
meas ac stage_f3 when stage_db=$&level_3db fall=1
if stage_gain_db lt 6
  echo "error: the comparator's first stage has no gain in conversion"
  quit 1
end

* ramp noise at full code over the comparator's noise bandwidth, pi/2 times its single-pole corner
let band_hz = stage_f3*pi/2
let band_mhz = band_hz/1e6
print stage_gain_db band_mhz
alter vpix ac=0
alter vref ac=1
noise v(ramp) vref dec 20 1k $&band_hz
setplot noise2
let ramp_noise_uv = onoise_total * 1e6
print ramp_noise_uv
.endc
.end
