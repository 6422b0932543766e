* ring: the ring core alone on a bench current, started by enable
.include ../spice/ring_core.spice
.include ../spice/edge_combiner.spice

* The combiner's leaves come straight from their netlists, because a cell
* listed in the core's own configuration must have a layout.
.include ../build/xschem/window_gate.spice
.include ../build/xschem/stop_gate.spice
.include ../build/xschem/data_delay.spice
.include ../build/xschem/tristate_branch.spice
.include ../build/xschem/trim_bank.spice
.include ../build/xschem/comb_sense.spice
.include ../build/xschem/comb_drive.spice
.include ../build/xschem/clock_buffer.spice
.param i_ring=250u r_ring=40k t_enable=5n

vsupply vdd 0 {vdd}

* vring current, about the base current of the DAC (code 0,0), with 40 kOhm
* of output impedance and the DAC's own capacitance at that code (1.8 pF, tt)
iring vdd vring {i_ring}
rring vdd vring {r_ring}
cring vring 0 1.8p

* enable through 1 kOhm, 50 ps edges
* As in the DCO benches, the DC point is taken with en high and vring held at
* 0.6 V, and en falls at 0.1 ns so that the kicks latch the ring.
.ic v(vring)=0.6
ven en_drive 0 pwl(0 {vdd} 0.1n {vdd} 0.15n 0 {t_enable} 0 {t_enable+50p} {vdd})
ren en_drive en 1k

xcore vdd 0 vring en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 ring_core

* the combiner's inputs as the phase loads, trims at mid code 32
vtrim_high trim_high 0 {vdd}
xcombiner vdd 0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15
+ 0 0 0 0 0 trim_high 0 0 0 0 0 trim_high 0 0 0 0 0 trim_high 0 0 0 0 0 trim_high
+ comb edge_combiner

* the top level's ro_clk buffer and its dummies, route on ro_clk
xclock vdd 0 ph1 ro_clk clock_buffer
xclock0 vdd 0 ph0 clock_dummy0 clock_buffer
xclock2 vdd 0 ph2 clock_dummy2 clock_buffer
xclock3 vdd 0 ph3 clock_dummy3 clock_buffer
xclock4 vdd 0 ph4 clock_dummy4 clock_buffer
xclock5 vdd 0 ph5 clock_dummy5 clock_buffer
xclock6 vdd 0 ph6 clock_dummy6 clock_buffer
xclock7 vdd 0 ph7 clock_dummy7 clock_buffer
xclock8 vdd 0 ph8 clock_dummy8 clock_buffer
xclock9 vdd 0 ph9 clock_dummy9 clock_buffer
xclock10 vdd 0 ph10 clock_dummy10 clock_buffer
xclock11 vdd 0 ph11 clock_dummy11 clock_buffer
xclock12 vdd 0 ph12 clock_dummy12 clock_buffer
xclock13 vdd 0 ph13 clock_dummy13 clock_buffer
xclock14 vdd 0 ph14 clock_dummy14 clock_buffer
xclock15 vdd 0 ph15 clock_dummy15 clock_buffer
cro_clk ro_clk 0 60f

.tran 5p 25n
.control
run
write ring.raw v(en) v(vring) v(xcore.p0) v(xcore.p1) v(xcore.p2) v(xcore.p3)
+ v(xcore.p4) v(xcore.p5) v(xcore.p6) v(xcore.p7) v(xcore.p8) v(xcore.p9)
+ v(xcore.p10) v(xcore.p11) v(xcore.p12) v(xcore.p13) v(xcore.p14) v(xcore.p15)
+ v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7)
+ v(ph8) v(ph9) v(ph10) v(ph11) v(ph12) v(ph13) v(ph14) v(ph15)
.endc
