v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {binary MOS capacitors on the output of one data inverter, switched through their diffusions} -400 -300 0 0 0.3 0.3 {}
T {Each unit capacitor is its own instance, as the layout draws it, so a weight-32 bit averages its mismatch over 32 draws and the steps stay close to binary.} -400 -270 0 0 0.2 0.2 {}
C {iopin.sym} -340 -220 0 0 {name=p1 lab=vdd}
C {iopin.sym} -340 -200 0 0 {name=p2 lab=vss}
C {iopin.sym} -340 -180 0 0 {name=p3 lab=data}
C {ipin.sym} -340 -160 0 0 {name=p4 lab=trim0}
C {ipin.sym} -340 -140 0 0 {name=p5 lab=trim1}
C {ipin.sym} -340 -120 0 0 {name=p6 lab=trim2}
C {ipin.sym} -340 -100 0 0 {name=p7 lab=trim3}
C {ipin.sym} -340 -80 0 0 {name=p8 lab=trim4}
C {ipin.sym} -340 -60 0 0 {name=p9 lab=trim5}
T {bit 0, weight 1} -40 -460 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MP0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {bit low holds sd at vdd, which keeps the channel off at any data voltage} 40 -420 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -430 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=trim0}
C {lab_pin.sym} 20 -370 0 0 {name=l3 lab=sd0}
C {lab_pin.sym} 20 -400 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -280 0 0 {name=MN0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bit high pulls sd low and turns the capacitors on. Both drivers grow with the weight, so every unit sees the same hold on sd and the bits stay binary.} 40 -300 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -310 0 0 {name=l5 lab=sd0}
C {lab_pin.sym} -20 -280 0 0 {name=l6 lab=trim0}
C {lab_pin.sym} 20 -250 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 -280 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -120 0 0 {name=MC0_0 l=0.6u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {unit: 0.89 to 1.37 ps a step behind the 3 um data inverter, 1.12 ps on average (tt). Narrow and long, because an off unit still loads the data node with its gate overlap: 0.3/0.3 um units of the same area lost the combined output at ss_cold and mid code. The step shrinks as the bank fills.} 40 -140 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -150 0 0 {name=l9 lab=sd0}
C {lab_pin.sym} -20 -120 0 0 {name=l10 lab=data}
C {lab_pin.sym} 20 -90 0 0 {name=l11 lab=sd0}
C {lab_pin.sym} 20 -120 0 0 {name=l12 lab=vss}
T {bit 1, weight 2} 560 -460 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -400 0 0 {name=MP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -430 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 580 -400 0 0 {name=l14 lab=trim1}
C {lab_pin.sym} 620 -370 0 0 {name=l15 lab=sd1}
C {lab_pin.sym} 620 -400 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -280 0 0 {name=MN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -310 0 0 {name=l17 lab=sd1}
C {lab_pin.sym} 580 -280 0 0 {name=l18 lab=trim1}
C {lab_pin.sym} 620 -250 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 620 -280 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -120 0 0 {name=MC1_0 l=0.6u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -150 0 0 {name=l21 lab=sd1}
C {lab_pin.sym} 580 -120 0 0 {name=l22 lab=data}
C {lab_pin.sym} 620 -90 0 0 {name=l23 lab=sd1}
C {lab_pin.sym} 620 -120 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 -120 0 0 {name=MC1_1 l=0.6u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 -150 0 0 {name=l25 lab=sd1}
C {lab_pin.sym} 720 -120 0 0 {name=l26 lab=data}
C {lab_pin.sym} 760 -90 0 0 {name=l27 lab=sd1}
C {lab_pin.sym} 760 -120 0 0 {name=l28 lab=vss}
T {bit 2, weight 4} 1160 -460 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -400 0 0 {name=MP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -430 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 1180 -400 0 0 {name=l30 lab=trim2}
C {lab_pin.sym} 1220 -370 0 0 {name=l31 lab=sd2}
C {lab_pin.sym} 1220 -400 0 0 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -280 0 0 {name=MN2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -310 0 0 {name=l33 lab=sd2}
C {lab_pin.sym} 1180 -280 0 0 {name=l34 lab=trim2}
C {lab_pin.sym} 1220 -250 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 1220 -280 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -120 0 0 {name=MC2_0 l=0.6u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -150 0 0 {name=l37 lab=sd2}
C {lab_pin.sym} 1180 -120 0 0 {name=l38 lab=data}
C {lab_pin.sym} 1220 -90 0 0 {name=l39 lab=sd2}
C {lab_pin.sym} 1220 -120 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 -120 0 0 {name=MC2_1 l=0.6u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 -150 0 0 {name=l41 lab=sd2}
C {lab_pin.sym} 1320 -120 0 0 {name=l42 lab=data}
C {lab_pin.sym} 1360 -90 0 0 {name=l43 lab=sd2}
C {lab_pin.sym} 1360 -120 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 -120 0 0 {name=MC2_2 l=0.6u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 -150 0 0 {name=l45 lab=sd2}
C {lab_pin.sym} 1460 -120 0 0 {name=l46 lab=data}
C {lab_pin.sym} 1500 -90 0 0 {name=l47 lab=sd2}
C {lab_pin.sym} 1500 -120 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 -120 0 0 {name=MC2_3 l=0.6u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1640 -150 0 0 {name=l49 lab=sd2}
C {lab_pin.sym} 1600 -120 0 0 {name=l50 lab=data}
C {lab_pin.sym} 1640 -90 0 0 {name=l51 lab=sd2}
C {lab_pin.sym} 1640 -120 0 0 {name=l52 lab=vss}
T {bit 3, weight 8} 1760 -460 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -400 0 0 {name=MP3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -430 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 1780 -400 0 0 {name=l54 lab=trim3}
C {lab_pin.sym} 1820 -370 0 0 {name=l55 lab=sd3}
C {lab_pin.sym} 1820 -400 0 0 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -280 0 0 {name=MN3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -310 0 0 {name=l57 lab=sd3}
C {lab_pin.sym} 1780 -280 0 0 {name=l58 lab=trim3}
C {lab_pin.sym} 1820 -250 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1820 -280 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -120 0 0 {name=MC3_0 l=0.6u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -150 0 0 {name=l61 lab=sd3}
C {lab_pin.sym} 1780 -120 0 0 {name=l62 lab=data}
C {lab_pin.sym} 1820 -90 0 0 {name=l63 lab=sd3}
C {lab_pin.sym} 1820 -120 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1940 -120 0 0 {name=MC3_1 l=0.6u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1960 -150 0 0 {name=l65 lab=sd3}
C {lab_pin.sym} 1920 -120 0 0 {name=l66 lab=data}
C {lab_pin.sym} 1960 -90 0 0 {name=l67 lab=sd3}
C {lab_pin.sym} 1960 -120 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 -120 0 0 {name=MC3_2 l=0.6u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 -150 0 0 {name=l69 lab=sd3}
C {lab_pin.sym} 2060 -120 0 0 {name=l70 lab=data}
C {lab_pin.sym} 2100 -90 0 0 {name=l71 lab=sd3}
C {lab_pin.sym} 2100 -120 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2220 -120 0 0 {name=MC3_3 l=0.6u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2240 -150 0 0 {name=l73 lab=sd3}
C {lab_pin.sym} 2200 -120 0 0 {name=l74 lab=data}
C {lab_pin.sym} 2240 -90 0 0 {name=l75 lab=sd3}
C {lab_pin.sym} 2240 -120 0 0 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 20 0 0 {name=MC3_4 l=0.6u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -10 0 0 {name=l77 lab=sd3}
C {lab_pin.sym} 1780 20 0 0 {name=l78 lab=data}
C {lab_pin.sym} 1820 50 0 0 {name=l79 lab=sd3}
C {lab_pin.sym} 1820 20 0 0 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1940 20 0 0 {name=MC3_5 l=0.6u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1960 -10 0 0 {name=l81 lab=sd3}
C {lab_pin.sym} 1920 20 0 0 {name=l82 lab=data}
C {lab_pin.sym} 1960 50 0 0 {name=l83 lab=sd3}
C {lab_pin.sym} 1960 20 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 20 0 0 {name=MC3_6 l=0.6u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 -10 0 0 {name=l85 lab=sd3}
C {lab_pin.sym} 2060 20 0 0 {name=l86 lab=data}
C {lab_pin.sym} 2100 50 0 0 {name=l87 lab=sd3}
C {lab_pin.sym} 2100 20 0 0 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2220 20 0 0 {name=MC3_7 l=0.6u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2240 -10 0 0 {name=l89 lab=sd3}
C {lab_pin.sym} 2200 20 0 0 {name=l90 lab=data}
C {lab_pin.sym} 2240 50 0 0 {name=l91 lab=sd3}
C {lab_pin.sym} 2240 20 0 0 {name=l92 lab=vss}
T {bit 4, weight 16} 2360 -460 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -400 0 0 {name=MP4 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -430 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 2380 -400 0 0 {name=l94 lab=trim4}
C {lab_pin.sym} 2420 -370 0 0 {name=l95 lab=sd4}
C {lab_pin.sym} 2420 -400 0 0 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -280 0 0 {name=MN4 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -310 0 0 {name=l97 lab=sd4}
C {lab_pin.sym} 2380 -280 0 0 {name=l98 lab=trim4}
C {lab_pin.sym} 2420 -250 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 2420 -280 0 0 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -120 0 0 {name=MC4_0 l=0.6u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -150 0 0 {name=l101 lab=sd4}
C {lab_pin.sym} 2380 -120 0 0 {name=l102 lab=data}
C {lab_pin.sym} 2420 -90 0 0 {name=l103 lab=sd4}
C {lab_pin.sym} 2420 -120 0 0 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2540 -120 0 0 {name=MC4_1 l=0.6u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2560 -150 0 0 {name=l105 lab=sd4}
C {lab_pin.sym} 2520 -120 0 0 {name=l106 lab=data}
C {lab_pin.sym} 2560 -90 0 0 {name=l107 lab=sd4}
C {lab_pin.sym} 2560 -120 0 0 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2680 -120 0 0 {name=MC4_2 l=0.6u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2700 -150 0 0 {name=l109 lab=sd4}
C {lab_pin.sym} 2660 -120 0 0 {name=l110 lab=data}
C {lab_pin.sym} 2700 -90 0 0 {name=l111 lab=sd4}
C {lab_pin.sym} 2700 -120 0 0 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2820 -120 0 0 {name=MC4_3 l=0.6u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2840 -150 0 0 {name=l113 lab=sd4}
C {lab_pin.sym} 2800 -120 0 0 {name=l114 lab=data}
C {lab_pin.sym} 2840 -90 0 0 {name=l115 lab=sd4}
C {lab_pin.sym} 2840 -120 0 0 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 20 0 0 {name=MC4_4 l=0.6u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -10 0 0 {name=l117 lab=sd4}
C {lab_pin.sym} 2380 20 0 0 {name=l118 lab=data}
C {lab_pin.sym} 2420 50 0 0 {name=l119 lab=sd4}
C {lab_pin.sym} 2420 20 0 0 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2540 20 0 0 {name=MC4_5 l=0.6u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2560 -10 0 0 {name=l121 lab=sd4}
C {lab_pin.sym} 2520 20 0 0 {name=l122 lab=data}
C {lab_pin.sym} 2560 50 0 0 {name=l123 lab=sd4}
C {lab_pin.sym} 2560 20 0 0 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2680 20 0 0 {name=MC4_6 l=0.6u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2700 -10 0 0 {name=l125 lab=sd4}
C {lab_pin.sym} 2660 20 0 0 {name=l126 lab=data}
C {lab_pin.sym} 2700 50 0 0 {name=l127 lab=sd4}
C {lab_pin.sym} 2700 20 0 0 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2820 20 0 0 {name=MC4_7 l=0.6u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2840 -10 0 0 {name=l129 lab=sd4}
C {lab_pin.sym} 2800 20 0 0 {name=l130 lab=data}
C {lab_pin.sym} 2840 50 0 0 {name=l131 lab=sd4}
C {lab_pin.sym} 2840 20 0 0 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 160 0 0 {name=MC4_8 l=0.6u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 130 0 0 {name=l133 lab=sd4}
C {lab_pin.sym} 2380 160 0 0 {name=l134 lab=data}
C {lab_pin.sym} 2420 190 0 0 {name=l135 lab=sd4}
C {lab_pin.sym} 2420 160 0 0 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2540 160 0 0 {name=MC4_9 l=0.6u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2560 130 0 0 {name=l137 lab=sd4}
C {lab_pin.sym} 2520 160 0 0 {name=l138 lab=data}
C {lab_pin.sym} 2560 190 0 0 {name=l139 lab=sd4}
C {lab_pin.sym} 2560 160 0 0 {name=l140 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2680 160 0 0 {name=MC4_10 l=0.6u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2700 130 0 0 {name=l141 lab=sd4}
C {lab_pin.sym} 2660 160 0 0 {name=l142 lab=data}
C {lab_pin.sym} 2700 190 0 0 {name=l143 lab=sd4}
C {lab_pin.sym} 2700 160 0 0 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2820 160 0 0 {name=MC4_11 l=0.6u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2840 130 0 0 {name=l145 lab=sd4}
C {lab_pin.sym} 2800 160 0 0 {name=l146 lab=data}
C {lab_pin.sym} 2840 190 0 0 {name=l147 lab=sd4}
C {lab_pin.sym} 2840 160 0 0 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 300 0 0 {name=MC4_12 l=0.6u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 270 0 0 {name=l149 lab=sd4}
C {lab_pin.sym} 2380 300 0 0 {name=l150 lab=data}
C {lab_pin.sym} 2420 330 0 0 {name=l151 lab=sd4}
C {lab_pin.sym} 2420 300 0 0 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2540 300 0 0 {name=MC4_13 l=0.6u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2560 270 0 0 {name=l153 lab=sd4}
C {lab_pin.sym} 2520 300 0 0 {name=l154 lab=data}
C {lab_pin.sym} 2560 330 0 0 {name=l155 lab=sd4}
C {lab_pin.sym} 2560 300 0 0 {name=l156 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2680 300 0 0 {name=MC4_14 l=0.6u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2700 270 0 0 {name=l157 lab=sd4}
C {lab_pin.sym} 2660 300 0 0 {name=l158 lab=data}
C {lab_pin.sym} 2700 330 0 0 {name=l159 lab=sd4}
C {lab_pin.sym} 2700 300 0 0 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2820 300 0 0 {name=MC4_15 l=0.6u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2840 270 0 0 {name=l161 lab=sd4}
C {lab_pin.sym} 2800 300 0 0 {name=l162 lab=data}
C {lab_pin.sym} 2840 330 0 0 {name=l163 lab=sd4}
C {lab_pin.sym} 2840 300 0 0 {name=l164 lab=vss}
T {bit 5, weight 32} 2960 -460 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -400 0 0 {name=MP5_0 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {two 8 um drivers a side, one instance per finger} 3300 -420 0 0 0.2 0.2 {}
C {lab_pin.sym} 3020 -430 0 0 {name=l165 lab=vdd}
C {lab_pin.sym} 2980 -400 0 0 {name=l166 lab=trim5}
C {lab_pin.sym} 3020 -370 0 0 {name=l167 lab=sd5}
C {lab_pin.sym} 3020 -400 0 0 {name=l168 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3140 -400 0 0 {name=MP5_1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3160 -430 0 0 {name=l169 lab=vdd}
C {lab_pin.sym} 3120 -400 0 0 {name=l170 lab=trim5}
C {lab_pin.sym} 3160 -370 0 0 {name=l171 lab=sd5}
C {lab_pin.sym} 3160 -400 0 0 {name=l172 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -280 0 0 {name=MN5_0 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -310 0 0 {name=l173 lab=sd5}
C {lab_pin.sym} 2980 -280 0 0 {name=l174 lab=trim5}
C {lab_pin.sym} 3020 -250 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 3020 -280 0 0 {name=l176 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3140 -280 0 0 {name=MN5_1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3160 -310 0 0 {name=l177 lab=sd5}
C {lab_pin.sym} 3120 -280 0 0 {name=l178 lab=trim5}
C {lab_pin.sym} 3160 -250 0 0 {name=l179 lab=vss}
C {lab_pin.sym} 3160 -280 0 0 {name=l180 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -120 0 0 {name=MC5_0 l=0.6u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -150 0 0 {name=l181 lab=sd5}
C {lab_pin.sym} 2980 -120 0 0 {name=l182 lab=data}
C {lab_pin.sym} 3020 -90 0 0 {name=l183 lab=sd5}
C {lab_pin.sym} 3020 -120 0 0 {name=l184 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3140 -120 0 0 {name=MC5_1 l=0.6u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3160 -150 0 0 {name=l185 lab=sd5}
C {lab_pin.sym} 3120 -120 0 0 {name=l186 lab=data}
C {lab_pin.sym} 3160 -90 0 0 {name=l187 lab=sd5}
C {lab_pin.sym} 3160 -120 0 0 {name=l188 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3280 -120 0 0 {name=MC5_2 l=0.6u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3300 -150 0 0 {name=l189 lab=sd5}
C {lab_pin.sym} 3260 -120 0 0 {name=l190 lab=data}
C {lab_pin.sym} 3300 -90 0 0 {name=l191 lab=sd5}
C {lab_pin.sym} 3300 -120 0 0 {name=l192 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3420 -120 0 0 {name=MC5_3 l=0.6u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3440 -150 0 0 {name=l193 lab=sd5}
C {lab_pin.sym} 3400 -120 0 0 {name=l194 lab=data}
C {lab_pin.sym} 3440 -90 0 0 {name=l195 lab=sd5}
C {lab_pin.sym} 3440 -120 0 0 {name=l196 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 20 0 0 {name=MC5_4 l=0.6u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -10 0 0 {name=l197 lab=sd5}
C {lab_pin.sym} 2980 20 0 0 {name=l198 lab=data}
C {lab_pin.sym} 3020 50 0 0 {name=l199 lab=sd5}
C {lab_pin.sym} 3020 20 0 0 {name=l200 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3140 20 0 0 {name=MC5_5 l=0.6u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3160 -10 0 0 {name=l201 lab=sd5}
C {lab_pin.sym} 3120 20 0 0 {name=l202 lab=data}
C {lab_pin.sym} 3160 50 0 0 {name=l203 lab=sd5}
C {lab_pin.sym} 3160 20 0 0 {name=l204 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3280 20 0 0 {name=MC5_6 l=0.6u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3300 -10 0 0 {name=l205 lab=sd5}
C {lab_pin.sym} 3260 20 0 0 {name=l206 lab=data}
C {lab_pin.sym} 3300 50 0 0 {name=l207 lab=sd5}
C {lab_pin.sym} 3300 20 0 0 {name=l208 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3420 20 0 0 {name=MC5_7 l=0.6u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3440 -10 0 0 {name=l209 lab=sd5}
C {lab_pin.sym} 3400 20 0 0 {name=l210 lab=data}
C {lab_pin.sym} 3440 50 0 0 {name=l211 lab=sd5}
C {lab_pin.sym} 3440 20 0 0 {name=l212 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 160 0 0 {name=MC5_8 l=0.6u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 130 0 0 {name=l213 lab=sd5}
C {lab_pin.sym} 2980 160 0 0 {name=l214 lab=data}
C {lab_pin.sym} 3020 190 0 0 {name=l215 lab=sd5}
C {lab_pin.sym} 3020 160 0 0 {name=l216 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3140 160 0 0 {name=MC5_9 l=0.6u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3160 130 0 0 {name=l217 lab=sd5}
C {lab_pin.sym} 3120 160 0 0 {name=l218 lab=data}
C {lab_pin.sym} 3160 190 0 0 {name=l219 lab=sd5}
C {lab_pin.sym} 3160 160 0 0 {name=l220 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3280 160 0 0 {name=MC5_10 l=0.6u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3300 130 0 0 {name=l221 lab=sd5}
C {lab_pin.sym} 3260 160 0 0 {name=l222 lab=data}
C {lab_pin.sym} 3300 190 0 0 {name=l223 lab=sd5}
C {lab_pin.sym} 3300 160 0 0 {name=l224 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3420 160 0 0 {name=MC5_11 l=0.6u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3440 130 0 0 {name=l225 lab=sd5}
C {lab_pin.sym} 3400 160 0 0 {name=l226 lab=data}
C {lab_pin.sym} 3440 190 0 0 {name=l227 lab=sd5}
C {lab_pin.sym} 3440 160 0 0 {name=l228 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 300 0 0 {name=MC5_12 l=0.6u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 270 0 0 {name=l229 lab=sd5}
C {lab_pin.sym} 2980 300 0 0 {name=l230 lab=data}
C {lab_pin.sym} 3020 330 0 0 {name=l231 lab=sd5}
C {lab_pin.sym} 3020 300 0 0 {name=l232 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3140 300 0 0 {name=MC5_13 l=0.6u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3160 270 0 0 {name=l233 lab=sd5}
C {lab_pin.sym} 3120 300 0 0 {name=l234 lab=data}
C {lab_pin.sym} 3160 330 0 0 {name=l235 lab=sd5}
C {lab_pin.sym} 3160 300 0 0 {name=l236 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3280 300 0 0 {name=MC5_14 l=0.6u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3300 270 0 0 {name=l237 lab=sd5}
C {lab_pin.sym} 3260 300 0 0 {name=l238 lab=data}
C {lab_pin.sym} 3300 330 0 0 {name=l239 lab=sd5}
C {lab_pin.sym} 3300 300 0 0 {name=l240 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3420 300 0 0 {name=MC5_15 l=0.6u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3440 270 0 0 {name=l241 lab=sd5}
C {lab_pin.sym} 3400 300 0 0 {name=l242 lab=data}
C {lab_pin.sym} 3440 330 0 0 {name=l243 lab=sd5}
C {lab_pin.sym} 3440 300 0 0 {name=l244 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 440 0 0 {name=MC5_16 l=0.6u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 410 0 0 {name=l245 lab=sd5}
C {lab_pin.sym} 2980 440 0 0 {name=l246 lab=data}
C {lab_pin.sym} 3020 470 0 0 {name=l247 lab=sd5}
C {lab_pin.sym} 3020 440 0 0 {name=l248 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3140 440 0 0 {name=MC5_17 l=0.6u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3160 410 0 0 {name=l249 lab=sd5}
C {lab_pin.sym} 3120 440 0 0 {name=l250 lab=data}
C {lab_pin.sym} 3160 470 0 0 {name=l251 lab=sd5}
C {lab_pin.sym} 3160 440 0 0 {name=l252 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3280 440 0 0 {name=MC5_18 l=0.6u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3300 410 0 0 {name=l253 lab=sd5}
C {lab_pin.sym} 3260 440 0 0 {name=l254 lab=data}
C {lab_pin.sym} 3300 470 0 0 {name=l255 lab=sd5}
C {lab_pin.sym} 3300 440 0 0 {name=l256 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3420 440 0 0 {name=MC5_19 l=0.6u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3440 410 0 0 {name=l257 lab=sd5}
C {lab_pin.sym} 3400 440 0 0 {name=l258 lab=data}
C {lab_pin.sym} 3440 470 0 0 {name=l259 lab=sd5}
C {lab_pin.sym} 3440 440 0 0 {name=l260 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 580 0 0 {name=MC5_20 l=0.6u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 550 0 0 {name=l261 lab=sd5}
C {lab_pin.sym} 2980 580 0 0 {name=l262 lab=data}
C {lab_pin.sym} 3020 610 0 0 {name=l263 lab=sd5}
C {lab_pin.sym} 3020 580 0 0 {name=l264 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3140 580 0 0 {name=MC5_21 l=0.6u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3160 550 0 0 {name=l265 lab=sd5}
C {lab_pin.sym} 3120 580 0 0 {name=l266 lab=data}
C {lab_pin.sym} 3160 610 0 0 {name=l267 lab=sd5}
C {lab_pin.sym} 3160 580 0 0 {name=l268 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3280 580 0 0 {name=MC5_22 l=0.6u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3300 550 0 0 {name=l269 lab=sd5}
C {lab_pin.sym} 3260 580 0 0 {name=l270 lab=data}
C {lab_pin.sym} 3300 610 0 0 {name=l271 lab=sd5}
C {lab_pin.sym} 3300 580 0 0 {name=l272 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3420 580 0 0 {name=MC5_23 l=0.6u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3440 550 0 0 {name=l273 lab=sd5}
C {lab_pin.sym} 3400 580 0 0 {name=l274 lab=data}
C {lab_pin.sym} 3440 610 0 0 {name=l275 lab=sd5}
C {lab_pin.sym} 3440 580 0 0 {name=l276 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 720 0 0 {name=MC5_24 l=0.6u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 690 0 0 {name=l277 lab=sd5}
C {lab_pin.sym} 2980 720 0 0 {name=l278 lab=data}
C {lab_pin.sym} 3020 750 0 0 {name=l279 lab=sd5}
C {lab_pin.sym} 3020 720 0 0 {name=l280 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3140 720 0 0 {name=MC5_25 l=0.6u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3160 690 0 0 {name=l281 lab=sd5}
C {lab_pin.sym} 3120 720 0 0 {name=l282 lab=data}
C {lab_pin.sym} 3160 750 0 0 {name=l283 lab=sd5}
C {lab_pin.sym} 3160 720 0 0 {name=l284 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3280 720 0 0 {name=MC5_26 l=0.6u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3300 690 0 0 {name=l285 lab=sd5}
C {lab_pin.sym} 3260 720 0 0 {name=l286 lab=data}
C {lab_pin.sym} 3300 750 0 0 {name=l287 lab=sd5}
C {lab_pin.sym} 3300 720 0 0 {name=l288 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3420 720 0 0 {name=MC5_27 l=0.6u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3440 690 0 0 {name=l289 lab=sd5}
C {lab_pin.sym} 3400 720 0 0 {name=l290 lab=data}
C {lab_pin.sym} 3440 750 0 0 {name=l291 lab=sd5}
C {lab_pin.sym} 3440 720 0 0 {name=l292 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 860 0 0 {name=MC5_28 l=0.6u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 830 0 0 {name=l293 lab=sd5}
C {lab_pin.sym} 2980 860 0 0 {name=l294 lab=data}
C {lab_pin.sym} 3020 890 0 0 {name=l295 lab=sd5}
C {lab_pin.sym} 3020 860 0 0 {name=l296 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3140 860 0 0 {name=MC5_29 l=0.6u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3160 830 0 0 {name=l297 lab=sd5}
C {lab_pin.sym} 3120 860 0 0 {name=l298 lab=data}
C {lab_pin.sym} 3160 890 0 0 {name=l299 lab=sd5}
C {lab_pin.sym} 3160 860 0 0 {name=l300 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3280 860 0 0 {name=MC5_30 l=0.6u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3300 830 0 0 {name=l301 lab=sd5}
C {lab_pin.sym} 3260 860 0 0 {name=l302 lab=data}
C {lab_pin.sym} 3300 890 0 0 {name=l303 lab=sd5}
C {lab_pin.sym} 3300 860 0 0 {name=l304 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3420 860 0 0 {name=MC5_31 l=0.6u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3440 830 0 0 {name=l305 lab=sd5}
C {lab_pin.sym} 3400 860 0 0 {name=l306 lab=data}
C {lab_pin.sym} 3440 890 0 0 {name=l307 lab=sd5}
C {lab_pin.sym} 3440 860 0 0 {name=l308 lab=vss}
