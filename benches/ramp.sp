20 mhz ramp across midscale
.include ../spice/bramp.sp
.include logic_io.sp
.param dvdd=1.2

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* bench reference, calibration level and a resting pixel column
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

.model ctl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ramp.vvp"] delay=100p

.tran 2n 8u

.control
save v(ramp) v(clk)
run
wrdata ramp.txt v(ramp) v(clk)
.endc
.end
