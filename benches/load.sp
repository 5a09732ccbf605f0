output load and dump return
.include ../spice/bramp_load.sp

vavdd avdd 0 {vdd}
iout avdd out 250u
idump avdd dump 0
xdut avdd 0 out dump bramp_load

.control
op
let r_load_ohm = v(out)/250u
let dump_idle_v = v(dump)
let return_ua = (-i(vavdd) - 250u) * 1e6
print r_load_ohm dump_idle_v return_ua
dc idump 0 250u 25u
let dump_span_mv = (vecmax(v(dump)) - vecmin(v(dump)))*1000
let dump_low_v = vecmin(v(dump))
print dump_span_mv dump_low_v
.endc
.end
