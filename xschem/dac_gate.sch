v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {steering gate: to_ring_b = nand(bit, en), to_dump_b its inverse} 0 -420 0 0 0.3 0.3 {}
T {min length, 1u wide: switch gates are small and code steps are rare, so edge speed is not critical} 0 -380 0 0 0.2 0.2 {}
T {nand pull-up} 0 -320 0 0 0.2 0.2 {}
T {nand pull-down stack} 0 -40 0 0 0.2 0.2 {}
T {inverter for the dump switch} 440 -320 0 0 0.2 0.2 {}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -270 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -230 0 0 {name=p3 lab=bit}
C {ipin.sym} -200 -200 0 0 {name=p4 lab=en}
C {opin.sym} -120 -160 0 0 {name=p5 lab=to_ring_b}
C {opin.sym} -120 -130 0 0 {name=p6 lab=to_dump_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -250 0 0 {name=MP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -280 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 80 -250 0 0 {name=l2 lab=bit}
C {lab_pin.sym} 120 -220 0 0 {name=l3 lab=to_ring_b}
C {lab_pin.sym} 120 -250 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -250 0 0 {name=MP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -280 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 280 -250 0 0 {name=l6 lab=en}
C {lab_pin.sym} 320 -220 0 0 {name=l7 lab=to_ring_b}
C {lab_pin.sym} 320 -250 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -150 0 0 {name=MN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -180 0 0 {name=l9 lab=to_ring_b}
C {lab_pin.sym} 80 -150 0 0 {name=l10 lab=bit}
C {lab_pin.sym} 120 -120 0 0 {name=l11 lab=stack}
C {lab_pin.sym} 120 -150 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -70 0 0 {name=MN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -100 0 0 {name=l13 lab=stack}
C {lab_pin.sym} 80 -70 0 0 {name=l14 lab=en}
C {lab_pin.sym} 120 -40 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 120 -70 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -250 0 0 {name=MP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -280 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 480 -250 0 0 {name=l18 lab=to_ring_b}
C {lab_pin.sym} 520 -220 0 0 {name=l19 lab=to_dump_b}
C {lab_pin.sym} 520 -250 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -150 0 0 {name=MN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -180 0 0 {name=l21 lab=to_dump_b}
C {lab_pin.sym} 480 -150 0 0 {name=l22 lab=to_ring_b}
C {lab_pin.sym} 520 -120 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 520 -150 0 0 {name=l24 lab=vss}
