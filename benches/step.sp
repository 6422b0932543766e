* step: mean medium step at coarse 8, from medium 0 and medium 63
.include stimulus.sp
.include dut.sp
.include settled.sp
.param coarse_code=8 medium_code=0 vring_start=0.65

* each code from vring's running value, found by a first 8 ns run
.tran 5p 24n
.control
tran 5p 8n
meas tran vring_low avg v(xdut.vring) from=6n to=8n
alterparam vring_start=$&vring_low
reset
run
write step_low.raw v(rf_out) v(xdut.vring)

alterparam medium_code=63
reset
tran 5p 8n
meas tran vring_high avg v(xdut.vring) from=6n to=8n
alterparam vring_start=$&vring_high
reset
run
write step_high.raw v(rf_out) v(xdut.vring)
.endc
