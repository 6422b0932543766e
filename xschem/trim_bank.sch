v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {binary MOS capacitors on one data phase, switched through their diffusions} -400 -420 0 0 0.3 0.3 {}
C {iopin.sym} -340 -360 0 0 {name=p1 lab=vdd}
C {iopin.sym} -340 -330 0 0 {name=p2 lab=vss}
C {iopin.sym} -340 -300 0 0 {name=p3 lab=phase}
C {ipin.sym} -340 -270 0 0 {name=p4 lab=trim0}
C {ipin.sym} -340 -240 0 0 {name=p5 lab=trim1}
C {ipin.sym} -340 -210 0 0 {name=p6 lab=trim2}
C {ipin.sym} -340 -180 0 0 {name=p7 lab=trim3}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -270 0 1 {name=l1 sig_type=std_logic lab=sd0}
C {lab_pin.sym} -20 -300 0 0 {name=l2 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 20 -330 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -300 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {bit high pulls sd low and turns the capacitor on, wide NMOS holds sd against the channel charge} 70 -325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -150 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -180 0 1 {name=l5 sig_type=std_logic lab=sd0}
C {lab_pin.sym} -20 -150 0 0 {name=l6 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 20 -120 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -150 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=M9 l=0.7u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=l9 sig_type=std_logic lab=sd0}
C {lab_pin.sym} -20 150 0 0 {name=l10 sig_type=std_logic lab=phase}
C {lab_pin.sym} 20 180 0 1 {name=l11 sig_type=std_logic lab=sd0}
C {lab_pin.sym} 20 150 0 1 {name=l12 sig_type=std_logic lab=vss}
T {LSB, about 2 fF switched, for about 2 ps a step behind the restorer} 70 125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -300 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -270 0 1 {name=l13 sig_type=std_logic lab=sd1}
C {lab_pin.sym} 480 -300 0 0 {name=l14 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 520 -330 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 -300 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {bit 1 inverter} 570 -325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -150 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -180 0 1 {name=l17 sig_type=std_logic lab=sd1}
C {lab_pin.sym} 480 -150 0 0 {name=l18 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 520 -120 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 -150 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 150 0 0 {name=M10 l=0.7u w=0.3u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 120 0 1 {name=l21 sig_type=std_logic lab=sd1}
C {lab_pin.sym} 480 150 0 0 {name=l22 sig_type=std_logic lab=phase}
C {lab_pin.sym} 520 180 0 1 {name=l23 sig_type=std_logic lab=sd1}
C {lab_pin.sym} 520 150 0 1 {name=l24 sig_type=std_logic lab=vss}
T {weight 2} 570 125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -300 0 0 {name=M5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -270 0 1 {name=l25 sig_type=std_logic lab=sd2}
C {lab_pin.sym} 980 -300 0 0 {name=l26 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 1020 -330 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 -300 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {bit 2 inverter} 1070 -325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -150 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -180 0 1 {name=l29 sig_type=std_logic lab=sd2}
C {lab_pin.sym} 980 -150 0 0 {name=l30 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 1020 -120 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 -150 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 150 0 0 {name=M11 l=0.7u w=0.3u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 120 0 1 {name=l33 sig_type=std_logic lab=sd2}
C {lab_pin.sym} 980 150 0 0 {name=l34 sig_type=std_logic lab=phase}
C {lab_pin.sym} 1020 180 0 1 {name=l35 sig_type=std_logic lab=sd2}
C {lab_pin.sym} 1020 150 0 1 {name=l36 sig_type=std_logic lab=vss}
T {weight 4} 1070 125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -300 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -270 0 1 {name=l37 sig_type=std_logic lab=sd3}
C {lab_pin.sym} 1480 -300 0 0 {name=l38 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 1520 -330 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 -300 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {bit 3 inverter} 1570 -325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -150 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -180 0 1 {name=l41 sig_type=std_logic lab=sd3}
C {lab_pin.sym} 1480 -150 0 0 {name=l42 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 1520 -120 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 -150 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 150 0 0 {name=M12 l=0.7u w=0.3u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 120 0 1 {name=l45 sig_type=std_logic lab=sd3}
C {lab_pin.sym} 1480 150 0 0 {name=l46 sig_type=std_logic lab=phase}
C {lab_pin.sym} 1520 180 0 1 {name=l47 sig_type=std_logic lab=sd3}
C {lab_pin.sym} 1520 150 0 1 {name=l48 sig_type=std_logic lab=vss}
T {weight 8} 1570 125 0 0 0.2 0.2 {}
