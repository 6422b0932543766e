* powerup: supply ramped from 0 with en low, the bias filter settling, then enable
.include stimulus.sp
.include dut.sp
.param coarse_code=13 medium_code=56

* Everything starts at 0 V: the supply ramps over 10 us with en low, so the
* kicks hold the ring from the start. The code and trim lines are driven from
* the start, as a register file on its own supply would drive them.
.param supply_start=0 t_ramp=10u en_start=0 vring_start=0 t_enable=240u

* The ring rests latched until enable, so the step may grow to 200 ns there.
* A tighter truncation tolerance keeps ngspice's step finite on the supply
* ramp at ss_cold, where it stopped at 5.6 us with the node iref at fault.
.option trtol=1
.tran 5p 240.02u 0 200n
.control
run
write powerup.raw v(en) i(vsupply) v(xdut.vbp) v(xdut.vbc) v(xdut.vring) v(xdut.xcore.p0) v(xdut.xcore.p1)
+ v(xdut.xcore.p2) v(xdut.xcore.p3) v(xdut.xcore.p4) v(xdut.xcore.p5) v(xdut.xcore.p6) v(xdut.xcore.p7)
+ v(xdut.xcore.p8) v(xdut.xcore.p9) v(xdut.xcore.p10) v(xdut.xcore.p11) v(xdut.xcore.p12) v(xdut.xcore.p13)
+ v(xdut.xcore.p14) v(xdut.xcore.p15)
.endc
