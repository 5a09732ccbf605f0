* supplies
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* bench reference and calibration level
.param vref_shift=0
vref vrefsrc 0 {1.0 * (1 + vref_shift)}
rref vrefsrc vref 1k
xcref vref 0 cap_cmim w=20u l=20u
vcal vcalsrc 0 1.0
rcal vcalsrc vcal 1k

* the ramp dac, and 10 pf standing for the other columns
xdut avdd dvdd 0 vref clk
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12
+ therm13 therm14 therm15 therm16 therm17 therm18 therm19 therm20 therm21 therm22 therm23 therm24
+ therm25 therm26 therm27 therm28 therm29 therm30 bin0 bin1 bin2 bin3 bin4
+ trim0 trim1 trim2 trim3 trim4 az preset cal_sel cal_low gain pix vcal ramp cmp bramp
xcolumns ramp 0 cap_cmim w=81.65u l=81.65u

* logic, its clock, and the standard cells that carry its outputs
.include logic_io.sp
