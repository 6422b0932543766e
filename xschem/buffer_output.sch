v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {drives rf_out} -400 -420 0 0 0.3 0.3 {}
C {iopin.sym} -340 -360 0 0 {name=p1 lab=vdd}
C {iopin.sym} -340 -330 0 0 {name=p2 lab=vss}
C {ipin.sym} -340 -300 0 0 {name=p3 lab=in}
C {opin.sym} -240 -270 0 0 {name=p4 lab=out}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=M1 l=0.13u w=18u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -70 0 1 {name=l1 sig_type=std_logic lab=out}
C {lab_pin.sym} -20 -100 0 0 {name=l2 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 -130 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -100 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {eight slice inputs (about 75 fF) and 20 fF of wire, full swing at 2.48 GHz at ss_cold} 70 -125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M2 l=0.13u w=7.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l5 sig_type=std_logic lab=out}
C {lab_pin.sym} -20 100 0 0 {name=l6 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 130 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 100 0 1 {name=l8 sig_type=std_logic lab=vss}
