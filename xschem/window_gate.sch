v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {window gate: en is high from the fall of early to the fall of late} -400 -300 0 0 0.3 0.3 {}
T {Both window edges come from falling phase edges, the restorers fast ones, so a late rising edge cannot shut the window. The window is decoded here once so that each branch stacks two devices, not three. Its delay only moves the hand-over edge.} -400 -270 0 0 0.2 0.2 {}
C {iopin.sym} -340 -220 0 0 {name=p1 lab=vdd}
C {iopin.sym} -340 -200 0 0 {name=p2 lab=vss}
C {ipin.sym} -340 -180 0 0 {name=p3 lab=early}
C {ipin.sym} -340 -160 0 0 {name=p4 lab=late}
C {opin.sym} -300 -140 0 0 {name=p5 lab=en}
C {opin.sym} -300 -120 0 0 {name=p6 lab=enb}
T {nand} -40 -180 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -120 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {decode in about one phase step at ss_cold} 40 -140 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -150 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -120 0 0 {name=l2 lab=early_b}
C {lab_pin.sym} 20 -90 0 0 {name=l3 lab=enb}
C {lab_pin.sym} 20 -120 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -120 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -150 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 180 -120 0 0 {name=l6 lab=late}
C {lab_pin.sym} 220 -90 0 0 {name=l7 lab=enb}
C {lab_pin.sym} 220 -120 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M3a l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {series pair, strong enough to open the window in time when the nmos is slow (sf)} 40 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l9 lab=enb}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=early_b}
C {lab_pin.sym} 20 30 0 0 {name=l11 lab=mid}
C {lab_pin.sym} 20 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M3b l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l13 lab=enb}
C {lab_pin.sym} 180 0 0 0 {name=l14 lab=early_b}
C {lab_pin.sym} 220 30 0 0 {name=l15 lab=mid}
C {lab_pin.sym} 220 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=M4a l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 90 0 0 {name=l17 lab=mid}
C {lab_pin.sym} -20 120 0 0 {name=l18 lab=late}
C {lab_pin.sym} 20 150 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 20 120 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 120 0 0 {name=M4b l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 90 0 0 {name=l21 lab=mid}
C {lab_pin.sym} 180 120 0 0 {name=l22 lab=late}
C {lab_pin.sym} 220 150 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 220 120 0 0 {name=l24 lab=vss}
T {inverter for the nmos side} 560 -180 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -120 0 0 {name=M5a l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {opens the branch nmos stack in 30 ps} 640 -140 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -150 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 580 -120 0 0 {name=l26 lab=enb}
C {lab_pin.sym} 620 -90 0 0 {name=l27 lab=en}
C {lab_pin.sym} 620 -120 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -120 0 0 {name=M5b l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -150 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 780 -120 0 0 {name=l30 lab=enb}
C {lab_pin.sym} 820 -90 0 0 {name=l31 lab=en}
C {lab_pin.sym} 820 -120 0 0 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M6 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l33 lab=en}
C {lab_pin.sym} 580 0 0 0 {name=l34 lab=enb}
C {lab_pin.sym} 620 30 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l36 lab=vss}
T {early inverted} 560 180 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 240 0 0 {name=M7 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {same load on every window phase: one inverter or one nand input} 640 220 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 210 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 580 240 0 0 {name=l38 lab=early}
C {lab_pin.sym} 620 270 0 0 {name=l39 lab=early_b}
C {lab_pin.sym} 620 240 0 0 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 360 0 0 {name=M8 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 330 0 0 {name=l41 lab=early_b}
C {lab_pin.sym} 580 360 0 0 {name=l42 lab=early}
C {lab_pin.sym} 620 390 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 620 360 0 0 {name=l44 lab=vss}
