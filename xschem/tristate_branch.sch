v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tristate branch: data inverted onto the shared node inside its window} -400 -300 0 0 0.3 0.3 {}
C {iopin.sym} -340 -240 0 0 {name=p1 lab=vdd}
C {iopin.sym} -340 -220 0 0 {name=p2 lab=vss}
C {ipin.sym} -340 -200 0 0 {name=p3 lab=data}
C {ipin.sym} -340 -180 0 0 {name=p4 lab=en}
C {ipin.sym} -340 -160 0 0 {name=p5 lab=enb}
C {opin.sym} -300 -140 0 0 {name=p6 lab=out}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -120 0 0 {name=M1 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {window, on about two phase steps before the data edge} 40 -140 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -150 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -120 0 0 {name=l2 lab=enb}
C {lab_pin.sym} 20 -90 0 0 {name=l3 lab=up}
C {lab_pin.sym} 20 -120 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M2 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {times the rising edge, next to the node; four fingers keep the drain load on the node small, full swing at 2.52 GHz at ss_cold} 40 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l5 lab=up}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=data}
C {lab_pin.sym} 20 30 0 0 {name=l7 lab=out}
C {lab_pin.sym} 20 0 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=M3 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {data, next to the node; small, since the node has most of its window to fall} 40 100 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 90 0 0 {name=l9 lab=out}
C {lab_pin.sym} -20 120 0 0 {name=l10 lab=data}
C {lab_pin.sym} 20 150 0 0 {name=l11 lab=down}
C {lab_pin.sym} 20 120 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=M4 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {window} 40 220 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 210 0 0 {name=l13 lab=down}
C {lab_pin.sym} -20 240 0 0 {name=l14 lab=en}
C {lab_pin.sym} 20 270 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 20 240 0 0 {name=l16 lab=vss}
