supply power with a 20 mhz ramp running
.include ../spice/bramp.sp
.include harness.sp

.option reltol=1e-3

* resting pixel column
vpix pixsrc 0 2.1
rpix pixsrc pix 10k

.model ctl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/power.vvp"] delay=100p

* averaged over 32 clocks of a running ramp, one whole period of the binary lines with a thermometer
* carry in it
.tran 2n 2.75u 0 10n
.meas tran avdd_ua avg par('-i(vavdd)*1e6') from=1.1u to=2.7u
.meas tran dvdd_ua avg par('-i(vdvdd)*1e6') from=1.1u to=2.7u
.meas tran total_mw param='(avdd_ua * vdd + dvdd_ua * dvdd) * 1e-3'
.end
