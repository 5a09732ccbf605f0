supply power with a 20 mhz ramp running
.include ../spice/bramp.sp
.include logic_io.sp

* a looser tolerance than the configuration's, so that the whole row runs within its time budget
.option reltol=1e-3
.param dvdd=1.2

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

vref vrefsrc 0 1.0
rref vrefsrc vref 1k
xcref vref 0 cap_cmim w=20u l=20u
vcal vcalsrc 0 1.0
rcal vcalsrc vcal 1k
vpix pixsrc 0 2.1
rpix pixsrc pix 10k

xdut avdd dvdd 0 vref clk
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12
+ therm13 therm14 therm15 therm16 therm17 therm18 therm19 therm20 therm21 therm22 therm23 therm24
+ therm25 therm26 therm27 therm28 therm29 therm30 bin0 bin1 bin2 bin3 bin4
+ trim0 trim1 trim2 trim3 trim4 az cal_sel cal_low pix vcal ramp cmp bramp
xcolumns ramp 0 cap_cmim w=81.65u l=81.65u

.model ctl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/power.vvp"] delay=100p

* averaged over 64 clocks of a running ramp, which crosses a thermometer carry and every binary line
.tran 2n 5.1u
.meas tran avdd_ua avg par('-i(vavdd)*1e6') from=1.9u to=5.1u
.meas tran dvdd_ua avg par('-i(vdvdd)*1e6') from=1.9u to=5.1u
.meas tran total_mw param='(avdd_ua * vdd + dvdd_ua * dvdd) * 1e-3'
.end
