* kick: the kicked ring pair while en is low, just before enable
.include stimulus.sp
.include dut.sp
.param coarse_code=0 medium_code=0

* en falls at 0.1 ns, the kicks latch the ring as vring falls, and en rises
* again at t_enable (10 ns, as in the startup bench). The record ends just
* after that rise: the start itself is the startup bench's.
.tran 5p 10.3n
.control
run
write kick.raw v(en) v(xdut.vring) v(xdut.xcore.p0) v(xdut.xcore.p8)
.endc
