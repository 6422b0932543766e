* headroom: ring supply at the highest code with vdd at 1.08 V
.include stimulus.sp
.include dut.sp
.param coarse_code=15 medium_code=63

.tran 5p 28n
.control
run
write headroom.raw v(rf_out) v(xdut.vring)
.endc
