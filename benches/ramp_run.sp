* resting pixel column
vpix pixsrc 0 2.1
rpix pixsrc pix 10k

.control
save v(ramp) v(clk)
run
wrdata ramp.txt v(ramp) v(clk)
.endc
