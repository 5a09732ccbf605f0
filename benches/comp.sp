column comparator with the pixel model, driven by the bramp_ctrl sequence
.include ../spice/bramp_comp.sp
.include pixel.sp

* every logic output is low at the operating point, az too, so a shunt on every node defines
* the comparator's input gates there. The pixel model returns the shunt's current on its own
* charge-holding nodes (its shunt parameter). At 100 tohm the operating point fails at tt and ff_hot.
.option rshunt=1e13

* the gates also start at the reset level, because at ff, 85 C and 3.0 V the shunt alone left the
* operating point unsolved
.ic v(xdut.gate_ramp)=1.6 v(xdut.gate_pix)=1.6

.param charge = 23000
.param vcal_level = 1.000

* trim code that the search must end on, and the bench's full scale on either side of it, so
* that each trial ends 1.3 mv above (cmp 1, bit kept) or below (cmp 0) the pixel side. The
* settling of the ramp adds up to 0.2 mv, so every decision is taken within 1.5 mv.
.param trim_target = 10
.param fs_above = {(vcal_level - 1.3m) * 1023 / 1020}
.param fs_below = {(vcal_level + 1.3m) * 1023 / 1020}

* supplies and bias stand-ins
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vmeter avdd avdd_comp 0
xbiasref ibias ibias avdd avdd sg13_hv_pmos w=4u l=4u as=1.52p ad=1.52p ps=8.76u pd=8.76u
ibiasref ibias 0 10u
xcolref vbn vbn 0 0 sg13_hv_nmos w=2u l=2u as=0.76p ad=0.76p ps=4.76u pd=4.76u
icolref avdd vbn 4u

* 20 mhz clock, which here reaches only the logic, so it needs no clock buffer
vclk clk_source 0 pulse(0 {dvdd} 100n 0.2n 0.2n 24.8n 50n)
rclk clk_source clk 100

* bramp_ctrl with the comparator bench's sequence
alogic_in [clk cmp] [clk_d cmp_d] half_dvdd
.model half_dvdd adc_bridge in_low={dvdd/2} in_high={dvdd/2} rise_delay=10p fall_delay=10p
alogic [clk_d cmp_d]
+ [therm30_d therm29_d therm28_d therm27_d therm26_d therm25_d therm24_d therm23_d therm22_d
+ therm21_d therm20_d therm19_d therm18_d therm17_d therm16_d therm15_d therm14_d therm13_d
+ therm12_d therm11_d therm10_d therm9_d therm8_d therm7_d therm6_d therm5_d therm4_d therm3_d
+ therm2_d therm1_d therm0_d bin4_d bin3_d bin2_d bin1_d bin0_d trim4_d trim3_d trim2_d
+ trim1_d trim0_d az_d preset_d cal_sel_d cal_low_d gain_d pix_sel_d pix_rst_d pix_tx_d pix_dcg_d cal_done_d
+ window_d lg_reset9_d lg_reset8_d lg_reset7_d lg_reset6_d lg_reset5_d lg_reset4_d lg_reset3_d
+ lg_reset2_d lg_reset1_d lg_reset0_d lg_signal9_d lg_signal8_d lg_signal7_d lg_signal6_d
+ lg_signal5_d lg_signal4_d lg_signal3_d lg_signal2_d lg_signal1_d lg_signal0_d hg_reset9_d
+ hg_reset8_d hg_reset7_d hg_reset6_d hg_reset5_d hg_reset4_d hg_reset3_d hg_reset2_d
+ hg_reset1_d hg_reset0_d hg_signal9_d hg_signal8_d hg_signal7_d hg_signal6_d hg_signal5_d
+ hg_signal4_d hg_signal3_d hg_signal2_d hg_signal1_d hg_signal0_d] ctl
.model ctl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/comp.vvp"] delay=100p

