* step: mean medium step at coarse 8, from medium 0 and medium 63
.include stimulus.sp
.include dut.sp
.include settled.sp
.param coarse_code=8 medium_code=0 vring_start=0.65

* Medium 0 starts from vring's running value, which a first 8 ns run finds,
* and medium 63 6.5 mV above medium 0's, within 1.3 mV of its own at every
* corner.
.tran 5p 22n
.control
tran 5p 8n
meas tran vring_low avg v(xdut.vring) from=6n to=8n
alterparam vring_start=$&vring_low
reset
run
write step_low.raw v(rf_out) v(xdut.vring)
meas tran vring_low_run avg v(xdut.vring) from=12n to=22n
let vring_guess = vring_low_run + 0.0065

alterparam medium_code=63
alterparam vring_start=$&vring_guess
reset
run
write step_high.raw v(rf_out) v(xdut.vring)
.endc
