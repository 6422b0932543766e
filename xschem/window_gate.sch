v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {window gate: nand of the inverted phase before and the delayed, inverted window phase} -400 -300 0 0 0.3 0.3 {}
T {The window phase reaches this gate through a data inverter and a trim bank, the same path as a data edge, so the hand-over moves with the data edges over corners. The phase before holds the window open while the window phase is still low.} -400 -270 0 0 0.2 0.2 {}
C {iopin.sym} -340 -220 0 0 {name=p1 lab=vdd}
C {iopin.sym} -340 -200 0 0 {name=p2 lab=vss}
C {ipin.sym} -340 -180 0 0 {name=p3 lab=previous_b}
C {ipin.sym} -340 -160 0 0 {name=p4 lab=phase_b}
C {opin.sym} -300 -140 0 0 {name=p5 lab=window}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -120 0 0 {name=M1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {rise opens the window well ahead of the data edge, not timed} 240 -140 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -150 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -120 0 0 {name=l2 lab=previous_b}
C {lab_pin.sym} 20 -90 0 0 {name=l3 lab=window}
C {lab_pin.sym} 20 -120 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 40 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {small, so the closing input loads its bank like a branch's data input} 240 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 10 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} -20 40 0 0 {name=l6 lab=phase_b}
C {lab_pin.sym} 20 70 0 0 {name=l7 lab=window}
C {lab_pin.sym} 20 40 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M3a l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {closing input next to the output; its fall is the hand-over of two branches} 240 180 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 170 0 0 {name=l9 lab=window}
C {lab_pin.sym} -20 200 0 0 {name=l10 lab=phase_b}
C {lab_pin.sym} 20 230 0 0 {name=l11 lab=stack}
C {lab_pin.sym} 20 200 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=M3b l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l13 lab=window}
C {lab_pin.sym} 180 200 0 0 {name=l14 lab=phase_b}
C {lab_pin.sym} 220 230 0 0 {name=l15 lab=stack}
C {lab_pin.sym} 220 200 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 360 0 0 {name=M4a l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {on a phase step before the hand-over, so the stack node rests at vss} 240 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 330 0 0 {name=l17 lab=stack}
C {lab_pin.sym} -20 360 0 0 {name=l18 lab=previous_b}
C {lab_pin.sym} 20 390 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 20 360 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 360 0 0 {name=M4b l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 330 0 0 {name=l21 lab=stack}
C {lab_pin.sym} 180 360 0 0 {name=l22 lab=previous_b}
C {lab_pin.sym} 220 390 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 220 360 0 0 {name=l24 lab=vss}