* the latch drivers take the selects on the falling clock edge
aretime_therm0 therm0_d ~clk_d NULL NULL therm0_r NULL retime
aretime_therm1 therm1_d ~clk_d NULL NULL therm1_r NULL retime
aretime_therm2 therm2_d ~clk_d NULL NULL therm2_r NULL retime
aretime_therm3 therm3_d ~clk_d NULL NULL therm3_r NULL retime
aretime_therm4 therm4_d ~clk_d NULL NULL therm4_r NULL retime
aretime_therm5 therm5_d ~clk_d NULL NULL therm5_r NULL retime
aretime_therm6 therm6_d ~clk_d NULL NULL therm6_r NULL retime
aretime_therm7 therm7_d ~clk_d NULL NULL therm7_r NULL retime
aretime_therm8 therm8_d ~clk_d NULL NULL therm8_r NULL retime
aretime_therm9 therm9_d ~clk_d NULL NULL therm9_r NULL retime
aretime_therm10 therm10_d ~clk_d NULL NULL therm10_r NULL retime
aretime_therm11 therm11_d ~clk_d NULL NULL therm11_r NULL retime
aretime_therm12 therm12_d ~clk_d NULL NULL therm12_r NULL retime
aretime_therm13 therm13_d ~clk_d NULL NULL therm13_r NULL retime
aretime_therm14 therm14_d ~clk_d NULL NULL therm14_r NULL retime
aretime_therm15 therm15_d ~clk_d NULL NULL therm15_r NULL retime
aretime_therm16 therm16_d ~clk_d NULL NULL therm16_r NULL retime
aretime_therm17 therm17_d ~clk_d NULL NULL therm17_r NULL retime
aretime_therm18 therm18_d ~clk_d NULL NULL therm18_r NULL retime
aretime_therm19 therm19_d ~clk_d NULL NULL therm19_r NULL retime
aretime_therm20 therm20_d ~clk_d NULL NULL therm20_r NULL retime
aretime_therm21 therm21_d ~clk_d NULL NULL therm21_r NULL retime
aretime_therm22 therm22_d ~clk_d NULL NULL therm22_r NULL retime
aretime_therm23 therm23_d ~clk_d NULL NULL therm23_r NULL retime
aretime_therm24 therm24_d ~clk_d NULL NULL therm24_r NULL retime
aretime_therm25 therm25_d ~clk_d NULL NULL therm25_r NULL retime
aretime_therm26 therm26_d ~clk_d NULL NULL therm26_r NULL retime
aretime_therm27 therm27_d ~clk_d NULL NULL therm27_r NULL retime
aretime_therm28 therm28_d ~clk_d NULL NULL therm28_r NULL retime
aretime_therm29 therm29_d ~clk_d NULL NULL therm29_r NULL retime
aretime_therm30 therm30_d ~clk_d NULL NULL therm30_r NULL retime
aretime_bin0 bin0_d ~clk_d NULL NULL bin0_r NULL retime
aretime_bin1 bin1_d ~clk_d NULL NULL bin1_r NULL retime
aretime_bin2 bin2_d ~clk_d NULL NULL bin2_r NULL retime
aretime_bin3 bin3_d ~clk_d NULL NULL bin3_r NULL retime
aretime_bin4 bin4_d ~clk_d NULL NULL bin4_r NULL retime
.model retime d_dff clk_delay=100p set_delay=100p reset_delay=100p

