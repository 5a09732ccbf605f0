start-of-frame trim search through the column comparator
.include ../spice/bramp.sp
.include harness.sp

* a looser tolerance than the configuration's and the ramp bench's solver, so that the whole search runs
* within its time budget
.option reltol=1e-3 klu

* the reference is moved away from nominal by a different amount at each corner, so that the
* search has to reach codes near 22, 27 and 5 rather than the 16 that a perfect part needs
.param vref_shift = {vdd < 3.15 ? -0.06 : (vdd > 3.45 ? 0.06 : -0.03)}

* resting pixel column
vpix pixsrc 0 2.1
rpix pixsrc pix 10k

.model ctl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/calibration.vvp"] delay=100p

.tran 2n 8.2u
.csparam half_dvdd = {dvdd/2}

.control
save v(ramp) v(cal_done) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(vref) v(az) v(xdut.vbp)
run
wrdata calibration.txt v(xdut.vbp) v(ramp) v(az)

* code 0 is held from reset until the search starts at 0.5 us, and code 1023 from cal_done on.
* The ramp jumps there from code 3, and 13.5 clocks leave under 1e-5 of it at ss.
meas tran done when v(cal_done)=0.5 rise=1
let top_at = done + 13.5 * 50n
meas tran top find v(ramp) at=$&top_at
meas tran bottom find v(ramp) at=0.45u
let full_scale_v = top - bottom
let fs_error_pct = abs(full_scale_v - 1.0) * 100
let last = length(time) - 1
let trim_code = 16 * (v(trim4)[last] gt $&half_dvdd) + 8 * (v(trim3)[last] gt $&half_dvdd) + 4 * (v(trim2)[last] gt $&half_dvdd) + 2 * (v(trim1)[last] gt $&half_dvdd) + (v(trim0)[last] gt $&half_dvdd)
let vref_v = v(vref)[last]
print full_scale_v fs_error_pct trim_code vref_v

* each trial's vbp and ramp top where az falls and the comparator stores full scale
meas tran store1 when v(az)=$&half_dvdd fall=1
meas tran store2 when v(az)=$&half_dvdd fall=2
meas tran store3 when v(az)=$&half_dvdd fall=3
meas tran store4 when v(az)=$&half_dvdd fall=4
meas tran store5 when v(az)=$&half_dvdd fall=5
meas tran vbp1 find v(xdut.vbp) at=store1
meas tran vbp2 find v(xdut.vbp) at=store2
meas tran vbp3 find v(xdut.vbp) at=store3
meas tran vbp4 find v(xdut.vbp) at=store4
meas tran vbp5 find v(xdut.vbp) at=store5
meas tran top1 find v(ramp) at=store1
meas tran top2 find v(ramp) at=store2
meas tran top3 find v(ramp) at=store3
meas tran top4 find v(ramp) at=store4
meas tran top5 find v(ramp) at=store5

* vbp just before the next trim change, 14 clocks after az falls, where the step has settled
let end1 = store1 + 13.5 * 50n
let end2 = store2 + 13.5 * 50n
let end3 = store3 + 13.5 * 50n
let end4 = store4 + 13.5 * 50n
let end5 = store5 + 13.5 * 50n
meas tran vbp_end1 find v(xdut.vbp) at=$&end1
meas tran vbp_end2 find v(xdut.vbp) at=$&end2
meas tran vbp_end3 find v(xdut.vbp) at=$&end3
meas tran vbp_end4 find v(xdut.vbp) at=$&end4
meas tran vbp_end5 find v(xdut.vbp) at=$&end5

* full scale still to come at each store, from the vbp still to come and the full-scale
* change per volt of vbp between trials 1 and 2 (trial 1 keeps the reset code 16)
let fs_per_vbp_pct = (top2 - top1) / top1 * 100 / (vbp2 - vbp1)
let trial1_settle_pct = fs_per_vbp_pct * (vbp_end1 - vbp1)
let trial2_settle_pct = fs_per_vbp_pct * (vbp_end2 - vbp2)
let trial3_settle_pct = fs_per_vbp_pct * (vbp_end3 - vbp3)
let trial4_settle_pct = fs_per_vbp_pct * (vbp_end4 - vbp4)
let trial5_settle_pct = fs_per_vbp_pct * (vbp_end5 - vbp5)
let settle_pct = max(max(max(abs(trial1_settle_pct), abs(trial2_settle_pct)), max(abs(trial3_settle_pct), abs(trial4_settle_pct))), abs(trial5_settle_pct))
echo "trial1_vbp_v = $&vbp1"
echo "trial2_vbp_v = $&vbp2"
echo "trial3_vbp_v = $&vbp3"
echo "trial4_vbp_v = $&vbp4"
echo "trial5_vbp_v = $&vbp5"
echo "trial1_top_v = $&top1"
echo "trial2_top_v = $&top2"
echo "trial3_top_v = $&top3"
echo "trial4_top_v = $&top4"
echo "trial5_top_v = $&top5"
echo "trial1_settle_pct = $&trial1_settle_pct"
echo "trial2_settle_pct = $&trial2_settle_pct"
echo "trial3_settle_pct = $&trial3_settle_pct"
echo "trial4_settle_pct = $&trial4_settle_pct"
echo "trial5_settle_pct = $&trial5_settle_pct"
echo "settle_pct = $&settle_pct"
.endc
.end
