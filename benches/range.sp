* range: output frequency at the lowest and the highest code, and at the highest code with every trim at either end
.include stimulus.sp
.include dut.sp
.include settled.sp
.param coarse_code=0 medium_code=0 vring_start=0.6

.save v(rf_out) v(ro_clk) v(xdut.vring)
.save v(xdut.xcombiner.data_b0) v(xdut.xcombiner.data_b1) v(xdut.xcombiner.data_b2) v(xdut.xcombiner.data_b3)
.save v(xdut.xcombiner.window2) v(xdut.xcombiner.window6) v(xdut.xcombiner.window10) v(xdut.xcombiner.window14)
.save v(xdut.xcombiner.stop3) v(xdut.xcombiner.stop7) v(xdut.xcombiner.stop11) v(xdut.xcombiner.stop15)

* The lowest code starts from vring's running value, which a first 8 ns run
* finds, and the highest code 86 mV above the lowest code's, within 4 mV of
* its own at every corner. The lowest code needs the longest record for four
* ring periods after 12 ns at ss_cold. The trim ends start from the highest
* code's running vring, so the ring and the bias start settled, and they
* only count edges over whole ring periods from 6 ns, when the ring's own
* start has died away to within 0.1 % of its period, so their records are
* shorter.
.tran 5p 26n
.control
tran 5p 8n
meas tran vring_low avg v(xdut.vring) from=6n to=8n
alterparam vring_start=$&vring_low
reset
run
write range_low.raw v(rf_out) v(xdut.vring)
meas tran vring_low_run avg v(xdut.vring) from=12n to=26n
let vring_guess = vring_low_run + 0.086

alterparam coarse_code=15
alterparam medium_code=63
alterparam vring_start=$&vring_guess
reset
tran 5p 22n
write range_high.raw v(rf_out) v(ro_clk) v(xdut.vring)
meas tran vring_high_run avg v(xdut.vring) from=12n to=22n
alterparam vring_start=$&vring_high_run

* every trim code at 63
alterparam trim_code0=63
alterparam trim_code4=63
alterparam trim_code8=63
alterparam trim_code12=63
reset
tran 5p 14n
write range_trim63.raw

* every trim code at 0
alterparam trim_code0=0
alterparam trim_code4=0
alterparam trim_code8=0
alterparam trim_code12=0
reset
tran 5p 14n
write range_trim0.raw
.endc