* the ramp side is a bench dac whose full scale follows the trim code, through 4 kohm and 10 pf
adac_levels [therm0_r therm1_r therm2_r therm3_r therm4_r therm5_r therm6_r therm7_r therm8_r therm9_r therm10_r therm11_r therm12_r therm13_r therm14_r therm15_r therm16_r therm17_r therm18_r therm19_r therm20_r therm21_r therm22_r therm23_r therm24_r therm25_r therm26_r therm27_r therm28_r therm29_r therm30_r bin0_r bin1_r bin2_r bin3_r bin4_r trim4_d trim3_d trim2_d trim1_d trim0_d]
+ [therm0_l therm1_l therm2_l therm3_l therm4_l therm5_l therm6_l therm7_l therm8_l therm9_l therm10_l therm11_l therm12_l therm13_l therm14_l therm15_l therm16_l therm17_l therm18_l therm19_l therm20_l therm21_l therm22_l therm23_l therm24_l therm25_l therm26_l therm27_l therm28_l therm29_l therm30_l bin0_l bin1_l bin2_l bin3_l bin4_l trim4_l trim3_l trim2_l trim1_l trim0_l] to_level
.model to_level dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=2n t_fall=2n
bfull full_scale 0 v = fs_below + (fs_above - fs_below) * (0.5 - 0.5 * tanh(20 * (16 * v(trim4_l)
+ + 8 * v(trim3_l) + 4 * v(trim2_l) + 2 * v(trim1_l) + v(trim0_l) - trim_target - 0.5)))
bdac dac_code 0 v = v(full_scale) / 1023 * (32 * (v(therm0_l) + v(therm1_l) + v(therm2_l) + v(therm3_l) + v(therm4_l) + v(therm5_l) + v(therm6_l) + v(therm7_l) + v(therm8_l) + v(therm9_l) + v(therm10_l) + v(therm11_l) + v(therm12_l) + v(therm13_l) + v(therm14_l) + v(therm15_l) + v(therm16_l) + v(therm17_l) + v(therm18_l) + v(therm19_l) + v(therm20_l) + v(therm21_l) + v(therm22_l) + v(therm23_l) + v(therm24_l) + v(therm25_l) + v(therm26_l) + v(therm27_l) + v(therm28_l) + v(therm29_l) + v(therm30_l))
+ + 16 * v(bin4_l) + 8 * v(bin3_l) + 4 * v(bin2_l) + 2 * v(bin1_l) + v(bin0_l))

* fine slope for the offset, once az has fallen at 1.6 us and the hold is over. It falls at
* 2 mv/us because the column droops by up to 0.8 mv/us at ff_hot.
vfine dac dac_code pwl(0 0 1.75u 0 1.95u 3m 2.5u 3m 8.5u -9m 8.9u -9m 9.0u 0)
xrload dac ramp 0 rppd w=2u l=30.7u
xcramp1 ramp 0 cap_cmim w=57.7u l=57.7u
xcramp2 ramp 0 cap_cmim w=57.7u l=57.7u

* calibration level
vcalsrc vcal_source 0 {vcal_level}
rcal vcal_source vcal 1k

* comparator and pixel controls through dvdd cells
acontrols [az_d preset_d cal_sel_d cal_low_d pix_sel_d pix_rst_d pix_tx_d pix_dcg_d]
+ [az_source preset_source cal_sel_source cal_low_source row_source rst_source tx_source dcg_source] to_dvdd
.model to_dvdd dac_bridge out_low=0 out_high={dvdd} out_undef={dvdd/2} t_rise=0.2n t_fall=0.2n
xbufaz az az_source dvdd 0 sg13g2_buf_1
xbufpreset preset preset_source dvdd 0 sg13g2_buf_1
xbufsel cal_sel cal_sel_source dvdd 0 sg13g2_buf_1
xbuflow cal_low cal_low_source dvdd 0 sg13g2_buf_1
xbufrow sel row_source dvdd 0 sg13g2_buf_1
xbufrst rst rst_source dvdd 0 sg13g2_buf_1
xbuftx tx tx_source dvdd 0 sg13g2_buf_1
xbufdcg dcg dcg_source dvdd 0 sg13g2_buf_1

* pixel row
xpixel avdd 0 col rst tx dcg sel vbn bramp_pixel packet={charge} cgate=0.82f shunt=1e13
ccolumn col 0 1p

* comparator and its synchroniser input
xdut avdd_comp 0 dvdd ibias ramp col vcal cal_sel cal_low az preset cmp bramp_comp
xsync sync cmp dvdd 0 sg13g2_inv_1

* trim code for the measures
atrim [trim4_d trim3_d trim2_d trim1_d trim0_d] [trim4 trim3 trim2 trim1 trim0] to_level

.control
save v(ramp) v(col) v(cmp) v(az) v(cal_sel) v(cal_low) v(vcal) v(xdut.plate) i(vmeter) v(dvdd)
+ v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
tran 2n 29.5u
let diff = v(ramp) - v(col)
let calm = v(ramp) - v(xdut.plate)
meas tran dvdd_level find v(dvdd) at=1u
let half = dvdd_level / 2
let clock = 50n

