* column bias of the pixel
xcolref vbn vbn 0 0 sg13_hv_nmos w=2u l=2u as=0.76p ad=0.76p ps=4.76u pd=4.76u
icolref avdd vbn 4u
xwcol pix 0 cparasitic c=200f

.control
save v(ramp) v(pix) v(clk) v(cmp) v(window) v(xpixel.sense) v(az) v(pix_dcg) v(xpixel.ktc_hg_drawn)
+ v(lg_reset9) v(lg_reset8) v(lg_reset7) v(lg_reset6) v(lg_reset5) v(lg_reset4) v(lg_reset3) v(lg_reset2) v(lg_reset1) v(lg_reset0)
+ v(lg_signal9) v(lg_signal8) v(lg_signal7) v(lg_signal6) v(lg_signal5) v(lg_signal4) v(lg_signal3) v(lg_signal2) v(lg_signal1) v(lg_signal0)
+ v(hg_reset9) v(hg_reset8) v(hg_reset7) v(hg_reset6) v(hg_reset5) v(hg_reset4) v(hg_reset3) v(hg_reset2) v(hg_reset1) v(hg_reset0)
+ v(hg_signal9) v(hg_signal8) v(hg_signal7) v(hg_signal6) v(hg_signal5) v(hg_signal4) v(hg_signal3) v(hg_signal2) v(hg_signal1) v(hg_signal0)
run
rusage traniter tranpoints rejected trantime

* latched codes at the end of the row
let last = length(time) - 1
let lg_reset_code = 512*v(lg_reset9)[last] + 256*v(lg_reset8)[last] + 128*v(lg_reset7)[last] + 64*v(lg_reset6)[last] + 32*v(lg_reset5)[last] + 16*v(lg_reset4)[last] + 8*v(lg_reset3)[last] + 4*v(lg_reset2)[last] + 2*v(lg_reset1)[last] + v(lg_reset0)[last]
let lg_signal_code = 512*v(lg_signal9)[last] + 256*v(lg_signal8)[last] + 128*v(lg_signal7)[last] + 64*v(lg_signal6)[last] + 32*v(lg_signal5)[last] + 16*v(lg_signal4)[last] + 8*v(lg_signal3)[last] + 4*v(lg_signal2)[last] + 2*v(lg_signal1)[last] + v(lg_signal0)[last]
let hg_reset_code = 512*v(hg_reset9)[last] + 256*v(hg_reset8)[last] + 128*v(hg_reset7)[last] + 64*v(hg_reset6)[last] + 32*v(hg_reset5)[last] + 16*v(hg_reset4)[last] + 8*v(hg_reset3)[last] + 4*v(hg_reset2)[last] + 2*v(hg_reset1)[last] + v(hg_reset0)[last]
let hg_signal_code = 512*v(hg_signal9)[last] + 256*v(hg_signal8)[last] + 128*v(hg_signal7)[last] + 64*v(hg_signal6)[last] + 32*v(hg_signal5)[last] + 16*v(hg_signal4)[last] + 8*v(hg_signal3)[last] + 4*v(hg_signal2)[last] + 2*v(hg_signal1)[last] + v(hg_signal0)[last]
print lg_reset_code lg_signal_code hg_reset_code hg_signal_code
wrdata function.txt v(clk) v(window) v(pix) v(ramp) v(cmp) v(xpixel.sense)
wrdata ktc.txt v(az) v(pix_dcg) v(xpixel.sense) v(xpixel.ktc_hg_drawn)
.endc
