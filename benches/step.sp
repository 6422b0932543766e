* step: mean medium step at coarse 8, from medium 0 and medium 63
.include stimulus.sp
.include dut.sp
.param coarse_code=8 medium_code=0

.tran 5p 36n
.control
run
write step_low.raw v(rf_out)
alterparam medium_code=63
reset
run
write step_high.raw v(rf_out)
.endc