* auto-zero after the jump from code 0 to 959
meas tran az_rise when v(az)=$&half rise=1
meas tran az_end when v(az)=$&half fall=1
let quiet = az_end + 2 * clock
meas tran ramp_stored find v(ramp) at=az_end
meas tran ramp_quiet find v(ramp) at=$&quiet
let az_settle_mv = (ramp_quiet - ramp_stored) * 1000
let az_start_clocks = (az_end - az_rise) / clock

* offset, from a 2 mv/us slope through the auto-zero point
meas tran zero find diff at=$&quiet
meas tran flip_offset when v(cmp)=$&half fall=1 from=2.5u to=8.9u
meas tran diff_flip find diff at=flip_offset
let offset_mv = (diff_flip - zero) * 1000

* staircases at three common-mode levels
meas tran flip_lgr when v(cmp)=$&half fall=1 from=9.3u to=12.5u
meas tran cross_lgr when diff=$&zero fall=1 from=9.3u to=12.5u
meas tran flip_lg when v(cmp)=$&half fall=1 from=13.2u to=17.1u
meas tran cross_lg when diff=$&zero fall=1 from=13.2u to=17.1u
meas tran flip_hg when v(cmp)=$&half fall=1 from=18.2u to=23.2u
meas tran cross_hg when diff=$&zero fall=1 from=18.2u to=23.2u
meas tran col_reset find v(col) at=$&quiet
meas tran col_hg find v(col) at=18.1u
let delay_lgr = (flip_lgr - cross_lgr) * 1e9
let delay_lg = (flip_lg - cross_lg) * 1e9
let delay_hg = (flip_hg - cross_hg) * 1e9
let delay_ns = max(max(delay_lgr, delay_lg), delay_hg)
let delay_spread_ns = delay_ns - min(min(delay_lgr, delay_lg), delay_hg)
let cm_fall_v = col_reset - col_hg

* trim trials: az pulses 2 to 6, the plate's move to vcal before each, and the input where
* the synchroniser samples cmp, 12 clocks after az falls
meas tran plate1 when v(cal_sel)=$&half rise=1
meas tran plate2 when v(cal_low)=$&half fall=1
meas tran plate3 when v(cal_low)=$&half fall=2
meas tran plate4 when v(cal_low)=$&half fall=3
meas tran plate5 when v(cal_low)=$&half fall=4
meas tran rise1 when v(az)=$&half rise=2
meas tran rise2 when v(az)=$&half rise=3
meas tran rise3 when v(az)=$&half rise=4
meas tran rise4 when v(az)=$&half rise=5
meas tran rise5 when v(az)=$&half rise=6
meas tran fall1 when v(az)=$&half fall=2
meas tran fall2 when v(az)=$&half fall=3
meas tran fall3 when v(az)=$&half fall=4
meas tran fall4 when v(az)=$&half fall=5
meas tran fall5 when v(az)=$&half fall=6
meas tran low1 when v(cal_low)=$&half rise=1
meas tran low2 when v(cal_low)=$&half rise=2
meas tran low3 when v(cal_low)=$&half rise=3
meas tran low4 when v(cal_low)=$&half rise=4
meas tran low5 when v(cal_low)=$&half rise=5
let setup_clocks = min(min(min(rise1 - plate1, rise2 - plate2), min(rise3 - plate3, rise4 - plate4)), rise5 - plate5) / clock
let az_clocks = min(min(min(fall1 - rise1, fall2 - rise2), min(fall3 - rise3, fall4 - rise4)), min(fall5 - rise5, az_end - az_rise)) / clock
let hold_clocks = min(min(min(low1 - fall1, low2 - fall2), min(low3 - fall3, low4 - fall4)), low5 - fall5) / clock
meas tran plate_at1 find v(xdut.plate) at=rise1
meas tran plate_at2 find v(xdut.plate) at=rise2
meas tran plate_at3 find v(xdut.plate) at=rise3
meas tran plate_at4 find v(xdut.plate) at=rise4
meas tran plate_at5 find v(xdut.plate) at=rise5
meas tran vcal_at find v(vcal) at=rise1
let plate_error_mv = 1000 * max(max(max(abs(plate_at1 - vcal_at), abs(plate_at2 - vcal_at)), max(abs(plate_at3 - vcal_at), abs(plate_at4 - vcal_at))), abs(plate_at5 - vcal_at))

