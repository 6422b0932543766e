v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ring stage: two inverters and a cross-coupled latch, all on vring} -200 -300 0 0 0.3 0.3 {}
C {iopin.sym} -340 -240 0 0 {name=p1 lab=vring}
C {iopin.sym} -340 -220 0 0 {name=p2 lab=vss}
C {ipin.sym} -340 -200 0 0 {name=p3 lab=inp}
C {ipin.sym} -340 -180 0 0 {name=p4 lab=inn}
C {opin.sym} -300 -160 0 0 {name=p5 lab=outp}
C {opin.sym} -300 -140 0 0 {name=p6 lab=outn}
T {main inverter, p side} -40 -120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=M1 l=0.13u w=10.4u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {sets the node load so 470 uA gives vring 0.83 V at ss_cold} 40 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -90 0 0 {name=l1 lab=vring}
C {lab_pin.sym} -20 -60 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=outp}
C {lab_pin.sym} 20 -60 0 0 {name=l4 lab=vring}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=M2 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {p/n 1.3, the fastest stage at ss_cold and vring 0.83 V} 40 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 30 0 0 {name=l5 lab=outp}
C {lab_pin.sym} -20 60 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 20 90 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 60 0 0 {name=l8 lab=vss}
T {main inverter, n side} 360 -120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -60 0 0 {name=M3 l=0.13u w=10.4u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {same as M1} 440 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -90 0 0 {name=l9 lab=vring}
C {lab_pin.sym} 380 -60 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 420 -30 0 0 {name=l11 lab=outn}
C {lab_pin.sym} 420 -60 0 0 {name=l12 lab=vring}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 60 0 0 {name=M4 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same as M2} 440 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 30 0 0 {name=l13 lab=outn}
C {lab_pin.sym} 380 60 0 0 {name=l14 lab=inn}
C {lab_pin.sym} 420 90 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 420 60 0 0 {name=l16 lab=vss}
T {latch, one twelfth of the inverter} -40 180 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 240 0 0 {name=M5 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak: holds the pair antiphase; each step up in size costs 2% of speed at ss_cold} 40 220 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 210 0 0 {name=l17 lab=vring}
C {lab_pin.sym} -20 240 0 0 {name=l18 lab=outn}
C {lab_pin.sym} 20 270 0 0 {name=l19 lab=outp}
C {lab_pin.sym} 20 240 0 0 {name=l20 lab=vring}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 360 0 0 {name=M6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {one thirteenth of M2} 40 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 330 0 0 {name=l21 lab=outp}
C {lab_pin.sym} -20 360 0 0 {name=l22 lab=outn}
C {lab_pin.sym} 20 390 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 20 360 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 240 0 0 {name=M7 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {same as M5} 440 220 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 210 0 0 {name=l25 lab=vring}
C {lab_pin.sym} 380 240 0 0 {name=l26 lab=outp}
C {lab_pin.sym} 420 270 0 0 {name=l27 lab=outn}
C {lab_pin.sym} 420 240 0 0 {name=l28 lab=vring}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 360 0 0 {name=M8 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same as M6} 440 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 330 0 0 {name=l29 lab=outn}
C {lab_pin.sym} 380 360 0 0 {name=l30 lab=outp}
C {lab_pin.sym} 420 390 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 420 360 0 0 {name=l32 lab=vss}
