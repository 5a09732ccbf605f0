column comparator with the pixel model, conversion and calibration
.include ../spice/bramp_comp.sp
.include pixel.sp

.param vaz = 0.990
.param charge_lg = 25000
.param charge_hg = 23500
.param drop_lg = 0.313
.param drop_hg = 0.916
.param vcal_level = 1.000
.param fs_above = {(vcal_level - 1.5m) * 1023 / 1020}
.param fs_below = {(vcal_level + 1.5m) * 1023 / 1020}

* staircase of 1 mv a clock, with 2 ns edges
.func steps(t, start, count) = min(max(floor((t-start)/50n) + min(max(((t-start)/50n - floor((t-start)/50n))*25, 0), 1), 0), count)

* supplies and bias stand-ins
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vmeter avdd avdd_comp 0
xbiasref ibias ibias avdd avdd sg13_hv_pmos w=4u l=4u as=1.52p ad=1.52p ps=8.76u pd=8.76u
ibiasref ibias 0 10u
xcolref vbn vbn 0 0 sg13_hv_nmos w=2u l=2u as=0.76p ad=0.76p ps=4.76u pd=4.76u
icolref avdd vbn 4u

* ramp through 4 kohm and 10 pf
vlevel dac_level 0 pwl(0 {vaz} 2.2u {vaz} 2.3u {vaz+3m} 2.5u {vaz+3m} 8.5u {vaz-3m} 9.0u {vaz-3m}
+ 9.1u {vaz-drop_lg+40m} 13.6u {vaz-drop_lg+40m} 14.4u {vaz-drop_lg+40m} 14.5u {vaz+15m+80m} 17.3u {vaz+15m+80m}
+ 17.4u {vaz-drop_hg+50m+120m} 22.9u {vaz-drop_hg+50m+120m} 23.0u {fs_above+220m} 24.6u {fs_above+220m} 24.62u {fs_above*3/1023+220m}
+ 25.3u {fs_above*3/1023+220m} 25.32u {fs_below+220m} 26.9u {fs_below+220m} 26.92u {fs_below*3/1023+220m})
bstair dac dac_level v = -1m * (steps(time, 9.5u, 80) + steps(time, 14.8u, 40) + steps(time, 17.8u, 100))
xrload dac ramp 0 rppd w=2u l=30.7u
xcramp1 ramp 0 cap_cmim w=57.7u l=57.7u
xcramp2 ramp 0 cap_cmim w=57.7u l=57.7u

* calibration level
vcalsrc vcal_source 0 {vcal_level}
rcal vcal_source vcal 1k

* controls from dvdd cells
vazsrc az_source 0 pwl(0 {dvdd} 2.0u {dvdd} 2.001u 0 23.1u 0 23.101u {dvdd} 24.5u {dvdd} 24.501u 0
+ 25.4u 0 25.401u {dvdd} 26.8u {dvdd} 26.801u 0)
vselsrc cal_sel_source 0 pwl(0 0 23.0u 0 23.001u {dvdd})
vlowsrc cal_low_source 0 pwl(0 0 24.62u 0 24.621u {dvdd} 25.3u {dvdd} 25.301u 0 26.92u 0 26.921u {dvdd})
xbufaz az az_source dvdd 0 sg13g2_buf_1
xbufsel cal_sel cal_sel_source dvdd 0 sg13g2_buf_1
xbuflow cal_low cal_low_source dvdd 0 sg13g2_buf_1

* pixel row
vrowsrc row_source 0 pwl(0 0 0.2u 0 0.201u {dvdd})
vrstsrc rst_source 0 pwl(0 0 0.4u 0 0.401u {dvdd} 0.9u {dvdd} 0.901u 0 13.8u 0 13.801u {dvdd} 14.2u {dvdd} 14.201u 0)
vtxsrc tx_source 0 pwl(0 0 8.6u 0 8.601u {dvdd} 8.9u {dvdd} 8.901u 0 17.0u 0 17.001u {dvdd} 17.3u {dvdd} 17.301u 0)
vdcgsrc dcg_source 0 pwl(0 {dvdd} 13.6u {dvdd} 13.601u 0)
xbufrow sel row_source dvdd 0 sg13g2_buf_1
xbufrst rst rst_source dvdd 0 sg13g2_buf_1
xbuftx tx tx_source dvdd 0 sg13g2_buf_1
xbufdcg dcg dcg_source dvdd 0 sg13g2_buf_1
xpixel avdd 0 col rst tx dcg sel vbn bramp_pixel packet_lg={charge_lg} packet_hg={charge_hg} cgate=0.82f
ccolumn col 0 1p

