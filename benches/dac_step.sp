* dac_step: bias and DAC alone, coarse bit 3 switched on with vring held at its running value
.include ../spice/dco_dac.spice

* Step from (0,0) to (8,0), the largest single-bit step, taken on the smallest
* standing current. vring is held at the whole DCO's running value at each
* code and ramps between them over the ring's 3 ns settling. The values are
* picked by the corner's supply (1.08 V ss_cold, 1.2 V tt, 1.32 V ff_hot), so
* this bench must run at the corners' own supplies.
.param t_step=2u
.param vring_before={vdd < 1.1 ? 0.7406 : vdd > 1.3 ? 0.5632 : 0.6586}
.param vring_after={vdd < 1.1 ? 0.7852 : vdd > 1.3 ? 0.6112 : 0.7052}

vsupply vdd 0 {vdd}
iref vdd iref 20u
rref vdd iref 20meg
xbias vdd 0 iref vbp vbc dco_bias

* The op reads the settled current at (8,0) from the dc values, while the
* transient starts from its own DC point at (0,0).
vcoarse3 coarse3_drive 0 dc {vdd} pwl(0 0 {t_step} 0 {t_step+50p} {vdd})
rcoarse3 coarse3_drive coarse3 1k
xdac vdd 0 vbp vbc vdd 0 0 0 coarse3 0 0 0 0 0 0 vring dco_dac
vhold vring 0 dc {vring_after} pwl(0 {vring_before} {t_step} {vring_before} {t_step+3n} {vring_after})

.control
op
write dac_step_op.raw i(vhold)
tran 10n 60u 0 50n
write dac_step.raw i(vhold) v(vbp) v(vbc) v(coarse3)
.endc
