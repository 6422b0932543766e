* noise: phase noise at 1 MHz from 2.44 GHz, an estimate from .noise of the
* DAC current and a frequency-to-current gain from two transient runs
.include stimulus.sp
.include dut.sp
.include settled.sp
.param coarse_code=13 medium_main=56 gain_shift=0 medium_code={medium_main+gain_shift}
.param vring_hold=0.74 vring_start=0.73

* Bias and DAC at the code into vring held at its running value. A
* current-controlled source turns the DAC current into the noise output; a
* sense resistor would add its own 4kT/R (129 pA/rtHz for 1 Ohm), which hid
* the DAC's noise in the first release.
xref_noise vdd iref_noise bench_reference
xbias_noise vdd 0 iref_noise vbp_noise vbc_noise dco_bias
xdac_noise vdd 0 vbp_noise vbc_noise vdd c0_drive c1_drive c2_drive c3_drive
+ m0_drive m1_drive m2_drive m3_drive m4_drive m5_drive hold dco_dac
vhold hold 0 {vring_hold}
hsense sense 0 vhold 1

* eight medium steps down, for the gain: another DAC at that code, and a
* second run of the whole DCO at that code. Reading the frequency after a
* step inside one run caught vring and the bias still moving, which
* overstated the gain by about a quarter.
xbias_step vdd 0 iref_step vbp_step vbc_step dco_bias
xref_step vdd iref_step bench_reference
xdac_step vdd 0 vbp_step vbc_step vdd c0_drive c1_drive c2_drive c3_drive
+ m0_step m1_step m2_step m3_step m4_step m5_step ring_step dco_dac
vm0_step m0_step 0 {vdd*bit(medium_main-8, 1)}
vm1_step m1_step 0 {vdd*bit(medium_main-8, 2)}
vm2_step m2_step 0 {vdd*bit(medium_main-8, 4)}
vm3_step m3_step 0 {vdd*bit(medium_main-8, 8)}
vm4_step m4_step 0 {vdd*bit(medium_main-8, 16)}
vm5_step m5_step 0 {vdd*bit(medium_main-8, 32)}
vring_step ring_step 0 {vring_hold}

vnoise_in noise_in 0 dc 0 ac 1

* The main code starts from vring's running value, which a first 8 ns run
* finds, and the gain run from the main code's, within 1 mV of its own.
.tran 5p 22n
.control
tran 5p 8n
meas tran vring_first avg v(xdut.vring) from=6n to=8n
alterparam vring_start=$&vring_first
reset
run
write noise_run.raw v(rf_out) v(xdut.vring)
* the noise copies held at the running vring
meas tran vring_run avg v(xdut.vring) from=12n to=22n
alterparam vring_hold = $&vring_run
alterparam vring_start = $&vring_run
reset
op
write noise_dc.raw i(vhold) i(vring_step)
* one summary point, so every device's share is written too
* ngspice numbers its plots across the runs before, so the spectral density
* is taken as the plot made just before the integrated noise.
noise v(sense) vnoise_in lin 3 0.99meg 1.01meg 1
setplot previous
write noise_devices.raw all
alterparam gain_shift = -8
reset
run
write noise_gain.raw v(rf_out) v(xdut.vring)
.endc
