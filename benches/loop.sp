v-to-i loop gain, middlebrook double injection at fb
.include ../spice/bramp_bias.sp
.include ../spice/bramp_vtoi.sp
.include ../spice/bramp_shift.sp
.include ../spice/bramp_trim.sp
.include ../spice/bramp_array.sp
.include ../spice/bramp_load.sp
.param dvdd=1.2

vdd avdd 0 {vdd}
vsrc vsrc 0 1.0
rsrc vsrc vref 1k
csrc vref 0 5p

xbias avdd 0 ibias vcp bramp_bias
xvtoi avdd 0 vref ibias iref fb sense bramp_vtoi

* trim at code 16 and the array at full code, so iref carries the reference diode and the array gates
vdvdd dvdd 0 {dvdd}
vhigh high 0 {dvdd}
rtrim4 high trim4 200
rtrim3 0 trim3 200
rtrim2 0 trim2 200
rtrim1 0 trim1 200
rtrim0 0 trim0 200
xtrim avdd 0 dvdd vcp iref trim4 trim3 trim2 trim1 trim0 vbp bramp_trim
von on 0 0
voff off 0 {vdd}
rsw0 on sw0 500
rswb0 off swb0 500
rsw1 on sw1 500
rswb1 off swb1 500
rsw2 on sw2 500
rswb2 off swb2 500
rsw3 on sw3 500
rswb3 off swb3 500
rsw4 on sw4 500
rswb4 off swb4 500
rsw5 on sw5 500
rswb5 off swb5 500
rsw6 on sw6 500
rswb6 off swb6 500
rsw7 on sw7 500
rswb7 off swb7 500
rsw8 on sw8 500
rswb8 off swb8 500
rsw9 on sw9 500
rswb9 off swb9 500
rsw10 on sw10 500
rswb10 off swb10 500
rsw11 on sw11 500
rswb11 off swb11 500
rsw12 on sw12 500
rswb12 off swb12 500
rsw13 on sw13 500
rswb13 off swb13 500
rsw14 on sw14 500
rswb14 off swb14 500
rsw15 on sw15 500
rswb15 off swb15 500
rsw16 on sw16 500
rswb16 off swb16 500
rsw17 on sw17 500
rswb17 off swb17 500
rsw18 on sw18 500
rswb18 off swb18 500
rsw19 on sw19 500
rswb19 off swb19 500
rsw20 on sw20 500
rswb20 off swb20 500
rsw21 on sw21 500
rswb21 off swb21 500
rsw22 on sw22 500
rswb22 off swb22 500
rsw23 on sw23 500
rswb23 off swb23 500
rsw24 on sw24 500
rswb24 off swb24 500
rsw25 on sw25 500
rswb25 off swb25 500
rsw26 on sw26 500
rswb26 off swb26 500
rsw27 on sw27 500
rswb27 off swb27 500
rsw28 on sw28 500
rswb28 off swb28 500
rsw29 on sw29 500
rswb29 off swb29 500
rsw30 on sw30 500
rswb30 off swb30 500
rsw31 on sw31 500
rswb31 off swb31 500
rsw32 on sw32 500
rswb32 off swb32 500
rsw33 on sw33 500
rswb33 off swb33 500
rsw34 on sw34 500
rswb34 off swb34 500
rsw35 on sw35 500
rswb35 off swb35 500
xarray avdd vbp vcp sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 sw8 sw9 sw10 sw11 sw12 sw13 sw14 sw15 sw16 sw17 sw18 sw19 sw20 sw21 sw22 sw23 sw24 sw25 sw26 sw27 sw28 sw29 sw30 sw31 sw32 sw33 sw34 sw35 swb0 swb1 swb2 swb3 swb4 swb5 swb6 swb7 swb8 swb9 swb10 swb11 swb12 swb13 swb14 swb15 swb16 swb17 swb18 swb19 swb20 swb21 swb22 swb23 swb24 swb25 swb26 swb27 swb28 swb29 swb30 swb31 swb32 swb33 swb34 swb35 ramp dump bramp_array
xload avdd 0 dvdd 0 ramp dump bramp_load
xcolumns ramp 0 cap_cmim w=81.65u l=81.65u

* loop break, closed at dc
vinj fb sense dc 0 ac 1
iinj 0 fb dc 0 ac 0

.control
save fb sense vinj#branch
ac dec 20 1 10g
let tv = -v(sense)/v(fb)
set voltage_run = $curplot

alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 20 1 10g
let ti = i(vinj)/(1 - i(vinj))
* voltage and current ratios combined as in middlebrook, measurement of loop gain in feedback systems (1975)
let loopgain = ({$voltage_run}.tv*ti - 1)/({$voltage_run}.tv + ti + 2)
let gain_db = db(loopgain)
let phase_deg = cph(loopgain)*180/pi

if gain_db[0] le 0
  echo "error: loop gain is below 0 dB at dc"
  quit 1
end
if vecmin(gain_db) ge 0
  echo "error: loop gain never falls to 0 dB"
  quit 1
end

meas ac unity when gain_db=0 fall=1
meas ac phase_unity find phase_deg at=unity
let phase_margin_deg = 180 + phase_unity
let unity_gain_mhz = unity/1e6
let dc_gain_db = gain_db[0]
print phase_margin_deg unity_gain_mhz dc_gain_db
.endc
.end
