bramp_ctrl co-simulation in ramp mode

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* 20 mhz clock
vclk clk_source 0 pulse(0 {dvdd} 100n 0.2n 0.2n 24.8n 50n)
rclk clk_source clk_in 100
xclk clk clk_in dvdd 0 sg13g2_buf_8
xclk_wire clk 0 cparasitic c=200f

* comparator output, held low in ramp mode
vcmp cmp_source 0 0
rcmp cmp_source cmp 1k

* logic
aclk_cmp [clk cmp] [clk_d cmp_d] half_dvdd
.model half_dvdd adc_bridge in_low={dvdd/2} in_high={dvdd/2} rise_delay=10p fall_delay=10p

actl [clk_d cmp_d]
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
.model ctl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ramp.vvp"] delay=100p

* selects into standard cells at dvdd, the other outputs stay digital
aselect [therm16_d therm15_d therm14_d therm13_d therm12_d bin4_d bin3_d bin2_d bin1_d bin0_d
+ trim4_d trim3_d trim2_d trim1_d trim0_d az_d cal_sel_d cal_low_d]
+ [therm16_a therm15_a therm14_a therm13_a therm12_a bin4_a bin3_a bin2_a bin1_a bin0_a
+ trim4_a trim3_a trim2_a trim1_a trim0_a az_a cal_sel_a cal_low_a] to_dvdd
.model to_dvdd dac_bridge out_low=0 out_high={dvdd} out_undef={dvdd/2} t_rise=0.2n t_fall=0.2n

xbuf_therm16 therm16 therm16_a dvdd 0 sg13g2_buf_1
xbuf_therm15 therm15 therm15_a dvdd 0 sg13g2_buf_1
xbuf_therm14 therm14 therm14_a dvdd 0 sg13g2_buf_1
xbuf_therm13 therm13 therm13_a dvdd 0 sg13g2_buf_1
xbuf_therm12 therm12 therm12_a dvdd 0 sg13g2_buf_1
xbuf_bin4 bin4 bin4_a dvdd 0 sg13g2_buf_1
xbuf_bin3 bin3 bin3_a dvdd 0 sg13g2_buf_1
xbuf_bin2 bin2 bin2_a dvdd 0 sg13g2_buf_1
xbuf_bin1 bin1 bin1_a dvdd 0 sg13g2_buf_1
xbuf_bin0 bin0 bin0_a dvdd 0 sg13g2_buf_1
xbuf_trim4 trim4 trim4_a dvdd 0 sg13g2_buf_1
xbuf_trim3 trim3 trim3_a dvdd 0 sg13g2_buf_1
xbuf_trim2 trim2 trim2_a dvdd 0 sg13g2_buf_1
xbuf_trim1 trim1 trim1_a dvdd 0 sg13g2_buf_1
xbuf_trim0 trim0 trim0_a dvdd 0 sg13g2_buf_1
xbuf_az az az_a dvdd 0 sg13g2_buf_1
xbuf_cal_sel cal_sel cal_sel_a dvdd 0 sg13g2_buf_1
xbuf_cal_low cal_low cal_low_a dvdd 0 sg13g2_buf_1

.csparam half = {dvdd/2}
.csparam period = 50n

.control
save clk bin0 therm13 therm14 therm15 trim4 trim3 trim2 trim1 trim0 az cal_sel cal_low
tran 1n 8.2u

* thermometer and clock edges
meas tran first_therm_edge when v(therm14)=$&half rise=1
meas tran next_therm_edge when v(therm15)=$&half rise=1
let launch = first_therm_edge - period
meas tran launch_edge when v(clk)=$&half rise=1 td=$&launch
let therm_step_clocks = (next_therm_edge - first_therm_edge) / period
let clock_to_select_ns = (first_therm_edge - launch_edge) * 1e9
let first_therm_edge_us = first_therm_edge * 1e6

* one lsb a clock
meas tran bin0_first when v(bin0)=$&half rise=1
meas tran bin0_last when v(bin0)=$&half rise=64
let bin0_period_ns = (bin0_last - bin0_first) / 63 * 1e9
let bin0_high = v(bin0) gt half
let upper = length(bin0_high) - 1
let lower = upper - 1
let bin0_steps = bin0_high[1,$&upper] - bin0_high[0,$&lower]
let bin0_rises = mean(pos(bin0_steps)) * upper

* static selects at the end
let last = length(time) - 1
let trim_code = 16 * (v(trim4)[last] gt half) + 8 * (v(trim3)[last] gt half)
let trim_code = trim_code + 4 * (v(trim2)[last] gt half) + 2 * (v(trim1)[last] gt half)
let trim_code = trim_code + (v(trim0)[last] gt half)
let stuck_selects = (v(az)[last] gt half) + (v(cal_sel)[last] gt half)
let stuck_selects = stuck_selects + (v(cal_low)[last] gt half) + (v(therm13)[last] lt half)

print first_therm_edge_us therm_step_clocks clock_to_select_ns bin0_period_ns bin0_rises
print trim_code stuck_selects
.endc
.end