* the ramp must not move before the plate does
meas tran top1 find v(ramp) at=fall1
let ramp_level = top1 - 5m
meas tran ramp_move1 when v(ramp)=$&ramp_level fall=1 td=fall1
let ramp_hold_clocks = (ramp_move1 - fall1) / clock

let sample1 = fall1 + 12 * clock - 2n
let sample2 = fall2 + 12 * clock - 2n
let sample3 = fall3 + 12 * clock - 2n
let sample4 = fall4 + 12 * clock - 2n
let sample5 = fall5 + 12 * clock - 2n
* the stored input is taken just before az falls, because the switches' charge kicks the
* plate as they open, and that belongs to the comparator
let before1 = fall1 - 2n
let before2 = fall2 - 2n
let before3 = fall3 - 2n
let before4 = fall4 - 2n
let before5 = fall5 - 2n
meas tran stored1 find calm at=$&before1
meas tran stored2 find calm at=$&before2
meas tran stored3 find calm at=$&before3
meas tran stored4 find calm at=$&before4
meas tran stored5 find calm at=$&before5
meas tran input1 find calm at=$&sample1
meas tran input2 find calm at=$&sample2
meas tran input3 find calm at=$&sample3
meas tran input4 find calm at=$&sample4
meas tran input5 find calm at=$&sample5
meas tran cmp1 find v(cmp) at=$&sample1
meas tran cmp2 find v(cmp) at=$&sample2
meas tran cmp3 find v(cmp) at=$&sample3
meas tran cmp4 find v(cmp) at=$&sample4
meas tran cmp5 find v(cmp) at=$&sample5
let trial1_mv = (input1 - stored1) * 1000
let trial2_mv = (input2 - stored2) * 1000
let trial3_mv = (input3 - stored3) * 1000
let trial4_mv = (input4 - stored4) * 1000
let trial5_mv = (input5 - stored5) * 1000

* with a target of 10 the trials try codes 16, 8, 12, 10 and 11, so the ramp side ends
* below, above, below, above and below the pixel side
let cal_above_mv = min(trial2_mv, trial4_mv)
let cal_below_mv = max(max(trial1_mv, trial3_mv), trial5_mv)
let last = length(time) - 1
let cal_trim_code = 16 * (v(trim4)[last] gt 0.5) + 8 * (v(trim3)[last] gt 0.5) + 4 * (v(trim2)[last] gt 0.5)
let cal_trim_code = cal_trim_code + 2 * (v(trim1)[last] gt 0.5) + (v(trim0)[last] gt 0.5)
let cal_decision_ok = (cmp1 lt half) * (cmp2 gt half) * (cmp3 lt half) * (cmp4 gt half) * (cmp5 lt half)
let cal_decision_ok = cal_decision_ok * (cal_trim_code eq 10)

* supply
meas tran current_avg avg i(vmeter) from=1u to=29.5u
let current_ua = current_avg * 1e6

echo "az_settle_mv = $&az_settle_mv"
echo "offset_mv = $&offset_mv"
echo "delay_ns = $&delay_ns"
echo "delay_spread_ns = $&delay_spread_ns"
echo "delay_lg_reset_ns = $&delay_lgr"
echo "delay_lg_ns = $&delay_lg"
echo "delay_hg_ns = $&delay_hg"
echo "cm_fall_v = $&cm_fall_v"
echo "az_start_clocks = $&az_start_clocks"
echo "setup_clocks = $&setup_clocks"
echo "plate_error_mv = $&plate_error_mv"
echo "az_clocks = $&az_clocks"
echo "hold_clocks = $&hold_clocks"
echo "ramp_hold_clocks = $&ramp_hold_clocks"
echo "cal_trial1_mv = $&trial1_mv"
echo "cal_trial2_mv = $&trial2_mv"
echo "cal_trial3_mv = $&trial3_mv"
echo "cal_trial4_mv = $&trial4_mv"
echo "cal_trial5_mv = $&trial5_mv"
echo "cal_above_mv = $&cal_above_mv"
echo "cal_below_mv = $&cal_below_mv"
echo "cal_trim_code = $&cal_trim_code"
echo "cal_decision_ok = $&cal_decision_ok"
echo "current_ua = $&current_ua"
.endc
.end
