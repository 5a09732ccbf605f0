.subckt bramp avdd dvdd avss vref clk therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15 therm16 therm17 therm18 therm19 therm20 therm21 therm22 therm23 therm24 therm25 therm26 therm27 therm28 therm29 therm30 bin0 bin1 bin2 bin3 bin4 trim0 trim1 trim2 trim3 trim4 az preset cal_sel cal_low gain pix vcal ramp cmp
* reference path
xbias avdd avss ibias vcp bramp_bias
xvtoi avdd avss vref ibias iref sense sense bramp_vtoi
xtrim avdd avss dvdd vcp iref trim4 trim3 trim2 trim1 trim0 vbp bramp_trim

* dac clock, inverted so that the drivers open half a clock after the selects change
xclock clkd clk dvdd avss sg13g2_inv_4
xwclkd clkd avss cparasitic c=150f

* select complements and latch drivers
xinv0 therm0_b therm0 dvdd avss sg13g2_inv_1
xinv1 therm1_b therm1 dvdd avss sg13g2_inv_1
xinv2 therm2_b therm2 dvdd avss sg13g2_inv_1
xinv3 therm3_b therm3 dvdd avss sg13g2_inv_1
xinv4 therm4_b therm4 dvdd avss sg13g2_inv_1
xinv5 therm5_b therm5 dvdd avss sg13g2_inv_1
xinv6 therm6_b therm6 dvdd avss sg13g2_inv_1
xinv7 therm7_b therm7 dvdd avss sg13g2_inv_1
xinv8 therm8_b therm8 dvdd avss sg13g2_inv_1
xinv9 therm9_b therm9 dvdd avss sg13g2_inv_1
xinv10 therm10_b therm10 dvdd avss sg13g2_inv_1
xinv11 therm11_b therm11 dvdd avss sg13g2_inv_1
xinv12 therm12_b therm12 dvdd avss sg13g2_inv_1
xinv13 therm13_b therm13 dvdd avss sg13g2_inv_1
xinv14 therm14_b therm14 dvdd avss sg13g2_inv_1
xinv15 therm15_b therm15 dvdd avss sg13g2_inv_1
xinv16 therm16_b therm16 dvdd avss sg13g2_inv_1
xinv17 therm17_b therm17 dvdd avss sg13g2_inv_1
xinv18 therm18_b therm18 dvdd avss sg13g2_inv_1
xinv19 therm19_b therm19 dvdd avss sg13g2_inv_1
xinv20 therm20_b therm20 dvdd avss sg13g2_inv_1
xinv21 therm21_b therm21 dvdd avss sg13g2_inv_1
xinv22 therm22_b therm22 dvdd avss sg13g2_inv_1
xinv23 therm23_b therm23 dvdd avss sg13g2_inv_1
xinv24 therm24_b therm24 dvdd avss sg13g2_inv_1
xinv25 therm25_b therm25 dvdd avss sg13g2_inv_1
xinv26 therm26_b therm26 dvdd avss sg13g2_inv_1
xinv27 therm27_b therm27 dvdd avss sg13g2_inv_1
xinv28 therm28_b therm28 dvdd avss sg13g2_inv_1
xinv29 therm29_b therm29 dvdd avss sg13g2_inv_1
xinv30 therm30_b therm30 dvdd avss sg13g2_inv_1
xinv31 bin0_b bin0 dvdd avss sg13g2_inv_1
xinv32 bin1_b bin1 dvdd avss sg13g2_inv_1
xinv33 bin2_b bin2 dvdd avss sg13g2_inv_1
xinv34 bin3_b bin3 dvdd avss sg13g2_inv_1
xinv35 bin4_b bin4 dvdd avss sg13g2_inv_1
xdriver0 avdd avss clkd therm0 therm0_b sw0 swb0 bramp_driver
xdriver1 avdd avss clkd therm1 therm1_b sw1 swb1 bramp_driver
xdriver2 avdd avss clkd therm2 therm2_b sw2 swb2 bramp_driver
xdriver3 avdd avss clkd therm3 therm3_b sw3 swb3 bramp_driver
xdriver4 avdd avss clkd therm4 therm4_b sw4 swb4 bramp_driver
xdriver5 avdd avss clkd therm5 therm5_b sw5 swb5 bramp_driver
xdriver6 avdd avss clkd therm6 therm6_b sw6 swb6 bramp_driver
xdriver7 avdd avss clkd therm7 therm7_b sw7 swb7 bramp_driver
xdriver8 avdd avss clkd therm8 therm8_b sw8 swb8 bramp_driver
xdriver9 avdd avss clkd therm9 therm9_b sw9 swb9 bramp_driver
xdriver10 avdd avss clkd therm10 therm10_b sw10 swb10 bramp_driver
xdriver11 avdd avss clkd therm11 therm11_b sw11 swb11 bramp_driver
xdriver12 avdd avss clkd therm12 therm12_b sw12 swb12 bramp_driver
xdriver13 avdd avss clkd therm13 therm13_b sw13 swb13 bramp_driver
xdriver14 avdd avss clkd therm14 therm14_b sw14 swb14 bramp_driver
xdriver15 avdd avss clkd therm15 therm15_b sw15 swb15 bramp_driver
xdriver16 avdd avss clkd therm16 therm16_b sw16 swb16 bramp_driver
xdriver17 avdd avss clkd therm17 therm17_b sw17 swb17 bramp_driver
xdriver18 avdd avss clkd therm18 therm18_b sw18 swb18 bramp_driver
xdriver19 avdd avss clkd therm19 therm19_b sw19 swb19 bramp_driver
xdriver20 avdd avss clkd therm20 therm20_b sw20 swb20 bramp_driver
xdriver21 avdd avss clkd therm21 therm21_b sw21 swb21 bramp_driver
xdriver22 avdd avss clkd therm22 therm22_b sw22 swb22 bramp_driver
xdriver23 avdd avss clkd therm23 therm23_b sw23 swb23 bramp_driver
xdriver24 avdd avss clkd therm24 therm24_b sw24 swb24 bramp_driver
xdriver25 avdd avss clkd therm25 therm25_b sw25 swb25 bramp_driver
xdriver26 avdd avss clkd therm26 therm26_b sw26 swb26 bramp_driver
xdriver27 avdd avss clkd therm27 therm27_b sw27 swb27 bramp_driver
xdriver28 avdd avss clkd therm28 therm28_b sw28 swb28 bramp_driver
xdriver29 avdd avss clkd therm29 therm29_b sw29 swb29 bramp_driver
xdriver30 avdd avss clkd therm30 therm30_b sw30 swb30 bramp_driver
xdriver31 avdd avss clkd bin0 bin0_b sw31 swb31 bramp_driver
xdriver32 avdd avss clkd bin1 bin1_b sw32 swb32 bramp_driver
xdriver33 avdd avss clkd bin2 bin2_b sw33 swb33 bramp_driver
xdriver34 avdd avss clkd bin3 bin3_b sw34 swb34 bramp_driver
xdriver35 avdd avss clkd bin4 bin4_b sw35 swb35 bramp_driver

* array, load and comparator
xarray avdd vbp vcp sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 sw8 sw9 sw10 sw11 sw12 sw13 sw14 sw15 sw16 sw17 sw18 sw19 sw20 sw21 sw22 sw23 sw24 sw25 sw26 sw27 sw28 sw29 sw30 sw31 sw32 sw33 sw34 sw35 swb0 swb1 swb2 swb3 swb4 swb5 swb6 swb7 swb8 swb9 swb10 swb11 swb12 swb13 swb14 swb15 swb16 swb17 swb18 swb19 swb20 swb21 swb22 swb23 swb24 swb25 swb26 swb27 swb28 swb29 swb30 swb31 swb32 swb33 swb34 swb35 ramp dump bramp_array
xload avdd avss dvdd gain ramp dump bramp_load
xcomp avdd avss dvdd ibias ramp pix vcal cal_sel cal_low az preset cmp bramp_comp
.ends bramp
