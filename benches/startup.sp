* startup: start from enable at code (0,0), a code step and a second enable
.include stimulus.sp
.include dut.sp
.param coarse_code=0 medium_code=0

* Code steps (0,0) -> (7,63) at 25 ns -> (8,0) at 31 ns, the largest step the
* search makes. Enable falls at 45 ns and rises again at 46 ns, which leaves
* room for seven ring periods from 24 ns at (0,0) at ss_cold whatever the
* ring's phase at 24 ns.
.param coarse_code1=7 medium_code1=63 coarse_code2=8 medium_code2=0 t_code1=25n t_code2=31n
.param t_disable=45n t_reenable=46n

.tran 5p 60n
.control
run
write startup.raw v(en) v(xdut.vring) v(xdut.xcore.p0) v(xdut.xcore.p1) v(xdut.xcore.p2) v(xdut.xcore.p3)
+ v(xdut.xcore.p4) v(xdut.xcore.p5) v(xdut.xcore.p6) v(xdut.xcore.p7) v(xdut.xcore.p8) v(xdut.xcore.p9)
+ v(xdut.xcore.p10) v(xdut.xcore.p11) v(xdut.xcore.p12) v(xdut.xcore.p13) v(xdut.xcore.p14) v(xdut.xcore.p15)
.endc
