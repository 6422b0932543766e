* range: output frequency at the lowest and the highest code
.include stimulus.sp
.include dut.sp
.param coarse_code=0 medium_code=0

.tran 5p 45n
.control
run
write range_low.raw v(rf_out)
alterparam coarse_code=15
alterparam medium_code=63
reset
run
write range_high.raw v(rf_out)
.endc
