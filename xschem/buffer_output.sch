v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {drives rf_out} -400 -300 0 0 0.3 0.3 {}
C {iopin.sym} -340 -220 0 0 {name=p1 lab=vdd}
C {iopin.sym} -340 -200 0 0 {name=p2 lab=vss}
C {ipin.sym} -340 -180 0 0 {name=p3 lab=in}
C {opin.sym} -300 -160 0 0 {name=p4 lab=out}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -120 0 0 {name=M1a l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {eight slice inputs (about 75 fF) and 20 fF of wire, full swing at 2.6 GHz at ss_cold, six 3 um fingers} 1040 -140 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -150 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -120 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 -90 0 0 {name=l3 lab=out}
C {lab_pin.sym} 20 -120 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -120 0 0 {name=M1b l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -150 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 180 -120 0 0 {name=l6 lab=in}
C {lab_pin.sym} 220 -90 0 0 {name=l7 lab=out}
C {lab_pin.sym} 220 -120 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -120 0 0 {name=M1c l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -150 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 380 -120 0 0 {name=l10 lab=in}
C {lab_pin.sym} 420 -90 0 0 {name=l11 lab=out}
C {lab_pin.sym} 420 -120 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -120 0 0 {name=M1d l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -150 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 580 -120 0 0 {name=l14 lab=in}
C {lab_pin.sym} 620 -90 0 0 {name=l15 lab=out}
C {lab_pin.sym} 620 -120 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -120 0 0 {name=M1e l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -150 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 780 -120 0 0 {name=l18 lab=in}
C {lab_pin.sym} 820 -90 0 0 {name=l19 lab=out}
C {lab_pin.sym} 820 -120 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -120 0 0 {name=M1f l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -150 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 980 -120 0 0 {name=l22 lab=in}
C {lab_pin.sym} 1020 -90 0 0 {name=l23 lab=out}
C {lab_pin.sym} 1020 -120 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 40 0 0 {name=M2a l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {two 3.6 um fingers, edges matched to the pull-up} 240 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 10 0 0 {name=l25 lab=out}
C {lab_pin.sym} -20 40 0 0 {name=l26 lab=in}
C {lab_pin.sym} 20 70 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 20 40 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 40 0 0 {name=M2b l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 10 0 0 {name=l29 lab=out}
C {lab_pin.sym} 180 40 0 0 {name=l30 lab=in}
C {lab_pin.sym} 220 70 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 220 40 0 0 {name=l32 lab=vss}
