* main: the whole DCO at the code for 2.440 GHz at tt, started by enable and from a settled start
.include stimulus.sp
.include dut.sp
.include settled.sp
.param coarse_code=14 medium_code=6 vring_start=0.73

.tran 5p 36n
.control
* settled start, vring's running value from a first run
tran 5p 8n
meas tran vring_run avg v(xdut.vring) from=6n to=8n
alterparam vring_start=$&vring_run
reset
tran 5p 24n
write main_settled.raw v(rf_out) v(xdut.vring)

* started by enable from a DC point with vring at 0.6 V
alterparam en_held=0
alterparam vring_start=0.6
reset
run
write main.raw v(rf_out) v(en) i(vsupply)
.endc