* comparator and its synchroniser input
xdut avdd_comp 0 dvdd ibias ramp col vcal cal_sel cal_low az cmp bramp_comp
xsync sync cmp dvdd 0 sg13g2_inv_1

.control
save v(ramp) v(col) v(cmp) v(az) v(xdut.out) v(xdut.stage) v(xdut.gate_ramp) v(xdut.gate_pix) v(xdut.plate) i(vmeter) v(dvdd)
tran 1n 27.5u
let diff = v(ramp) - v(col)
let calm = v(ramp) - v(xdut.plate)
meas tran dvdd_level find v(dvdd) at=1u
let half = dvdd_level / 2

* offset, from a 1 mv/us ramp at the reset level
meas tran az_end when v(az)=$&half fall=1
meas tran zero find diff at=2.1u
meas tran flip_offset when v(cmp)=$&half fall=1 from=2.2u to=8.6u
meas tran diff_flip find diff at=$&flip_offset
let offset_mv = (diff_flip - zero) * 1000

* staircase conversions at three common-mode levels
meas tran flip_lg when v(cmp)=$&half fall=1 from=9.5u to=13.6u
meas tran cross_lg when diff=$&zero fall=1 from=9.5u to=13.6u
meas tran flip_hgr when v(cmp)=$&half fall=1 from=14.8u to=17.0u
meas tran cross_hgr when diff=$&zero fall=1 from=14.8u to=17.0u
meas tran flip_hg when v(cmp)=$&half fall=1 from=17.8u to=22.9u
meas tran cross_hg when diff=$&zero fall=1 from=17.8u to=22.9u
meas tran col_reset find v(col) at=2.1u
meas tran col_hg find v(col) at=17.7u
let delay_lg = (flip_lg - cross_lg) * 1e9
let delay_hgr = (flip_hgr - cross_hgr) * 1e9
let delay_hg = (flip_hg - cross_hg) * 1e9
let delay_ns = max(max(delay_lg, delay_hgr), delay_hg)
let delay_spread_ns = delay_ns - min(min(delay_lg, delay_hgr), delay_hg)
let cm_fall_v = col_reset - col_hg

* calibration decisions, 8 clocks after the step
meas tran cal_zero_above find calm at=24.4u
meas tran cal_diff_above find calm at=25.02u
meas tran cal_cmp_above find v(cmp) at=25.02u
meas tran cal_zero_below find calm at=26.7u
meas tran cal_diff_below find calm at=27.32u
meas tran cal_cmp_below find v(cmp) at=27.32u
let cal_above_mv = (cal_diff_above - cal_zero_above) * 1000
let cal_below_mv = (cal_diff_below - cal_zero_below) * 1000
let cal_decision_ok = (cal_cmp_above gt half) * (cal_cmp_below lt half)

* supply
meas tran current_avg avg i(vmeter) from=1u to=27.5u
let current_ua = current_avg * 1e6

echo "offset_mv = $&offset_mv"
echo "delay_ns = $&delay_ns"
echo "delay_spread_ns = $&delay_spread_ns"
echo "delay_lg_ns = $&delay_lg"
echo "delay_hg_reset_ns = $&delay_hgr"
echo "delay_hg_ns = $&delay_hg"
echo "cm_fall_v = $&cm_fall_v"
echo "cal_above_mv = $&cal_above_mv"
echo "cal_below_mv = $&cal_below_mv"
echo "cal_decision_ok = $&cal_decision_ok"
echo "current_ua = $&current_ua"
.endc
.end
