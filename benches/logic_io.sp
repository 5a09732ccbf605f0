* every logic output is low at the operating point, az too, so the comparator's input gates float
* there, and they start at the comparator's reset level instead. A 1 tohm shunt on every node is
* still needed in the transient, because at -40 c each time point cost three times as much with a
* shunt of 1e14 ohm or none.
.ic v(xdut.xcomp.gate_ramp)=1.6 v(xdut.xcomp.gate_pix)=1.6
.option rshunt=1e12

* clock and comparator into the logic
vclk clk_source 0 pulse(0 {dvdd} 100n 0.2n 0.2n 24.8n 50n)
rclk clk_source clk_in 100
xclk clk clk_in dvdd 0 sg13g2_buf_8
xwclk clk 0 cparasitic c=200f
alogic_in [clk cmp] [clk_d cmp_d] half_dvdd
.model half_dvdd adc_bridge in_low={dvdd/2} in_high={dvdd/2} rise_delay=10p fall_delay=10p

* bramp_ctrl with the bench sequencer and column counter, its image chosen by the deck's model ctl
alogic [clk_d cmp_d]
+ [therm30_d therm29_d therm28_d therm27_d therm26_d therm25_d therm24_d therm23_d
+ therm22_d therm21_d therm20_d therm19_d therm18_d therm17_d therm16_d therm15_d
+ therm14_d therm13_d therm12_d therm11_d therm10_d therm9_d therm8_d therm7_d therm6_d
+ therm5_d therm4_d therm3_d therm2_d therm1_d therm0_d bin4_d bin3_d bin2_d bin1_d
+ bin0_d trim4_d trim3_d trim2_d trim1_d trim0_d az_d preset_d cal_sel_d cal_low_d gain_d pix_sel_d
+ pix_rst_d pix_tx_d pix_dcg_d cal_done_d window_d lg_reset9_d lg_reset8_d lg_reset7_d
+ lg_reset6_d lg_reset5_d lg_reset4_d lg_reset3_d lg_reset2_d lg_reset1_d lg_reset0_d
+ lg_signal9_d lg_signal8_d lg_signal7_d lg_signal6_d lg_signal5_d lg_signal4_d
+ lg_signal3_d lg_signal2_d lg_signal1_d lg_signal0_d hg_reset9_d hg_reset8_d
+ hg_reset7_d hg_reset6_d hg_reset5_d hg_reset4_d hg_reset3_d hg_reset2_d hg_reset1_d
+ hg_reset0_d hg_signal9_d hg_signal8_d hg_signal7_d hg_signal6_d hg_signal5_d
+ hg_signal4_d hg_signal3_d hg_signal2_d hg_signal1_d hg_signal0_d] ctl

