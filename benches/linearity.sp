linearity of the array, staircase of all 1024 codes
.include ../spice/bramp_bias.sp
.include ../spice/bramp_vtoi.sp
.include ../spice/bramp_trim.sp
.include ../spice/bramp_array.sp
.include ../spice/bramp_load.sp
.param dvdd=1.2 tcode=0.5u tedge=0.1u tfast=0.02u

* supplies and reference
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vref vrefsrc 0 1.0
rref vrefsrc vref 1k
xcref vref 0 cap_cmim w=20u l=20u

* reference path, trim at code 16
xbias avdd 0 ibias vcp bramp_bias
xvtoi avdd 0 vref ibias iref sense sense bramp_vtoi
vtrim4 trimsrc4 0 {dvdd}
vtrim0 trimsrc0 0 0
vtrim1 trimsrc1 0 0
vtrim2 trimsrc2 0 0
vtrim3 trimsrc3 0 0
rtrim0 trimsrc0 trim0 1k
rtrim1 trimsrc1 trim1 1k
rtrim2 trimsrc2 trim2 1k
rtrim3 trimsrc3 trim3 1k
rtrim4 trimsrc4 trim4 1k
xtrim avdd 0 dvdd vcp iref trim4 trim3 trim2 trim1 trim0 vbp bramp_trim

