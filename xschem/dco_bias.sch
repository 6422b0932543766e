v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DCO bias: vbp and vbc for dco_dac from the 20 uA reference} 0 -760 0 0 0.3 0.3 {}
C {iopin.sym} -300 -700 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -670 0 0 {name=p2 lab=vss}
C {iopin.sym} -300 -640 0 0 {name=p3 lab=iref}
C {opin.sym} -220 -600 0 0 {name=p4 lab=vbp}
C {opin.sym} -220 -570 0 0 {name=p5 lab=vbc}
T {reference sink} 0 -260 0 0 0.2 0.2 {}
T {self-cascode NMOS: the 4u-wide lower device takes about 0.2 V, so iref sits near 0.65 V and a copy holds its current with its drain at the 0.44 V of vbc (ss_cold)} 0 -240 0 0 0.2 0.2 {}
T {4u length for the output resistance of the copies, which the DAC current follows} 0 -215 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -150 0 0 {name=MN1 l=4u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -180 0 0 {name=l1 lab=iref}
C {lab_pin.sym} 80 -150 0 0 {name=l2 lab=iref}
C {lab_pin.sym} 120 -120 0 0 {name=l3 lab=ref_mid}
C {lab_pin.sym} 120 -150 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -50 0 0 {name=MN2 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -80 0 0 {name=l5 lab=ref_mid}
C {lab_pin.sym} 80 -50 0 0 {name=l6 lab=iref}
C {lab_pin.sym} 120 -20 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 120 -50 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -150 0 0 {name=MN3 l=4u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -180 0 0 {name=l9 lab=vbp_cascode}
C {lab_pin.sym} 380 -150 0 0 {name=l10 lab=iref}
C {lab_pin.sym} 420 -120 0 0 {name=l11 lab=vbp_mid}
C {lab_pin.sym} 420 -150 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -50 0 0 {name=MN4 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -80 0 0 {name=l13 lab=vbp_mid}
C {lab_pin.sym} 380 -50 0 0 {name=l14 lab=iref}
C {lab_pin.sym} 420 -20 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 420 -50 0 0 {name=l16 lab=vss}
T {copies of the reference stack, 20 uA each} 400 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -150 0 0 {name=MN5 l=4u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -180 0 0 {name=l17 lab=vbc_unfiltered}
C {lab_pin.sym} 680 -150 0 0 {name=l18 lab=iref}
C {lab_pin.sym} 720 -120 0 0 {name=l19 lab=vbc_mid}
C {lab_pin.sym} 720 -150 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -50 0 0 {name=MN6 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -80 0 0 {name=l21 lab=vbc_mid}
C {lab_pin.sym} 680 -50 0 0 {name=l22 lab=iref}
C {lab_pin.sym} 720 -20 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 720 -50 0 0 {name=l24 lab=vss}
T {vbp replica: 80 DAC source and cascode units, 0.25 uA a unit, sized exactly like the DAC units} 400 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -450 0 0 {name=MP1 l=1.4u w=0.7u ng=1 m=80 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -480 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 380 -450 0 0 {name=l26 lab=vbp_unfiltered}
C {lab_pin.sym} 420 -420 0 0 {name=l27 lab=replica_mid}
C {lab_pin.sym} 420 -450 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -350 0 0 {name=MP2 l=1u w=2u ng=1 m=80 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -380 0 0 {name=l29 lab=replica_mid}
C {lab_pin.sym} 380 -350 0 0 {name=l30 lab=vbc_unfiltered}
C {lab_pin.sym} 420 -320 0 0 {name=l31 lab=vbp_unfiltered}
C {lab_pin.sym} 420 -350 0 0 {name=l32 lab=vdd}
T {vbc diode: 14 units at 20 uA put the DAC source at Vsd of 165 to 200 mV over the corners. A larger Vsd on the source with a weak-inversion cascode gave the best compliance in a sweep} 700 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -450 0 0 {name=MP3 l=1u w=0.5u ng=1 m=14 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -480 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 680 -450 0 0 {name=l34 lab=vbc_unfiltered}
C {lab_pin.sym} 720 -420 0 0 {name=l35 lab=vbc_unfiltered}
C {lab_pin.sym} 720 -450 0 0 {name=l36 lab=vdd}
T {vbp filter: 0.24 MOhm rhigh (one 75u segment) into about 90 pF with the DAC gates, pole near 7 kHz. The count error that a code step leaves in a calibration window grows with R and not with C, so R is low and C high} 1000 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1000 -450 0 0 {name=R1 w=0.5e-6 l=75e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -480 0 0 {name=l37 lab=vbp_unfiltered}
C {lab_pin.sym} 1000 -420 0 0 {name=l38 lab=vbp}
C {sg13g2_pr/rhigh.sym} 1300 -450 0 0 {name=R2 w=0.5e-6 l=1e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {vbc only about 3.5 kOhm: a code step kicks vbc through the cascodes' gate-drain capacitance, and the count error grows with the resistance behind vbc. The cascode passes gate noise to the output divided by the gain of its source, so the diode's own noise costs little} 1340 -420 0 0 0.2 0.2 {}
C {lab_pin.sym} 1300 -480 0 0 {name=l39 lab=vbc_unfiltered}
C {lab_pin.sym} 1300 -420 0 0 {name=l40 lab=vbc}
T {gate caps go to vdd: with source, drain and bulk on vdd the cap holds the DAC Vsg rather than the gate-to-ground voltage, so a vdd step carries vbp and vbc with it and the DAC current holds. Short 1u fingers keep the channel resistance, and with it the induced gate noise, low. MC1 has 804 fingers because its gate leakage through R1 sets vbp (2.7 mV at tt), and with it the DAC current, which this count keeps where the 0.9 MOhm filter had it} 1000 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -200 0 0 {name=MC1 l=1u w=10u ng=1 m=804 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 980 -200 0 0 {name=l42 lab=vbp}
C {lab_pin.sym} 1020 -170 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1020 -200 0 0 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -200 0 0 {name=MC2 l=1u w=10u ng=1 m=100 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -230 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 1280 -200 0 0 {name=l46 lab=vbc}
C {lab_pin.sym} 1320 -170 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 1320 -200 0 0 {name=l48 lab=vdd}
T {vbp copy cascode: the copy's drain follows vdd, and this holds the copy at a fixed drain voltage, so the DAC current moves 0.9 %/V with vdd at tt (6.3 %/V without)} 1600 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -450 0 0 {name=MN7 l=0.5u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {wide, so its source sits 0.45 V above vss at ss_cold and it stays saturated down to vbp at 1.08 V} 1640 -470 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 -480 0 0 {name=l49 lab=vbp_unfiltered}
C {lab_pin.sym} 1580 -450 0 0 {name=l50 lab=cascode_gate}
C {lab_pin.sym} 1620 -420 0 0 {name=l51 lab=vbp_cascode}
C {lab_pin.sym} 1620 -450 0 0 {name=l52 lab=vss}
T {cascode gate} 1600 -300 0 0 0.2 0.2 {}
T {fed from the vbc diode, not from vbp, so the cascode cannot hold its own branch off} 1600 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -200 0 0 {name=MP9 l=1u w=0.5u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
T {about 6 uA} 1640 -220 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 -230 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 1580 -200 0 0 {name=l54 lab=vbc_unfiltered}
C {lab_pin.sym} 1620 -170 0 0 {name=l55 lab=cascode_gate}
C {lab_pin.sym} 1620 -200 0 0 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -80 0 0 {name=MN8 l=5u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {long diode: 0.85 V of gate bias at every corner} 1640 -100 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 -110 0 0 {name=l57 lab=cascode_gate}
C {lab_pin.sym} 1580 -80 0 0 {name=l58 lab=cascode_gate}
C {lab_pin.sym} 1620 -50 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1620 -80 0 0 {name=l60 lab=vss}
