* settled start: en high from the DC point, the ring released from its kicked state
* A rising edge of en steps the steer nodes of every code unit, which kicks
* the cascode bias, and the bias recovers with a time constant of about
* 200 ns. Benches that read a running figure therefore keep en high from the
* DC point, where the bias sits at its settled value, and set the ring nodes
* to the state that the kicks leave, so the ring starts on release. vring
* must start at its running value, because its step kicks the bias in the
* same way, so each bench finds that value (a first 8 ns run, or a run
* before) and passes it in vring_start.
.param en_held=1

* kicked state: p0 to p7 and p15 low, the rest at vring
.ic v(xdut.xcore.p0)=0 v(xdut.xcore.p1)=0 v(xdut.xcore.p2)=0 v(xdut.xcore.p3)=0
.ic v(xdut.xcore.p4)=0 v(xdut.xcore.p5)=0 v(xdut.xcore.p6)=0 v(xdut.xcore.p7)=0
.ic v(xdut.xcore.p15)=0
.ic v(xdut.xcore.p8)={vring_start} v(xdut.xcore.p9)={vring_start} v(xdut.xcore.p10)={vring_start}
.ic v(xdut.xcore.p11)={vring_start} v(xdut.xcore.p12)={vring_start} v(xdut.xcore.p13)={vring_start}
.ic v(xdut.xcore.p14)={vring_start}
