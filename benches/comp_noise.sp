column comparator noise in conversion, referred to the column, after the correlated double sample
.include ../spice/bramp_comp.sp

* supplies and bias stand-in
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
xbiasref ibias ibias avdd avdd sg13_hv_pmos w=4u l=4u as=1.52p ad=1.52p ps=8.76u pd=8.76u
ibiasref ibias 0 10u

* quiet ramp and column near the low-gain reset level, controls static in conversion
vramp ramp 0 0.94
vcol col 0 dc 2.1 ac 1
vcal vcal 0 1.0
vlow low 0 0
xdut avdd 0 dvdd ibias ramp col vcal low low low low cmp bramp_comp

* gates held at their auto-zero levels, open above a few hertz. The holds are bench parts, so
* they make no noise.
rholdpix xdut.level_pix xdut.gate_pix 1e12 noisy=0
rholdramp xdut.level_ramp xdut.gate_ramp 1e12 noisy=0

* a poly resistor beside an ideal one of about its value, to show that the kit's resistors make
* noise in this run
vquiet quiet 0 dc 0 ac 1
xrcheck quiet rcheck 0 rppd w=2u l=30.7u
ccheck rcheck 0 1p
ridealcheck quiet idealcheck 4k
cidealcheck idealcheck 0 1p

.control
set num_threads=1
op
let out_v = v(xdut.out)
let trip_v = v(xdut.drain_ramp)
let tail_margin_v = v(avdd) - v(xdut.tail)
let current_ua = -i(vavdd) * 1e6 - 10

* gain from the column to the first stage, and its band
ac dec 20 100 1g
let stage = mag(v(xdut.out) / v(col))
meas ac gain find stage at=1e3
let edge = gain / sqrt(2)
meas ac band_hz when stage=$&edge fall=1
let band_khz = band_hz / 1e3

* output density of the first stage, referred to the column through its low-frequency gain
noise v(xdut.out) vcol dec 40 1k 1g
setplot noise1
let interval = 20e-6
let f = frequency
let n = length(f)
let density = onoise_spectrum / ac1.gain
let power = density * density
let shaped = power * 4 * sin(pi * f * interval) ^ 2
let df = f[1, n - 1] - f[0, n - 2]
let conversion = (n - 1) * mean(df * (power[1, n - 1] + power[0, n - 2]) / 2)
let cds = (n - 1) * mean(df * (shaped[1, n - 1] + shaped[0, n - 2]) / 2)
let conversion_noise_uv = sqrt(conversion) * 1e6
let cds_noise_uv = sqrt(cds) * 1e6
let flicker_ratio = density[0] / density[40]

* the poly resistor against the ideal one, at 1 khz
noise v(rcheck) vquiet dec 10 1k 10k
setplot noise3
let poly = onoise_spectrum[0]
noise v(idealcheck) vquiet dec 10 1k 10k
setplot noise5
let rppd_noise_ratio = noise3.poly / onoise_spectrum[0]

* a figure from devices that make no noise is no figure
if rppd_noise_ratio lt 0.5
  echo "error: the poly resistor makes no noise"
  quit 1
end
if noise1.flicker_ratio lt 1.05
  echo "error: the comparator's devices show no flicker noise"
  quit 1
end

echo "comp_noise_uv = $&noise1.cds_noise_uv"
echo "conversion_noise_uv = $&noise1.conversion_noise_uv"
echo "band_khz = $&ac1.band_khz"
echo "flicker_ratio = $&noise1.flicker_ratio"
echo "rppd_noise_ratio = $&rppd_noise_ratio"
echo "out_v = $&op1.out_v"
echo "trip_v = $&op1.trip_v"
echo "tail_margin_v = $&op1.tail_margin_v"
echo "current_ua = $&op1.current_ua"
.endc
.end
