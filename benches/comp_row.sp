column comparator rows: a row in normal mode and one in gain mode through bramp_ctrl, with the reset level 5 sigma of kTC from its auto-zero level
.include ../spice/bramp_comp.sp

.option rshunt=1e13
.ic v(xdut.gate_ramp)=1.6 v(xdut.gate_pix)=1.6

* sign of the reset offsets, and the offsets at the column: 5 sigma of 0.63 mv x 0.843 for the
* low-gain reset and of 0.93 mv for the high-gain reset
.param ktc_sign = 1
.param lg_offset = {ktc_sign * 5 * 0.63m * 0.843}
.param hg_offset = {ktc_sign * 5 * 0.93m}

* signals at the column: the low-gain and high-gain reads of the normal row, the low-gain read of
* the gain row and its high-gain read at gain 4
.param lg_signal = 60m
.param hg_signal = 150m
.param lg_signal_gain = 100m
.param hg_signal_gain = 12m

* supplies and bias stand-in
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vmeter avdd avdd_comp 0
xbiasref ibias ibias avdd avdd sg13_hv_pmos w=4u l=4u as=1.52p ad=1.52p ps=8.76u pd=8.76u
ibiasref ibias 0 10u

* 20 mhz clock, which here reaches only the logic, so it needs no clock buffer
vclk clk_source 0 pulse(0 {dvdd} 100n 0.2n 0.2n 24.8n 50n)
rclk clk_source clk 100

* bramp_ctrl with the sequence of two comparator rows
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
.model ctl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/comp_row.vvp"] delay=100p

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

* the ramp side is a bench dac, full scale 1 v at gain 1 and 0.25 v at gain 4, through the load's 4 or 1 kohm and 10 pf
adac_levels [therm0_r therm1_r therm2_r therm3_r therm4_r therm5_r therm6_r therm7_r therm8_r therm9_r therm10_r therm11_r therm12_r therm13_r therm14_r therm15_r therm16_r therm17_r therm18_r therm19_r therm20_r therm21_r therm22_r therm23_r therm24_r therm25_r therm26_r therm27_r therm28_r therm29_r therm30_r bin0_r bin1_r bin2_r bin3_r bin4_r gain_d]
+ [therm0_l therm1_l therm2_l therm3_l therm4_l therm5_l therm6_l therm7_l therm8_l therm9_l therm10_l therm11_l therm12_l therm13_l therm14_l therm15_l therm16_l therm17_l therm18_l therm19_l therm20_l therm21_l therm22_l therm23_l therm24_l therm25_l therm26_l therm27_l therm28_l therm29_l therm30_l bin0_l bin1_l bin2_l bin3_l bin4_l gain_l] to_level
.model to_level dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=2n t_fall=2n
bfull full_scale 0 v = 1.0 - 0.75 * v(gain_l)
bdac dac_code 0 v = v(full_scale) / 1023 * (32 * (v(therm0_l) + v(therm1_l) + v(therm2_l) + v(therm3_l) + v(therm4_l) + v(therm5_l) + v(therm6_l) + v(therm7_l) + v(therm8_l) + v(therm9_l) + v(therm10_l) + v(therm11_l) + v(therm12_l) + v(therm13_l) + v(therm14_l) + v(therm15_l) + v(therm16_l) + v(therm17_l) + v(therm18_l) + v(therm19_l) + v(therm20_l) + v(therm21_l) + v(therm22_l) + v(therm23_l) + v(therm24_l) + v(therm25_l) + v(therm26_l) + v(therm27_l) + v(therm28_l) + v(therm29_l) + v(therm30_l))
+ + 16 * v(bin4_l) + 8 * v(bin3_l) + 4 * v(bin2_l) + 2 * v(bin1_l) + v(bin0_l))

vdac dac dac_code 0
xrload dac ramp 0 rppd w=2u l=30.7u
xrfine dac fine 0 rppd w=6u l=30.7u
sfine fine ramp gain_l 0 gain_switch
.model gain_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12
xcramp1 ramp 0 cap_cmim w=57.7u l=57.7u
xcramp2 ramp 0 cap_cmim w=57.7u l=57.7u

* column, from a source that follows the state the sequence puts on the pixel lines
vcal vcal 0 1.0
acolumn [pix_sel_d pix_rst_d pix_tx_d pix_dcg_d window_d] [sel_l rst_l tx_l dcg_l window] to_level
bstate state 0 v = 8 * v(sel_l) + 4 * v(rst_l) + 2 * v(tx_l) + v(dcg_l)
bcolumn column_source 0 v = vdd - 1.2 + (v(state) < 0.5 ? 0 : v(state) < 1.5 ? lg_offset : v(state) < 2.5 ? lg_offset - lg_signal
+ : v(state) < 3.5 ? hg_offset : v(state) < 4.5 ? hg_offset - hg_signal : v(state) < 5.5 ? lg_offset - lg_signal_gain
+ : v(state) < 6.5 ? hg_offset : hg_offset - hg_signal_gain)
rcolumn column_source col 10k
ccolumn col 0 1p

