v-to-i loop gain, middlebrook double injection at fb
.include ../spice/bramp_bias.sp
.include ../spice/bramp_vtoi.sp

vdd avdd 0 {vdd}
vsrc vsrc 0 1.0
rsrc vsrc vref 1k
csrc vref 0 5p

xbias avdd 0 ibias vcp bramp_bias
xvtoi avdd 0 vref ibias iref fb sense bramp_vtoi

* reference diode stand-in with the array gate load
xdiode iref iref avdd avdd sg13_hv_pmos w=128u l=8u ng=8 as=27p ad=22p ps=172u pd=148u
cdiode iref avdd 10p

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
