v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {data delay: inverter pair between a data phase and its branch} -400 -300 0 0 0.3 0.3 {}
T {Its delay matches the window decode, so the data edge stays in the middle of its window at every corner. It also keeps the branch load off the restorer.} -400 -270 0 0 0.2 0.2 {}
C {iopin.sym} -340 -220 0 0 {name=p1 lab=vdd}
C {iopin.sym} -340 -200 0 0 {name=p2 lab=vss}
C {ipin.sym} -340 -180 0 0 {name=p3 lab=in}
C {opin.sym} -300 -160 0 0 {name=p4 lab=out}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -120 0 0 {name=M1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {same input load as a window gate} 40 -140 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -150 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -120 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 -90 0 0 {name=l3 lab=mid}
C {lab_pin.sym} 20 -120 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l5 lab=mid}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=in}
C {lab_pin.sym} 20 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -120 0 0 {name=M3a l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives the branch data gates, 8 um and 4 um} 240 -140 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -150 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 180 -120 0 0 {name=l10 lab=mid}
C {lab_pin.sym} 220 -90 0 0 {name=l11 lab=out}
C {lab_pin.sym} 220 -120 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -120 0 0 {name=M3b l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -150 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 380 -120 0 0 {name=l14 lab=mid}
C {lab_pin.sym} 420 -90 0 0 {name=l15 lab=out}
C {lab_pin.sym} 420 -120 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M4a l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {times the data edge; 6 um keeps it early enough at sf} 240 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -30 0 0 {name=l17 lab=out}
C {lab_pin.sym} 180 0 0 0 {name=l18 lab=mid}
C {lab_pin.sym} 220 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M4b l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l21 lab=out}
C {lab_pin.sym} 380 0 0 0 {name=l22 lab=mid}
C {lab_pin.sym} 420 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M4c l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l25 lab=out}
C {lab_pin.sym} 580 0 0 0 {name=l26 lab=mid}
C {lab_pin.sym} 620 30 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l28 lab=vss}
