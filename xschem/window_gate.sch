v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {window gate: the window phase or the phase before it, delayed by two gates} -400 -300 0 0 0.3 0.3 {}
T {The restored phases are high for only two to three phase steps at the top of the band, so the window phase alone is no longer high when the data edge needs the branch open. The phase before it carries the window over that gap, and only the falling edge of the window phase closes it.} -400 -270 0 0 0.2 0.2 {}
C {iopin.sym} -340 -220 0 0 {name=p1 lab=vdd}
C {iopin.sym} -340 -200 0 0 {name=p2 lab=vss}
C {ipin.sym} -340 -180 0 0 {name=p3 lab=previous}
C {ipin.sym} -340 -160 0 0 {name=p4 lab=phase}
C {opin.sym} -300 -140 0 0 {name=p5 lab=window}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -120 0 0 {name=M1a l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {series pair, 4 um each, so the nor rises in about one gate at ss_cold} 240 -140 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -150 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -120 0 0 {name=l2 lab=previous}
C {lab_pin.sym} 20 -90 0 0 {name=l3 lab=stack}
C {lab_pin.sym} 20 -120 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -120 0 0 {name=M1b l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -150 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 180 -120 0 0 {name=l6 lab=previous}
C {lab_pin.sym} 220 -90 0 0 {name=l7 lab=stack}
C {lab_pin.sym} 220 -120 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 40 0 0 {name=M2a l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {last input to fall, next to the output} 240 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 10 0 0 {name=l9 lab=stack}
C {lab_pin.sym} -20 40 0 0 {name=l10 lab=phase}
C {lab_pin.sym} 20 70 0 0 {name=l11 lab=nor}
C {lab_pin.sym} 20 40 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 40 0 0 {name=M2b l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 10 0 0 {name=l13 lab=stack}
C {lab_pin.sym} 180 40 0 0 {name=l14 lab=phase}
C {lab_pin.sym} 220 70 0 0 {name=l15 lab=nor}
C {lab_pin.sym} 220 40 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {either phase high pulls the nor low, untimed} 240 180 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 170 0 0 {name=l17 lab=nor}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=previous}
C {lab_pin.sym} 20 230 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l21 lab=nor}
C {lab_pin.sym} 180 200 0 0 {name=l22 lab=phase}
C {lab_pin.sym} 220 230 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 220 200 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 360 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {rise opens the branch ahead of its data edge, not timed} 40 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 330 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} -20 360 0 0 {name=l26 lab=nor}
C {lab_pin.sym} 20 390 0 0 {name=l27 lab=window}
C {lab_pin.sym} 20 360 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=M6a l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {3 um: the fall is the hand-over edge of two branches} 240 500 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 490 0 0 {name=l29 lab=window}
C {lab_pin.sym} -20 520 0 0 {name=l30 lab=nor}
C {lab_pin.sym} 20 550 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 20 520 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 520 0 0 {name=M6b l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 490 0 0 {name=l33 lab=window}
C {lab_pin.sym} 180 520 0 0 {name=l34 lab=nor}
C {lab_pin.sym} 220 550 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 220 520 0 0 {name=l36 lab=vss}
