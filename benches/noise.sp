* noise: phase noise at 1 MHz from 2.44 GHz, an estimate from .noise of the
* DAC current and a frequency-to-current gain from one transient run
.include stimulus.sp
.include dut.sp
.param coarse_code=14 medium_code=13 vring_hold=0.74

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

* eight medium steps down, for the gain: another DAC at that code, and the
* whole DCO stepping to it at 30 ns
xbias_step vdd 0 iref_step vbp_step vbc_step dco_bias
xref_step vdd iref_step bench_reference
xdac_step vdd 0 vbp_step vbc_step vdd c0_drive c1_drive c2_drive c3_drive
+ m0_step m1_step m2_step m3_step m4_step m5_step ring_step dco_dac
vm0_step m0_step 0 {vdd*bit(medium_code-8, 1)}
vm1_step m1_step 0 {vdd*bit(medium_code-8, 2)}
vm2_step m2_step 0 {vdd*bit(medium_code-8, 4)}
vm3_step m3_step 0 {vdd*bit(medium_code-8, 8)}
vm4_step m4_step 0 {vdd*bit(medium_code-8, 16)}
vm5_step m5_step 0 {vdd*bit(medium_code-8, 32)}
vring_step ring_step 0 {vring_hold}
.param coarse_code1={coarse_code} medium_code1={medium_code-8} t_code1=30n

vnoise_in noise_in 0 dc 0 ac 1

.tran 5p 42n
.control
run
write noise_run.raw v(rf_out) v(xdut.vring) i(vhold) i(vring_step)
* one summary point, so every device's share is written too
noise v(sense) vnoise_in lin 3 0.99meg 1.01meg 1
setplot noise1
write noise_devices.raw all
.endc
