v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DCVS restorer: low-swing pair in, full-rail pair out} -200 -340 0 0 0.3 0.3 {}
T {Each output is taken from the node that the opposite input pulls down, so its falling edge is the fast NMOS one and its rising edge lags by about three phase steps. The combiner is timed by falling edges only.} -200 -310 0 0 0.2 0.2 {}
T {Multi-finger devices are one instance per finger, as the layout draws them, each with its share of the shared-diffusion junction areas.} -200 -280 0 0 0.2 0.2 {}
C {iopin.sym} -340 -240 0 0 {name=p1 lab=vdd}
C {iopin.sym} -340 -220 0 0 {name=p2 lab=vss}
C {ipin.sym} -340 -200 0 0 {name=p3 lab=in}
C {ipin.sym} -340 -180 0 0 {name=p4 lab=inb}
C {opin.sym} -300 -160 0 0 {name=p5 lab=out}
C {opin.sym} -300 -140 0 0 {name=p6 lab=outb}
T {input pair} -40 180 0 0 0.25 0.25 {}
T {2 fingers of 0.8u: loads a ring node by about an eighth of the stage inverter gate; still flips at 70% width with 130% loads, ff, -20 C} -40 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 270 0 0 {name=MN1_1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.272p ad=0.152p ps=2.28u pd=1.18u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 240 0 0 {name=l1 lab=x}
C {lab_pin.sym} -20 270 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 300 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 270 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 270 0 0 {name=MN2_1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.272p ad=0.152p ps=2.28u pd=1.18u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 520 240 0 0 {name=l5 lab=xb}
C {lab_pin.sym} 480 270 0 0 {name=l6 lab=inb}
C {lab_pin.sym} 520 300 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 520 270 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 270 0 0 {name=MN1_2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.272p ad=0.152p ps=2.28u pd=1.18u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 240 0 0 {name=l9 lab=x}
C {lab_pin.sym} 180 270 0 0 {name=l10 lab=in}
C {lab_pin.sym} 220 300 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 220 270 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 270 0 0 {name=MN2_2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.272p ad=0.152p ps=2.28u pd=1.18u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 240 0 0 {name=l13 lab=xb}
C {lab_pin.sym} 680 270 0 0 {name=l14 lab=inb}
C {lab_pin.sym} 720 300 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 720 270 0 0 {name=l16 lab=vss}
T {same as MN1} 540 220 0 0 0.2 0.2 {}
T {input-gated supply of the loads} -40 -140 0 0 0.25 0.25 {}
T {in at vring leaves it only vdd - vring of drive, so MN1 wins by 30% at ff, -20 C, vring 0.62 V; scaled with MN1} -40 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=MS1 l=0.13u w=0.48u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -90 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} -20 -60 0 0 {name=l18 lab=in}
C {lab_pin.sym} 20 -30 0 0 {name=l19 lab=s1}
C {lab_pin.sym} 20 -60 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -60 0 0 {name=MS2 l=0.13u w=0.48u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -90 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 480 -60 0 0 {name=l22 lab=inb}
C {lab_pin.sym} 520 -30 0 0 {name=l23 lab=s2}
C {lab_pin.sym} 520 -60 0 0 {name=l24 lab=vdd}
T {same as MS1} 540 -100 0 0 0.2 0.2 {}
T {cross-coupled loads} -40 40 0 0 0.25 0.25 {}
T {fast pull-up; MS1 limits it while in is high} 40 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 120 0 0 {name=MP1 l=0.13u w=0.48u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 90 0 0 {name=l25 lab=s1}
C {lab_pin.sym} -20 120 0 0 {name=l26 lab=xb}
C {lab_pin.sym} 20 150 0 0 {name=l27 lab=x}
C {lab_pin.sym} 20 120 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 120 0 0 {name=MP2 l=0.13u w=0.48u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 90 0 0 {name=l29 lab=s2}
C {lab_pin.sym} 480 120 0 0 {name=l30 lab=x}
C {lab_pin.sym} 520 150 0 0 {name=l31 lab=xb}
C {lab_pin.sym} 520 120 0 0 {name=l32 lab=vdd}
T {same as MP1} 540 80 0 0 0.2 0.2 {}
T {out buffer} 1000 -140 0 0 0.25 0.25 {}
T {strong p, weak n: yb starts to rise early on the fall of xb, which times the falling output edge} 1000 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -60 0 0 {name=MP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -90 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 980 -60 0 0 {name=l34 lab=xb}
C {lab_pin.sym} 1020 -30 0 0 {name=l35 lab=yb}
C {lab_pin.sym} 1020 -60 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 60 0 0 {name=MN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 30 0 0 {name=l37 lab=yb}
C {lab_pin.sym} 980 60 0 0 {name=l38 lab=xb}
C {lab_pin.sym} 1020 90 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1020 60 0 0 {name=l40 lab=vss}
T {2 fingers each: drives about 30 fF of combiner gates and trim, 75 ps from 80 to 20% at ss_cold} 1300 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -60 0 0 {name=MP4_1 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.544p ad=0.304p ps=3.88u pd=1.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1320 -90 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 1280 -60 0 0 {name=l42 lab=yb}
C {lab_pin.sym} 1320 -30 0 0 {name=l43 lab=out}
C {lab_pin.sym} 1320 -60 0 0 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 60 0 0 {name=MN4_1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.272p ad=0.152p ps=2.28u pd=1.18u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1320 30 0 0 {name=l45 lab=out}
C {lab_pin.sym} 1280 60 0 0 {name=l46 lab=yb}
C {lab_pin.sym} 1320 90 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1320 60 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -60 0 0 {name=MP4_2 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.544p ad=0.304p ps=3.88u pd=1.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1520 -90 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 1480 -60 0 0 {name=l50 lab=yb}
C {lab_pin.sym} 1520 -30 0 0 {name=l51 lab=out}
C {lab_pin.sym} 1520 -60 0 0 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 60 0 0 {name=MN4_2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.272p ad=0.152p ps=2.28u pd=1.18u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1520 30 0 0 {name=l53 lab=out}
C {lab_pin.sym} 1480 60 0 0 {name=l54 lab=yb}
C {lab_pin.sym} 1520 90 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1520 60 0 0 {name=l56 lab=vss}
T {outb buffer} 1000 160 0 0 0.25 0.25 {}
T {same as MP3, MN3, MP4 and MN4} 1000 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 240 0 0 {name=MP5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 210 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 980 240 0 0 {name=l58 lab=x}
C {lab_pin.sym} 1020 270 0 0 {name=l59 lab=y}
C {lab_pin.sym} 1020 240 0 0 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 360 0 0 {name=MN5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 330 0 0 {name=l61 lab=y}
C {lab_pin.sym} 980 360 0 0 {name=l62 lab=x}
C {lab_pin.sym} 1020 390 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1020 360 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 240 0 0 {name=MP6_1 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.544p ad=0.304p ps=3.88u pd=1.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1320 210 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 1280 240 0 0 {name=l66 lab=y}
C {lab_pin.sym} 1320 270 0 0 {name=l67 lab=outb}
C {lab_pin.sym} 1320 240 0 0 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 360 0 0 {name=MN6_1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.272p ad=0.152p ps=2.28u pd=1.18u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1320 330 0 0 {name=l69 lab=outb}
C {lab_pin.sym} 1280 360 0 0 {name=l70 lab=y}
C {lab_pin.sym} 1320 390 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1320 360 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 240 0 0 {name=MP6_2 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.544p ad=0.304p ps=3.88u pd=1.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1520 210 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 1480 240 0 0 {name=l74 lab=y}
C {lab_pin.sym} 1520 270 0 0 {name=l75 lab=outb}
C {lab_pin.sym} 1520 240 0 0 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 360 0 0 {name=MN6_2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.272p ad=0.152p ps=2.28u pd=1.18u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1520 330 0 0 {name=l77 lab=outb}
C {lab_pin.sym} 1480 360 0 0 {name=l78 lab=y}
C {lab_pin.sym} 1520 390 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1520 360 0 0 {name=l80 lab=vss}
T {keepers} -40 420 0 0 0.25 0.25 {}
T {weak cross-coupled pull-downs: with both inputs low (the kicked stage 7 pair) x and xb still rest in a latch state instead of floating} -40 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=MX1 l=0.5u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l81 lab=x}
C {lab_pin.sym} -20 520 0 0 {name=l82 lab=xb}
C {lab_pin.sym} 20 550 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 20 520 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 520 0 0 {name=MX2 l=0.5u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 490 0 0 {name=l85 lab=xb}
C {lab_pin.sym} 480 520 0 0 {name=l86 lab=x}
C {lab_pin.sym} 520 550 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 520 520 0 0 {name=l88 lab=vss}
T {same as MX1} 540 480 0 0 0.2 0.2 {}
