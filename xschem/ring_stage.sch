v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ring stage: two inverters and a cross-coupled latch, all on vring} -200 -400 0 0 0.3 0.3 {}
T {One instance per finger, as the layout draws and extracts them, so that every finger draws its own mismatch and carries the gate fringe capacitance that the models give a one-finger device (a device with ng gets a fringe divided by ng). Each finger has its share of the shared-diffusion junction areas.} -200 -360 0 0 0.2 0.2 {}
C {iopin.sym} -340 -300 0 0 {name=p1 lab=vring}
C {iopin.sym} -340 -280 0 0 {name=p2 lab=vss}
C {ipin.sym} -340 -260 0 0 {name=p3 lab=inp}
C {ipin.sym} -340 -240 0 0 {name=p4 lab=inn}
C {opin.sym} -300 -220 0 0 {name=p5 lab=outp}
C {opin.sym} -300 -200 0 0 {name=p6 lab=outn}
T {main inverter, p side} -40 -160 0 0 0.25 0.25 {}
T {4 fingers of 2.5u, 10u in all: with M2 sets the drive, so 460 uA gives vring 0.821 V at ss_cold} -40 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=M1_1 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.6625p ad=0.475p ps=4.28u pd=2.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -90 0 0 {name=l1 lab=vring}
C {lab_pin.sym} -20 -60 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=outp}
C {lab_pin.sym} 20 -60 0 0 {name=l4 lab=vring}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -60 0 0 {name=M1_2 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.6625p ad=0.475p ps=4.28u pd=2.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 -90 0 0 {name=l5 lab=vring}
C {lab_pin.sym} 180 -60 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 220 -30 0 0 {name=l7 lab=outp}
C {lab_pin.sym} 220 -60 0 0 {name=l8 lab=vring}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -60 0 0 {name=M1_3 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.6625p ad=0.475p ps=4.28u pd=2.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 -90 0 0 {name=l9 lab=vring}
C {lab_pin.sym} 380 -60 0 0 {name=l10 lab=inp}
C {lab_pin.sym} 420 -30 0 0 {name=l11 lab=outp}
C {lab_pin.sym} 420 -60 0 0 {name=l12 lab=vring}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -60 0 0 {name=M1_4 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.6625p ad=0.475p ps=4.28u pd=2.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 -90 0 0 {name=l13 lab=vring}
C {lab_pin.sym} 580 -60 0 0 {name=l14 lab=inp}
C {lab_pin.sym} 620 -30 0 0 {name=l15 lab=outp}
C {lab_pin.sym} 620 -60 0 0 {name=l16 lab=vring}
T {2 fingers of 3.85u: p/n 1.3, the fastest stage at ss_cold and vring 0.83 V; narrower fingers are weaker in the models} -40 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=M2_1 l=0.13u w=3.85u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.309p ad=0.7315p ps=8.38u pd=4.23u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 190 0 0 {name=l17 lab=outp}
C {lab_pin.sym} -20 220 0 0 {name=l18 lab=inp}
C {lab_pin.sym} 20 250 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 20 220 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 220 0 0 {name=M2_2 l=0.13u w=3.85u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.309p ad=0.7315p ps=8.38u pd=4.23u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 190 0 0 {name=l21 lab=outp}
C {lab_pin.sym} 180 220 0 0 {name=l22 lab=inp}
C {lab_pin.sym} 220 250 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 220 220 0 0 {name=l24 lab=vss}
T {main inverter, n side} 960 -160 0 0 0.25 0.25 {}
T {same as M1} 960 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -60 0 0 {name=M3_1 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.6625p ad=0.475p ps=4.28u pd=2.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 -90 0 0 {name=l25 lab=vring}
C {lab_pin.sym} 980 -60 0 0 {name=l26 lab=inn}
C {lab_pin.sym} 1020 -30 0 0 {name=l27 lab=outn}
C {lab_pin.sym} 1020 -60 0 0 {name=l28 lab=vring}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -60 0 0 {name=M3_2 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.6625p ad=0.475p ps=4.28u pd=2.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 -90 0 0 {name=l29 lab=vring}
C {lab_pin.sym} 1180 -60 0 0 {name=l30 lab=inn}
C {lab_pin.sym} 1220 -30 0 0 {name=l31 lab=outn}
C {lab_pin.sym} 1220 -60 0 0 {name=l32 lab=vring}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -60 0 0 {name=M3_3 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.6625p ad=0.475p ps=4.28u pd=2.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 -90 0 0 {name=l33 lab=vring}
C {lab_pin.sym} 1380 -60 0 0 {name=l34 lab=inn}
C {lab_pin.sym} 1420 -30 0 0 {name=l35 lab=outn}
C {lab_pin.sym} 1420 -60 0 0 {name=l36 lab=vring}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -60 0 0 {name=M3_4 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.6625p ad=0.475p ps=4.28u pd=2.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 -90 0 0 {name=l37 lab=vring}
C {lab_pin.sym} 1580 -60 0 0 {name=l38 lab=inn}
C {lab_pin.sym} 1620 -30 0 0 {name=l39 lab=outn}
C {lab_pin.sym} 1620 -60 0 0 {name=l40 lab=vring}
T {same as M2} 960 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 220 0 0 {name=M4_1 l=0.13u w=3.85u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.309p ad=0.7315p ps=8.38u pd=4.23u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 190 0 0 {name=l41 lab=outn}
C {lab_pin.sym} 980 220 0 0 {name=l42 lab=inn}
C {lab_pin.sym} 1020 250 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1020 220 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 220 0 0 {name=M4_2 l=0.13u w=3.85u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.309p ad=0.7315p ps=8.38u pd=4.23u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 190 0 0 {name=l45 lab=outn}
C {lab_pin.sym} 1180 220 0 0 {name=l46 lab=inn}
C {lab_pin.sym} 1220 250 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1220 220 0 0 {name=l48 lab=vss}
T {latch, one twenty-fourth of the inverter} -40 340 0 0 0.25 0.25 {}
T {weak: holds the pair antiphase; halving it from 0.9/0.6u gave 3% of speed at ss_cold} -40 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 440 0 0 {name=M5 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 0 {name=l49 lab=vring}
C {lab_pin.sym} -20 440 0 0 {name=l50 lab=outn}
C {lab_pin.sym} 20 470 0 0 {name=l51 lab=outp}
C {lab_pin.sym} 20 440 0 0 {name=l52 lab=vring}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 560 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 530 0 0 {name=l53 lab=outp}
C {lab_pin.sym} -20 560 0 0 {name=l54 lab=outn}
C {lab_pin.sym} 20 590 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 20 560 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 440 0 0 {name=M7 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 410 0 0 {name=l57 lab=vring}
C {lab_pin.sym} 380 440 0 0 {name=l58 lab=outp}
C {lab_pin.sym} 420 470 0 0 {name=l59 lab=outn}
C {lab_pin.sym} 420 440 0 0 {name=l60 lab=vring}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 560 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 530 0 0 {name=l61 lab=outn}
C {lab_pin.sym} 380 560 0 0 {name=l62 lab=outp}
C {lab_pin.sym} 420 590 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 420 560 0 0 {name=l64 lab=vss}
T {same as M5} 440 410 0 0 0.2 0.2 {}
T {same as M6} 440 530 0 0 0.2 0.2 {}
