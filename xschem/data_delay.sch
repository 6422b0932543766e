v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {data inverter: the data phase inverted for its branch, trim bank on its output} -400 -300 0 0 0.3 0.3 {}
T {The nand in each branch is the second gate of the data path.} -400 -270 0 0 0.2 0.2 {}
C {iopin.sym} -340 -220 0 0 {name=p1 lab=vdd}
C {iopin.sym} -340 -200 0 0 {name=p2 lab=vss}
C {ipin.sym} -340 -180 0 0 {name=p3 lab=in}
C {opin.sym} -300 -160 0 0 {name=p4 lab=out}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -120 0 0 {name=M1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {times the data edge and sets the trim step with the bank unit} 40 -140 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -150 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -120 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 -90 0 0 {name=l3 lab=out}
C {lab_pin.sym} 20 -120 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 40 0 0 {name=M2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {3 um so the output is low before the hand-over at ss_cold, top code, bank at mid code} 40 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 10 0 0 {name=l5 lab=out}
C {lab_pin.sym} -20 40 0 0 {name=l6 lab=in}
C {lab_pin.sym} 20 70 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 40 0 0 {name=l8 lab=vss}