* comparator controls through dvdd cells
acontrols [az_d preset_d cal_sel_d cal_low_d] [az_source preset_source cal_sel_source cal_low_source] to_dvdd
.model to_dvdd dac_bridge out_low=0 out_high={dvdd} out_undef={dvdd/2} t_rise=0.2n t_fall=0.2n
xbufaz az az_source dvdd 0 sg13g2_buf_1
xbufpreset preset preset_source dvdd 0 sg13g2_buf_1
xbufsel cal_sel cal_sel_source dvdd 0 sg13g2_buf_1
xbuflow cal_low cal_low_source dvdd 0 sg13g2_buf_1

* comparator and its synchroniser input
xdut avdd_comp 0 dvdd ibias ramp col vcal cal_sel cal_low az preset cmp bramp_comp
xsync sync cmp dvdd 0 sg13g2_inv_1

.control
set num_threads=1
save v(ramp) v(col) v(cmp) v(az) v(window) v(gain_l) v(dvdd) i(vmeter)
* a 5 ns step ceiling moved the delay differences by at most 0.04 lsb against 2 ns, in 17 % less time
tran 5n 46u
let diff = v(ramp) - v(col)
meas tran dvdd_level find v(dvdd) at=1u
let half = dvdd_level / 2
let clock = 50n

* stored differences, just before each az falls
meas tran az_end1 when v(az)=$&half fall=1
meas tran az_end2 when v(az)=$&half fall=2
meas tran az_end3 when v(az)=$&half fall=3
let before1 = az_end1 - 2n
let before2 = az_end2 - 2n
let before3 = az_end3 - 2n
meas tran zero1 find diff at=$&before1
meas tran zero2 find diff at=$&before2
meas tran zero3 find diff at=$&before3
meas tran sequence_end when v(window)=$&half fall=8

* each window: the staircase's crossing, the line through the settled codes around it (so that the
* crossing does not depend on where it falls within a step), the fall of cmp and its level at the crossing
let lost_crossings = 0
foreach k 1 2 3 4 5 6 7 8
  if $k lt 5
    let zero = zero1
  else
    if $k lt 7
      let zero = zero2
    else
      let zero = zero3
    end
  end
  meas tran opened$k when v(window)=$&half rise=$k
  meas tran closed$k when v(window)=$&half fall=$k
  let opened = opened$k
  let top = opened + 3 * clock
  meas tran step$k when diff=$&zero fall=1 td=$&top
  let step = step$k
  let edge = 125n + clock * floor((step - 125n) / clock) - 1n
  let early = edge - 3 * clock
  let late = edge + 4 * clock
  meas tran level_early$k find diff at=$&early
  meas tran level_late$k find diff at=$&late
  let cross$k = early + (level_early$k - zero) * (late - early) / (level_early$k - level_late$k)
  let flip$k = -1
  meas tran flip$k when v(cmp)=$&half fall=1 td=$&step
  meas tran high$k find v(cmp) at=$&step
  let found = (flip$k gt 0) * (flip$k lt closed$k + 3 * clock) * (high$k gt half)
  let lost_crossings = lost_crossings + 1 - found
  let delay$k = (flip$k - cross$k) * 1e9
  let delay = delay$k
  let high = high$k
  let flip = flip$k
  let cross = cross$k
  let closed = closed$k
  echo "window $k: delay_ns $&delay cmp_at_crossing $&high found $&found flip $&flip cross $&cross step $&step opened $&opened closed $&closed"
end

* short-lead windows against the full ramp of their gain: the low-gain resets 1 and 5, the normal
* mode's high-gain reset 3 (8 codes more lead, for the sense node's larger kTC) and the signal windows
* 4 and 6 against 2 at gain 1, the gain-4 reset 7 against 8
let gain1_spread = max(max(max(abs(delay1 - delay2), abs(delay3 - delay2)), abs(delay4 - delay2)), max(abs(delay5 - delay2), abs(delay6 - delay2)))
let gain4_spread = abs(delay7 - delay8)
let delay_difference_lsb = max(gain1_spread, gain4_spread) / 50
let normal_hg_reset_difference_lsb = abs(delay3 - delay2) / 50
let delay_gain1_ns = delay2
let delay_gain4_ns = delay8
let delay_gain1_clocks = delay2 / 50
let delay_gain4_clocks = delay8 / 50
let sequence_us = sequence_end * 1e6

echo "lost_crossings = $&lost_crossings"
echo "delay_difference_lsb = $&delay_difference_lsb"
echo "normal_hg_reset_difference_lsb = $&normal_hg_reset_difference_lsb"
echo "delay_gain1_ns = $&delay_gain1_ns"
echo "delay_gain4_ns = $&delay_gain4_ns"
echo "delay_gain1_clocks = $&delay_gain1_clocks"
echo "delay_gain4_clocks = $&delay_gain4_clocks"
echo "sequence_us = $&sequence_us"
.endc
.end
