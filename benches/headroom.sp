* headroom: ring supply at the highest code with vdd at 1.08 V
.include stimulus.sp
.include dut.sp
.include settled.sp
.param coarse_code=15 medium_code=63 vring_start=0.75

* from vring's running value, found by a first 8 ns run
.tran 5p 20n
.control
tran 5p 8n
meas tran vring_first avg v(xdut.vring) from=6n to=8n
alterparam vring_start=$&vring_first
reset
run
write headroom.raw v(rf_out) v(xdut.vring)
.endc
