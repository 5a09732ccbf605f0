latch driver with one array cell
.include ../spice/bramp_driver.sp
.include ../spice/bramp_array.sp
.param dvdd=1.2

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* clock and data at dvdd through standard cells
vclk clkin 0 pulse(0 {dvdd} 5n 0.2n 0.2n 24.8n 50n)
vdata din 0 pulse(0 {dvdd} 10n 0.2n 0.2n 100n 200n)
xbufclk clk clkin dvdd 0 sg13g2_inv_4
xbufd d din dvdd 0 sg13g2_buf_1
xinvd db din dvdd 0 sg13g2_inv_1

xdut avdd 0 clk d db sw swb bramp_driver

* unary cell as the load, steering into a 4 kohm output
vbp vbp 0 {vdd-1.2}
vcp vcp 0 {vdd-1.75}
xcell avdd vbp vcp sw swb out dump bramp_cell fingers=32 wsw=1u
rload out 0 4k
rdump dump 0 2k

.tran 0.05n 400n
.meas tran tfall when v(sw)={vdd/2} fall=1
.meas tran trise when v(swb)={vdd/2} rise=1
.meas tran tclk when v(clk)={dvdd/2} rise=1
.meas tran cross_v find v(sw) when v(sw)=v(swb) cross=1
.meas tran delay_fall_ns param='(tfall-tclk)*1e9'
.meas tran delay_rise_ns param='(trise-tclk)*1e9'
.meas tran cross_frac param='cross_v/vdd'
.end
