* main: the whole DCO started by enable, at the code for 2.440 GHz at tt
.include stimulus.sp
.include dut.sp
.param coarse_code=14 medium_code=6

.tran 5p 36n
.control
run
write main.raw v(rf_out) v(en) i(vsupply)
.endc
