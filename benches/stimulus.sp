* supply, reference, enable, code and trim drivers shared by the DCO benches
* Codes and trims are .params so that a multi-run bench changes only source
* values, which keeps one mismatch sample across its runs. A bench that steps
* the code sets the second and third codes and their times.
.param coarse_code=8 medium_code=32 trim_code0=32 trim_code4=32 trim_code8=32 trim_code12=32
.param coarse_code1=0 medium_code1=0 coarse_code2=0 medium_code2=0 t_code1=1 t_code2=2
.param t_enable=10n t_disable=1 t_reenable=2 en_held=0
.param supply_start=1 t_ramp=1p en_start=1 vring_start=0.6
.func bit(code, weight) {floor(code/weight) - 2*floor(code/(2*weight))}

* supply, its current read by the post scripts
* The supply and en start as shares of vdd, so that the power-up bench can
* ramp both from 0.
vsupply vdd 0 pwl(0 {vdd*supply_start} {t_ramp} {vdd})

* 20 uA reference with about 20 MOhm of output impedance. Like a real one it
* cannot lift its output above its own supply; an ideal source drove iref to
* hundreds of volts inside ngspice's DC search. The tanh keeps it smooth.
.subckt bench_reference supply out
bsource supply out i=20u*tanh((v(supply)-v(out))/0.1)
rout supply out 20meg
.ends
xref vdd iref bench_reference

* enable through a 1 kOhm driver, 50 ps edges
* ngspice finds no DC point with the ring kicked, so the DC point is taken with
* en high, where the ring rests balanced. En falls at 0.1 ns, the kicks latch
* the ring once vring has fallen to the base-current level (6 ns at ss_cold),
* and the DCO is enabled from that state at t_enable.
* en_held=1 keeps en high from the DC point (settled.sp).
* The balanced ring draws little current, so at that DC point vring would climb
* towards vdd and push the DAC into triode, and the DAC's gate capacitance
* would then kick the filtered bias on the way back. vring is held at
* vring_start (0.6 V unless a bench sets it) for the DC point only.
.ic v(xdut.vring)={vring_start}
ven en_drive 0 pwl(0 {vdd*en_start} 0.1n {vdd*en_start} 0.15n {vdd*en_held} {t_enable} {vdd*en_held} {t_enable+50p} {vdd} {t_disable} {vdd} {t_disable+50p} 0 {t_reenable} 0 {t_reenable+50p} {vdd})
ren en_drive en 1k

* code bits, each through 1 kOhm
vc0 c0_drive 0 pwl(0 {vdd*bit(coarse_code, 1)} {t_code1} {vdd*bit(coarse_code, 1)} {t_code1+50p} {vdd*bit(coarse_code1, 1)} {t_code2} {vdd*bit(coarse_code1, 1)} {t_code2+50p} {vdd*bit(coarse_code2, 1)})
vc1 c1_drive 0 pwl(0 {vdd*bit(coarse_code, 2)} {t_code1} {vdd*bit(coarse_code, 2)} {t_code1+50p} {vdd*bit(coarse_code1, 2)} {t_code2} {vdd*bit(coarse_code1, 2)} {t_code2+50p} {vdd*bit(coarse_code2, 2)})
vc2 c2_drive 0 pwl(0 {vdd*bit(coarse_code, 4)} {t_code1} {vdd*bit(coarse_code, 4)} {t_code1+50p} {vdd*bit(coarse_code1, 4)} {t_code2} {vdd*bit(coarse_code1, 4)} {t_code2+50p} {vdd*bit(coarse_code2, 4)})
vc3 c3_drive 0 pwl(0 {vdd*bit(coarse_code, 8)} {t_code1} {vdd*bit(coarse_code, 8)} {t_code1+50p} {vdd*bit(coarse_code1, 8)} {t_code2} {vdd*bit(coarse_code1, 8)} {t_code2+50p} {vdd*bit(coarse_code2, 8)})
rc0 c0_drive coarse0 1k
rc1 c1_drive coarse1 1k
rc2 c2_drive coarse2 1k
rc3 c3_drive coarse3 1k
vm0 m0_drive 0 pwl(0 {vdd*bit(medium_code, 1)} {t_code1} {vdd*bit(medium_code, 1)} {t_code1+50p} {vdd*bit(medium_code1, 1)} {t_code2} {vdd*bit(medium_code1, 1)} {t_code2+50p} {vdd*bit(medium_code2, 1)})
vm1 m1_drive 0 pwl(0 {vdd*bit(medium_code, 2)} {t_code1} {vdd*bit(medium_code, 2)} {t_code1+50p} {vdd*bit(medium_code1, 2)} {t_code2} {vdd*bit(medium_code1, 2)} {t_code2+50p} {vdd*bit(medium_code2, 2)})
vm2 m2_drive 0 pwl(0 {vdd*bit(medium_code, 4)} {t_code1} {vdd*bit(medium_code, 4)} {t_code1+50p} {vdd*bit(medium_code1, 4)} {t_code2} {vdd*bit(medium_code1, 4)} {t_code2+50p} {vdd*bit(medium_code2, 4)})
vm3 m3_drive 0 pwl(0 {vdd*bit(medium_code, 8)} {t_code1} {vdd*bit(medium_code, 8)} {t_code1+50p} {vdd*bit(medium_code1, 8)} {t_code2} {vdd*bit(medium_code1, 8)} {t_code2+50p} {vdd*bit(medium_code2, 8)})
vm4 m4_drive 0 pwl(0 {vdd*bit(medium_code, 16)} {t_code1} {vdd*bit(medium_code, 16)} {t_code1+50p} {vdd*bit(medium_code1, 16)} {t_code2} {vdd*bit(medium_code1, 16)} {t_code2+50p} {vdd*bit(medium_code2, 16)})
vm5 m5_drive 0 pwl(0 {vdd*bit(medium_code, 32)} {t_code1} {vdd*bit(medium_code, 32)} {t_code1+50p} {vdd*bit(medium_code1, 32)} {t_code2} {vdd*bit(medium_code1, 32)} {t_code2+50p} {vdd*bit(medium_code2, 32)})
rm0 m0_drive medium0 1k
rm1 m1_drive medium1 1k
rm2 m2_drive medium2 1k
rm3 m3_drive medium3 1k
rm4 m4_drive medium4 1k
rm5 m5_drive medium5 1k

