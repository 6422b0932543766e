* skewed: both extreme codes at one crossed corner
.include stimulus.sp
.include dut.sp
.param coarse_code=0 medium_code=0

.tran 5p 45n
.control
run
write skewed_low.raw v(rf_out) v(en) v(xdut.vring) v(xdut.xcore.p0) v(xdut.xcore.p1) v(xdut.xcore.p2) v(xdut.xcore.p3)
+ v(xdut.xcore.p4) v(xdut.xcore.p5) v(xdut.xcore.p6) v(xdut.xcore.p7) v(xdut.xcore.p8) v(xdut.xcore.p9)
+ v(xdut.xcore.p10) v(xdut.xcore.p11) v(xdut.xcore.p12) v(xdut.xcore.p13) v(xdut.xcore.p14) v(xdut.xcore.p15)
alterparam coarse_code=15
alterparam medium_code=63
reset
tran 5p 36n
write skewed_high.raw v(rf_out) v(en) v(xdut.vring) v(xdut.xcore.p0) v(xdut.xcore.p1) v(xdut.xcore.p2) v(xdut.xcore.p3)
+ v(xdut.xcore.p4) v(xdut.xcore.p5) v(xdut.xcore.p6) v(xdut.xcore.p7) v(xdut.xcore.p8) v(xdut.xcore.p9)
+ v(xdut.xcore.p10) v(xdut.xcore.p11) v(xdut.xcore.p12) v(xdut.xcore.p13) v(xdut.xcore.p14) v(xdut.xcore.p15)
.endc
