output load, its gain switches and the dump return
.include ../spice/bramp_shift.sp
.include ../spice/bramp_load.sp

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vselect select 0 0
bgain gain 0 v = v(dvdd) * v(select)
iout avdd out 250u
idump avdd dump 0
xdut avdd 0 dvdd gain out dump bramp_load

.control
op
let r_load_ohm = v(out)/250u
let dump_idle_v = v(dump)
let return_ua = (-i(vavdd) - 250u) * 1e6
print r_load_ohm dump_idle_v return_ua
alter vselect dc=1
op
let r_fine_ohm = v(out)/250u
let gain_ratio = op1.r_load_ohm / r_fine_ohm
let gain_error_pct = 100 * abs(gain_ratio / 4 - 1)
let switch_share_pct = 100 * v(xdut.foot0) / v(out)
print r_fine_ohm gain_ratio gain_error_pct switch_share_pct
alter vselect dc=0
dc idump 0 250u 25u
let dump_span_mv = (vecmax(v(dump)) - vecmin(v(dump)))*1000
let dump_low_v = vecmin(v(dump))
print dump_span_mv dump_low_v
.endc
.end
