* noise: phase noise at 1 MHz from 2.44 GHz, an estimate from .noise of the
* DAC current and a frequency-to-current gain from one transient run
.include stimulus.sp
.include dut.sp
.param coarse_code=12 medium_code=51 vring_hold=0.72

* Bias and DAC at the code into vring held at its running value. The noise
* current flows through a 1 Ohm sense resistor.
xref_noise vdd iref_noise bench_reference
xbias_noise vdd 0 iref_noise vbp_noise vbc_noise dco_bias
xdac_noise vdd 0 vbp_noise vbc_noise vdd c0_drive c1_drive c2_drive c3_drive
+ m0_drive m1_drive m2_drive m3_drive m4_drive m5_drive sense dco_dac
rsense sense hold 1
vhold hold 0 {vring_hold}

* The same DAC fed by noiseless copies of the bias voltages, for its own share
ebp vbp_quiet 0 vbp_noise 0 1
ebc vbc_quiet 0 vbc_noise 0 1
xdac_quiet vdd 0 vbp_quiet vbc_quiet vdd c0_drive c1_drive c2_drive c3_drive
+ m0_drive m1_drive m2_drive m3_drive m4_drive m5_drive sense_quiet dco_dac
rsense_quiet sense_quiet hold_quiet 1
vhold_quiet hold_quiet 0 {vring_hold}

* eight medium steps up, for the gain: a fourth DAC at that code, and the
* whole DCO stepping to it at 30 ns
xbias_up vdd 0 iref_up vbp_up vbc_up dco_bias
xref_up vdd iref_up bench_reference
xdac_up vdd 0 vbp_up vbc_up vdd c0_drive c1_drive c2_drive c3_drive
+ m0_up m1_up m2_up m3_up m4_up m5_up ring_up dco_dac
vm0_up m0_up 0 {vdd*bit(medium_code+8, 1)}
vm1_up m1_up 0 {vdd*bit(medium_code+8, 2)}
vm2_up m2_up 0 {vdd*bit(medium_code+8, 4)}
vm3_up m3_up 0 {vdd*bit(medium_code+8, 8)}
vm4_up m4_up 0 {vdd*bit(medium_code+8, 16)}
vm5_up m5_up 0 {vdd*bit(medium_code+8, 32)}
vring_up ring_up 0 {vring_hold}
.param coarse_code1=12 medium_code1=59 t_code1=30n

vnoise_in noise_in 0 dc 0 ac 1
rnoise_in noise_in 0 1meg

.tran 5p 42n
.control
run
write noise_run.raw v(rf_out) v(xdut.vring) i(vhold) i(vring_up)
noise v(sense,hold) vnoise_in lin 3 0.99meg 1.01meg
setplot noise1
write noise_total.raw onoise_spectrum
noise v(sense_quiet,hold_quiet) vnoise_in lin 3 0.99meg 1.01meg
setplot noise3
write noise_dac.raw onoise_spectrum
.endc