* selects and pixel controls through standard cells at dvdd, an inverting bridge into an inverter
aselect
+ [therm30_d therm29_d therm28_d therm27_d therm26_d therm25_d therm24_d therm23_d
+ therm22_d therm21_d therm20_d therm19_d therm18_d therm17_d therm16_d therm15_d
+ therm14_d therm13_d therm12_d therm11_d therm10_d therm9_d therm8_d therm7_d therm6_d
+ therm5_d therm4_d therm3_d therm2_d therm1_d therm0_d bin4_d bin3_d bin2_d bin1_d
+ bin0_d trim4_d trim3_d trim2_d trim1_d trim0_d az_d preset_d cal_sel_d cal_low_d gain_d pix_sel_d
+ pix_rst_d pix_tx_d pix_dcg_d]
+ [therm30_a therm29_a therm28_a therm27_a therm26_a therm25_a therm24_a therm23_a
+ therm22_a therm21_a therm20_a therm19_a therm18_a therm17_a therm16_a therm15_a
+ therm14_a therm13_a therm12_a therm11_a therm10_a therm9_a therm8_a therm7_a therm6_a
+ therm5_a therm4_a therm3_a therm2_a therm1_a therm0_a bin4_a bin3_a bin2_a bin1_a
+ bin0_a trim4_a trim3_a trim2_a trim1_a trim0_a az_a preset_a cal_sel_a cal_low_a gain_a pix_sel_a
+ pix_rst_a pix_tx_a pix_dcg_a] to_dvdd
.model to_dvdd dac_bridge out_low={dvdd} out_high=0 out_undef={dvdd/2} t_rise=0.2n t_fall=0.2n
xdrive_therm30 therm30 therm30_a dvdd 0 sg13g2_inv_1
xdrive_therm29 therm29 therm29_a dvdd 0 sg13g2_inv_1
xdrive_therm28 therm28 therm28_a dvdd 0 sg13g2_inv_1
xdrive_therm27 therm27 therm27_a dvdd 0 sg13g2_inv_1
xdrive_therm26 therm26 therm26_a dvdd 0 sg13g2_inv_1
xdrive_therm25 therm25 therm25_a dvdd 0 sg13g2_inv_1
xdrive_therm24 therm24 therm24_a dvdd 0 sg13g2_inv_1
xdrive_therm23 therm23 therm23_a dvdd 0 sg13g2_inv_1
xdrive_therm22 therm22 therm22_a dvdd 0 sg13g2_inv_1
xdrive_therm21 therm21 therm21_a dvdd 0 sg13g2_inv_1
xdrive_therm20 therm20 therm20_a dvdd 0 sg13g2_inv_1
xdrive_therm19 therm19 therm19_a dvdd 0 sg13g2_inv_1
xdrive_therm18 therm18 therm18_a dvdd 0 sg13g2_inv_1
xdrive_therm17 therm17 therm17_a dvdd 0 sg13g2_inv_1
xdrive_therm16 therm16 therm16_a dvdd 0 sg13g2_inv_1
xdrive_therm15 therm15 therm15_a dvdd 0 sg13g2_inv_1
xdrive_therm14 therm14 therm14_a dvdd 0 sg13g2_inv_1
xdrive_therm13 therm13 therm13_a dvdd 0 sg13g2_inv_1
xdrive_therm12 therm12 therm12_a dvdd 0 sg13g2_inv_1
xdrive_therm11 therm11 therm11_a dvdd 0 sg13g2_inv_1
xdrive_therm10 therm10 therm10_a dvdd 0 sg13g2_inv_1
xdrive_therm9 therm9 therm9_a dvdd 0 sg13g2_inv_1
xdrive_therm8 therm8 therm8_a dvdd 0 sg13g2_inv_1
xdrive_therm7 therm7 therm7_a dvdd 0 sg13g2_inv_1
xdrive_therm6 therm6 therm6_a dvdd 0 sg13g2_inv_1
xdrive_therm5 therm5 therm5_a dvdd 0 sg13g2_inv_1
xdrive_therm4 therm4 therm4_a dvdd 0 sg13g2_inv_1
xdrive_therm3 therm3 therm3_a dvdd 0 sg13g2_inv_1
xdrive_therm2 therm2 therm2_a dvdd 0 sg13g2_inv_1
xdrive_therm1 therm1 therm1_a dvdd 0 sg13g2_inv_1
xdrive_therm0 therm0 therm0_a dvdd 0 sg13g2_inv_1
xdrive_bin4 bin4 bin4_a dvdd 0 sg13g2_inv_1
xdrive_bin3 bin3 bin3_a dvdd 0 sg13g2_inv_1
xdrive_bin2 bin2 bin2_a dvdd 0 sg13g2_inv_1
xdrive_bin1 bin1 bin1_a dvdd 0 sg13g2_inv_1
xdrive_bin0 bin0 bin0_a dvdd 0 sg13g2_inv_1
xdrive_trim4 trim4 trim4_a dvdd 0 sg13g2_inv_1
xdrive_trim3 trim3 trim3_a dvdd 0 sg13g2_inv_1
xdrive_trim2 trim2 trim2_a dvdd 0 sg13g2_inv_1
xdrive_trim1 trim1 trim1_a dvdd 0 sg13g2_inv_1
xdrive_trim0 trim0 trim0_a dvdd 0 sg13g2_inv_1
xdrive_az az az_a dvdd 0 sg13g2_inv_1
xdrive_preset preset preset_a dvdd 0 sg13g2_inv_1
xdrive_cal_sel cal_sel cal_sel_a dvdd 0 sg13g2_inv_1
xdrive_cal_low cal_low cal_low_a dvdd 0 sg13g2_inv_1
xdrive_gain gain gain_a dvdd 0 sg13g2_inv_1
xdrive_pix_sel pix_sel pix_sel_a dvdd 0 sg13g2_inv_1
xdrive_pix_rst pix_rst pix_rst_a dvdd 0 sg13g2_inv_1
xdrive_pix_tx pix_tx pix_tx_a dvdd 0 sg13g2_inv_1
xdrive_pix_dcg pix_dcg pix_dcg_a dvdd 0 sg13g2_inv_1

* status and column codes, as levels for the measures
astatus
+ [cal_done_d window_d lg_reset9_d lg_reset8_d lg_reset7_d lg_reset6_d lg_reset5_d
+ lg_reset4_d lg_reset3_d lg_reset2_d lg_reset1_d lg_reset0_d lg_signal9_d lg_signal8_d
+ lg_signal7_d lg_signal6_d lg_signal5_d lg_signal4_d lg_signal3_d lg_signal2_d
+ lg_signal1_d lg_signal0_d hg_reset9_d hg_reset8_d hg_reset7_d hg_reset6_d hg_reset5_d
+ hg_reset4_d hg_reset3_d hg_reset2_d hg_reset1_d hg_reset0_d hg_signal9_d hg_signal8_d
+ hg_signal7_d hg_signal6_d hg_signal5_d hg_signal4_d hg_signal3_d hg_signal2_d
+ hg_signal1_d hg_signal0_d]
+ [cal_done window lg_reset9 lg_reset8 lg_reset7 lg_reset6 lg_reset5 lg_reset4
+ lg_reset3 lg_reset2 lg_reset1 lg_reset0 lg_signal9 lg_signal8 lg_signal7 lg_signal6
+ lg_signal5 lg_signal4 lg_signal3 lg_signal2 lg_signal1 lg_signal0 hg_reset9 hg_reset8
+ hg_reset7 hg_reset6 hg_reset5 hg_reset4 hg_reset3 hg_reset2 hg_reset1 hg_reset0
+ hg_signal9 hg_signal8 hg_signal7 hg_signal6 hg_signal5 hg_signal4 hg_signal3
+ hg_signal2 hg_signal1 hg_signal0] to_level
.model to_level dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=0.2n t_fall=0.2n
