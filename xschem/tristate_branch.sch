v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tristate branch: data inverted onto the shared node inside its window} -400 -300 0 0 0.3 0.3 {}
T {Every finger is its own instance, as the layout draws it, so each draws its own mismatch and the timed edge averages over four.} -400 -270 0 0 0.2 0.2 {}
C {iopin.sym} -340 -220 0 0 {name=p1 lab=vdd}
C {iopin.sym} -340 -200 0 0 {name=p2 lab=vss}
C {ipin.sym} -340 -180 0 0 {name=p3 lab=data}
C {ipin.sym} -340 -160 0 0 {name=p4 lab=en}
C {ipin.sym} -340 -140 0 0 {name=p5 lab=enb}
C {opin.sym} -300 -120 0 0 {name=p6 lab=out}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -120 0 0 {name=M1a l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {window, on about two phase steps before the data edge} 40 -140 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -150 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -120 0 0 {name=l2 lab=enb}
C {lab_pin.sym} 20 -90 0 0 {name=l3 lab=up}
C {lab_pin.sym} 20 -120 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -120 0 0 {name=M1b l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -150 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 180 -120 0 0 {name=l6 lab=enb}
C {lab_pin.sym} 220 -90 0 0 {name=l7 lab=up}
C {lab_pin.sym} 220 -120 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -120 0 0 {name=M1c l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -150 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 380 -120 0 0 {name=l10 lab=enb}
C {lab_pin.sym} 420 -90 0 0 {name=l11 lab=up}
C {lab_pin.sym} 420 -120 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -120 0 0 {name=M1d l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -150 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 580 -120 0 0 {name=l14 lab=enb}
C {lab_pin.sym} 620 -90 0 0 {name=l15 lab=up}
C {lab_pin.sym} 620 -120 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M2a l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {times the rising edge, next to the node; 2 um fingers keep the drain load on the node small} 40 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l17 lab=up}
C {lab_pin.sym} -20 0 0 0 {name=l18 lab=data}
C {lab_pin.sym} 20 30 0 0 {name=l19 lab=out}
C {lab_pin.sym} 20 0 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M2b l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l21 lab=up}
C {lab_pin.sym} 180 0 0 0 {name=l22 lab=data}
C {lab_pin.sym} 220 30 0 0 {name=l23 lab=out}
C {lab_pin.sym} 220 0 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M2c l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l25 lab=up}
C {lab_pin.sym} 380 0 0 0 {name=l26 lab=data}
C {lab_pin.sym} 420 30 0 0 {name=l27 lab=out}
C {lab_pin.sym} 420 0 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M2d l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l29 lab=up}
C {lab_pin.sym} 580 0 0 0 {name=l30 lab=data}
C {lab_pin.sym} 620 30 0 0 {name=l31 lab=out}
C {lab_pin.sym} 620 0 0 0 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=M3a l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {data, next to the node; 4 um so the node is fully low before the data edge at sf, 85 C and 1.08 V} 40 100 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 90 0 0 {name=l33 lab=out}
C {lab_pin.sym} -20 120 0 0 {name=l34 lab=data}
C {lab_pin.sym} 20 150 0 0 {name=l35 lab=down}
C {lab_pin.sym} 20 120 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 120 0 0 {name=M3b l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 90 0 0 {name=l37 lab=out}
C {lab_pin.sym} 180 120 0 0 {name=l38 lab=data}
C {lab_pin.sym} 220 150 0 0 {name=l39 lab=down}
C {lab_pin.sym} 220 120 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=M4a l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {window} 40 220 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 210 0 0 {name=l41 lab=down}
C {lab_pin.sym} -20 240 0 0 {name=l42 lab=en}
C {lab_pin.sym} 20 270 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 20 240 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 240 0 0 {name=M4b l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 210 0 0 {name=l45 lab=down}
C {lab_pin.sym} 180 240 0 0 {name=l46 lab=en}
C {lab_pin.sym} 220 270 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 220 240 0 0 {name=l48 lab=vss}