* switch gates, code k held from k*tcode
* the gate that turns a switch on falls fast and the other rises slowly, so both switches of a
* cell conduct at the crossing, as with the latch drivers. A mid-rail crossing leaves the lsb
* cell's tail floating on its cascode alone, and newton then fails at that edge.
vsw0 gsw0 0 pwl(0 {vdd} {32*tcode} {vdd} {32*tcode+tfast} 0)
vswb0 gswb0 0 pwl(0 0 {32*tcode} 0 {32*tcode+tedge} {vdd})
vsw1 gsw1 0 pwl(0 {vdd} {64*tcode} {vdd} {64*tcode+tfast} 0)
vswb1 gswb1 0 pwl(0 0 {64*tcode} 0 {64*tcode+tedge} {vdd})
vsw2 gsw2 0 pwl(0 {vdd} {96*tcode} {vdd} {96*tcode+tfast} 0)
vswb2 gswb2 0 pwl(0 0 {96*tcode} 0 {96*tcode+tedge} {vdd})
vsw3 gsw3 0 pwl(0 {vdd} {128*tcode} {vdd} {128*tcode+tfast} 0)
vswb3 gswb3 0 pwl(0 0 {128*tcode} 0 {128*tcode+tedge} {vdd})
vsw4 gsw4 0 pwl(0 {vdd} {160*tcode} {vdd} {160*tcode+tfast} 0)
vswb4 gswb4 0 pwl(0 0 {160*tcode} 0 {160*tcode+tedge} {vdd})
vsw5 gsw5 0 pwl(0 {vdd} {192*tcode} {vdd} {192*tcode+tfast} 0)
vswb5 gswb5 0 pwl(0 0 {192*tcode} 0 {192*tcode+tedge} {vdd})
vsw6 gsw6 0 pwl(0 {vdd} {224*tcode} {vdd} {224*tcode+tfast} 0)
vswb6 gswb6 0 pwl(0 0 {224*tcode} 0 {224*tcode+tedge} {vdd})
vsw7 gsw7 0 pwl(0 {vdd} {256*tcode} {vdd} {256*tcode+tfast} 0)
vswb7 gswb7 0 pwl(0 0 {256*tcode} 0 {256*tcode+tedge} {vdd})
vsw8 gsw8 0 pwl(0 {vdd} {288*tcode} {vdd} {288*tcode+tfast} 0)
vswb8 gswb8 0 pwl(0 0 {288*tcode} 0 {288*tcode+tedge} {vdd})
vsw9 gsw9 0 pwl(0 {vdd} {320*tcode} {vdd} {320*tcode+tfast} 0)
vswb9 gswb9 0 pwl(0 0 {320*tcode} 0 {320*tcode+tedge} {vdd})
vsw10 gsw10 0 pwl(0 {vdd} {352*tcode} {vdd} {352*tcode+tfast} 0)
vswb10 gswb10 0 pwl(0 0 {352*tcode} 0 {352*tcode+tedge} {vdd})
vsw11 gsw11 0 pwl(0 {vdd} {384*tcode} {vdd} {384*tcode+tfast} 0)
vswb11 gswb11 0 pwl(0 0 {384*tcode} 0 {384*tcode+tedge} {vdd})
vsw12 gsw12 0 pwl(0 {vdd} {416*tcode} {vdd} {416*tcode+tfast} 0)
vswb12 gswb12 0 pwl(0 0 {416*tcode} 0 {416*tcode+tedge} {vdd})
vsw13 gsw13 0 pwl(0 {vdd} {448*tcode} {vdd} {448*tcode+tfast} 0)
vswb13 gswb13 0 pwl(0 0 {448*tcode} 0 {448*tcode+tedge} {vdd})
vsw14 gsw14 0 pwl(0 {vdd} {480*tcode} {vdd} {480*tcode+tfast} 0)
vswb14 gswb14 0 pwl(0 0 {480*tcode} 0 {480*tcode+tedge} {vdd})
vsw15 gsw15 0 pwl(0 {vdd} {512*tcode} {vdd} {512*tcode+tfast} 0)
vswb15 gswb15 0 pwl(0 0 {512*tcode} 0 {512*tcode+tedge} {vdd})
vsw16 gsw16 0 pwl(0 {vdd} {544*tcode} {vdd} {544*tcode+tfast} 0)
vswb16 gswb16 0 pwl(0 0 {544*tcode} 0 {544*tcode+tedge} {vdd})
vsw17 gsw17 0 pwl(0 {vdd} {576*tcode} {vdd} {576*tcode+tfast} 0)
vswb17 gswb17 0 pwl(0 0 {576*tcode} 0 {576*tcode+tedge} {vdd})
vsw18 gsw18 0 pwl(0 {vdd} {608*tcode} {vdd} {608*tcode+tfast} 0)
vswb18 gswb18 0 pwl(0 0 {608*tcode} 0 {608*tcode+tedge} {vdd})
vsw19 gsw19 0 pwl(0 {vdd} {640*tcode} {vdd} {640*tcode+tfast} 0)
vswb19 gswb19 0 pwl(0 0 {640*tcode} 0 {640*tcode+tedge} {vdd})
vsw20 gsw20 0 pwl(0 {vdd} {672*tcode} {vdd} {672*tcode+tfast} 0)
vswb20 gswb20 0 pwl(0 0 {672*tcode} 0 {672*tcode+tedge} {vdd})
vsw21 gsw21 0 pwl(0 {vdd} {704*tcode} {vdd} {704*tcode+tfast} 0)
vswb21 gswb21 0 pwl(0 0 {704*tcode} 0 {704*tcode+tedge} {vdd})
vsw22 gsw22 0 pwl(0 {vdd} {736*tcode} {vdd} {736*tcode+tfast} 0)
vswb22 gswb22 0 pwl(0 0 {736*tcode} 0 {736*tcode+tedge} {vdd})
vsw23 gsw23 0 pwl(0 {vdd} {768*tcode} {vdd} {768*tcode+tfast} 0)
vswb23 gswb23 0 pwl(0 0 {768*tcode} 0 {768*tcode+tedge} {vdd})
vsw24 gsw24 0 pwl(0 {vdd} {800*tcode} {vdd} {800*tcode+tfast} 0)
vswb24 gswb24 0 pwl(0 0 {800*tcode} 0 {800*tcode+tedge} {vdd})
vsw25 gsw25 0 pwl(0 {vdd} {832*tcode} {vdd} {832*tcode+tfast} 0)
vswb25 gswb25 0 pwl(0 0 {832*tcode} 0 {832*tcode+tedge} {vdd})
vsw26 gsw26 0 pwl(0 {vdd} {864*tcode} {vdd} {864*tcode+tfast} 0)
vswb26 gswb26 0 pwl(0 0 {864*tcode} 0 {864*tcode+tedge} {vdd})
vsw27 gsw27 0 pwl(0 {vdd} {896*tcode} {vdd} {896*tcode+tfast} 0)
vswb27 gswb27 0 pwl(0 0 {896*tcode} 0 {896*tcode+tedge} {vdd})
vsw28 gsw28 0 pwl(0 {vdd} {928*tcode} {vdd} {928*tcode+tfast} 0)
vswb28 gswb28 0 pwl(0 0 {928*tcode} 0 {928*tcode+tedge} {vdd})
vsw29 gsw29 0 pwl(0 {vdd} {960*tcode} {vdd} {960*tcode+tfast} 0)
vswb29 gswb29 0 pwl(0 0 {960*tcode} 0 {960*tcode+tedge} {vdd})
vsw30 gsw30 0 pwl(0 {vdd} {992*tcode} {vdd} {992*tcode+tfast} 0)
vswb30 gswb30 0 pwl(0 0 {992*tcode} 0 {992*tcode+tedge} {vdd})
vsw31 gsw31 0 pulse({vdd} 0 {1*tcode} {tfast} {tedge} {1*tcode-tfast} {2*tcode})
vswb31 gswb31 0 pulse(0 {vdd} {1*tcode} {tedge} {tfast} {1*tcode-tedge} {2*tcode})
vsw32 gsw32 0 pulse({vdd} 0 {2*tcode} {tfast} {tedge} {2*tcode-tfast} {4*tcode})
vswb32 gswb32 0 pulse(0 {vdd} {2*tcode} {tedge} {tfast} {2*tcode-tedge} {4*tcode})
vsw33 gsw33 0 pulse({vdd} 0 {4*tcode} {tfast} {tedge} {4*tcode-tfast} {8*tcode})
vswb33 gswb33 0 pulse(0 {vdd} {4*tcode} {tedge} {tfast} {4*tcode-tedge} {8*tcode})
vsw34 gsw34 0 pulse({vdd} 0 {8*tcode} {tfast} {tedge} {8*tcode-tfast} {16*tcode})
vswb34 gswb34 0 pulse(0 {vdd} {8*tcode} {tedge} {tfast} {8*tcode-tedge} {16*tcode})
vsw35 gsw35 0 pulse({vdd} 0 {16*tcode} {tfast} {tedge} {16*tcode-tfast} {32*tcode})
vswb35 gswb35 0 pulse(0 {vdd} {16*tcode} {tedge} {tfast} {16*tcode-tedge} {32*tcode})
rsw0 gsw0 sw0 500
rswb0 gswb0 swb0 500
rsw1 gsw1 sw1 500
rswb1 gswb1 swb1 500
rsw2 gsw2 sw2 500
rswb2 gswb2 swb2 500
rsw3 gsw3 sw3 500
rswb3 gswb3 swb3 500
rsw4 gsw4 sw4 500
rswb4 gswb4 swb4 500
rsw5 gsw5 sw5 500
rswb5 gswb5 swb5 500
rsw6 gsw6 sw6 500
rswb6 gswb6 swb6 500
rsw7 gsw7 sw7 500
rswb7 gswb7 swb7 500
rsw8 gsw8 sw8 500
rswb8 gswb8 swb8 500
rsw9 gsw9 sw9 500
rswb9 gswb9 swb9 500
rsw10 gsw10 sw10 500
rswb10 gswb10 swb10 500
rsw11 gsw11 sw11 500
rswb11 gswb11 swb11 500
rsw12 gsw12 sw12 500
rswb12 gswb12 swb12 500
rsw13 gsw13 sw13 500
rswb13 gswb13 swb13 500
rsw14 gsw14 sw14 500
rswb14 gswb14 swb14 500
rsw15 gsw15 sw15 500
rswb15 gswb15 swb15 500
rsw16 gsw16 sw16 500
rswb16 gswb16 swb16 500
rsw17 gsw17 sw17 500
rswb17 gswb17 swb17 500
rsw18 gsw18 sw18 500
rswb18 gswb18 swb18 500
rsw19 gsw19 sw19 500
rswb19 gswb19 swb19 500
rsw20 gsw20 sw20 500
rswb20 gswb20 swb20 500
rsw21 gsw21 sw21 500
rswb21 gswb21 swb21 500
rsw22 gsw22 sw22 500
rswb22 gswb22 swb22 500
rsw23 gsw23 sw23 500
rswb23 gswb23 swb23 500
rsw24 gsw24 sw24 500
rswb24 gswb24 swb24 500
rsw25 gsw25 sw25 500
rswb25 gswb25 swb25 500
rsw26 gsw26 sw26 500
rswb26 gswb26 swb26 500
rsw27 gsw27 sw27 500
rswb27 gswb27 swb27 500
rsw28 gsw28 sw28 500
rswb28 gswb28 swb28 500
rsw29 gsw29 sw29 500
rswb29 gswb29 swb29 500
rsw30 gsw30 sw30 500
rswb30 gswb30 swb30 500
rsw31 gsw31 sw31 500
rswb31 gswb31 swb31 500
rsw32 gsw32 sw32 500
rswb32 gswb32 swb32 500
rsw33 gsw33 sw33 500
rswb33 gswb33 swb33 500
rsw34 gsw34 sw34 500
rswb34 gswb34 swb34 500
rsw35 gsw35 sw35 500
rswb35 gswb35 swb35 500

* array and load, 10 pf for the other columns
xarray avdd vbp vcp sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 sw8 sw9 sw10 sw11 sw12 sw13 sw14 sw15 sw16 sw17 sw18 sw19 sw20 sw21 sw22 sw23 sw24 sw25 sw26 sw27 sw28 sw29 sw30 sw31 sw32 sw33 sw34 sw35 swb0 swb1 swb2 swb3 swb4 swb5 swb6 swb7 swb8 swb9 swb10 swb11 swb12 swb13 swb14 swb15 swb16 swb17 swb18 swb19 swb20 swb21 swb22 swb23 swb24 swb25 swb26 swb27 swb28 swb29 swb30 swb31 swb32 swb33 swb34 swb35 ramp dump bramp_array
xload avdd 0 ramp dump bramp_load
xcolumns ramp 0 cap_cmim w=81.65u l=81.65u

.tran {tcode} {1024*tcode}

.control
save v(ramp)
run
wrdata linearity.txt v(ramp)
.endc
.end
