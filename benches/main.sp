* main: the whole DCO at the code for 2.440 GHz at tt, from a settled start
.include stimulus.sp
.include dut.sp
.include settled.sp
.param coarse_code=13 medium_code=56 vring_start=0.73

* from vring's running value, found by a first 8 ns run
.tran 5p 32n
.control
tran 5p 8n
meas tran vring_first avg v(xdut.vring) from=6n to=8n
alterparam vring_start=$&vring_first
reset
run
write main.raw v(rf_out) v(xdut.vring) i(vsupply)
.endc
