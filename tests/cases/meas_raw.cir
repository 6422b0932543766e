meas raw-file reader reference
* ramp 0 to 1.2 V over 2 ns, then flat
vramp ramp 0 pwl(0 0 2n 1.2 6n 1.2)
vhold hold 0 dc 0.75
* 1.55 GHz and 2.44 GHz outputs
vslow slow 0 sin(0.6 0.6 1.55g 0 0 0)
xdut fast dut
.subckt dut out
vfast ph0 0 sin(0.6 0.6 2.44g 0 0 0)
rload ph0 out 1k
cload out 0 1f
.ends
.tran 2p 6n 0 2p
.control
set num_threads=1
run
set filetype=binary
write meas_raw.bin time ramp hold slow fast xdut.ph0
set filetype=ascii
write meas_raw.asc time ramp hold slow fast xdut.ph0
.endc
.end
