* range: output frequency at the lowest and the highest code, and at the highest code with every trim at either end
.include stimulus.sp
.include dut.sp
.param coarse_code=0 medium_code=0

.save v(rf_out) v(ro_clk)
.save v(xdut.xcombiner.data_b0) v(xdut.xcombiner.data_b1) v(xdut.xcombiner.data_b2) v(xdut.xcombiner.data_b3)
.save v(xdut.xcombiner.window2) v(xdut.xcombiner.window6) v(xdut.xcombiner.window10) v(xdut.xcombiner.window14)
.save v(xdut.xcombiner.stop3) v(xdut.xcombiner.stop7) v(xdut.xcombiner.stop11) v(xdut.xcombiner.stop15)

* The highest code needs a shorter record for its 32 output edges. The trim
* ends only count edges over whole ring periods, so their records are shorter
* again.
.tran 5p 48n
.control
run
write range_low.raw v(rf_out)

alterparam coarse_code=15
alterparam medium_code=63
reset
tran 5p 36n
write range_high.raw v(rf_out) v(ro_clk)

* every trim code at 63
alterparam trim_code0=63
alterparam trim_code4=63
alterparam trim_code8=63
alterparam trim_code12=63
reset
tran 5p 30n
write range_trim63.raw

* every trim code at 0
alterparam trim_code0=0
alterparam trim_code4=0
alterparam trim_code8=0
alterparam trim_code12=0
reset
tran 5p 30n
write range_trim0.raw
.endc