* trim bits, static, each through 1 kOhm
* The trim benches change them inside a run with alter, so they are plain dc sources.
vt0 t0_drive 0 {vdd*bit(trim_code0, 1)}
vt1 t1_drive 0 {vdd*bit(trim_code0, 2)}
vt2 t2_drive 0 {vdd*bit(trim_code0, 4)}
vt3 t3_drive 0 {vdd*bit(trim_code0, 8)}
vt4 t4_drive 0 {vdd*bit(trim_code0, 16)}
vt5 t5_drive 0 {vdd*bit(trim_code0, 32)}
vt6 t6_drive 0 {vdd*bit(trim_code4, 1)}
vt7 t7_drive 0 {vdd*bit(trim_code4, 2)}
vt8 t8_drive 0 {vdd*bit(trim_code4, 4)}
vt9 t9_drive 0 {vdd*bit(trim_code4, 8)}
vt10 t10_drive 0 {vdd*bit(trim_code4, 16)}
vt11 t11_drive 0 {vdd*bit(trim_code4, 32)}
vt12 t12_drive 0 {vdd*bit(trim_code8, 1)}
vt13 t13_drive 0 {vdd*bit(trim_code8, 2)}
vt14 t14_drive 0 {vdd*bit(trim_code8, 4)}
vt15 t15_drive 0 {vdd*bit(trim_code8, 8)}
vt16 t16_drive 0 {vdd*bit(trim_code8, 16)}
vt17 t17_drive 0 {vdd*bit(trim_code8, 32)}
vt18 t18_drive 0 {vdd*bit(trim_code12, 1)}
vt19 t19_drive 0 {vdd*bit(trim_code12, 2)}
vt20 t20_drive 0 {vdd*bit(trim_code12, 4)}
vt21 t21_drive 0 {vdd*bit(trim_code12, 8)}
vt22 t22_drive 0 {vdd*bit(trim_code12, 16)}
vt23 t23_drive 0 {vdd*bit(trim_code12, 32)}
rt0 t0_drive trim0 1k
rt1 t1_drive trim1 1k
rt2 t2_drive trim2 1k
rt3 t3_drive trim3 1k
rt4 t4_drive trim4 1k
rt5 t5_drive trim5 1k
rt6 t6_drive trim6 1k
rt7 t7_drive trim7 1k
rt8 t8_drive trim8 1k
rt9 t9_drive trim9 1k
rt10 t10_drive trim10 1k
rt11 t11_drive trim11 1k
rt12 t12_drive trim12 1k
rt13 t13_drive trim13 1k
rt14 t14_drive trim14 1k
rt15 t15_drive trim15 1k
rt16 t16_drive trim16 1k
rt17 t17_drive trim17 1k
rt18 t18_drive trim18 1k
rt19 t19_drive trim19 1k
rt20 t20_drive trim20 1k
rt21 t21_drive trim21 1k
rt22 t22_drive trim22 1k
rt23 t23_drive trim23 1k
