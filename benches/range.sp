* range: output frequency at the lowest and the highest code
.include stimulus.sp
.include dut.sp
.param coarse_code=0 medium_code=0

* The highest code needs a shorter record for its 32 output edges.
.tran 5p 48n
.control
run
write range_low.raw v(rf_out)
alterparam coarse_code=15
alterparam medium_code=63
reset
tran 5p 36n
write range_high.raw v(rf_out)
.endc
