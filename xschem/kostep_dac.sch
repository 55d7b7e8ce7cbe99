v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -1000 0 0 {name=p1 lab=vdd12}
C {devices/iopin.sym} -400 -970 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -940 0 0 {name=p3 lab=idac}
C {devices/ipin.sym} -400 -910 0 0 {name=p4 lab=ifn}
C {devices/ipin.sym} -400 -880 0 0 {name=p5 lab=code0}
C {devices/ipin.sym} -400 -850 0 0 {name=p6 lab=code1}
C {devices/ipin.sym} -400 -820 0 0 {name=p7 lab=code2}
C {devices/ipin.sym} -400 -790 0 0 {name=p8 lab=code3}
C {devices/ipin.sym} -400 -760 0 0 {name=p9 lab=code4}
C {devices/opin.sym} -400 -730 0 0 {name=p10 lab=vtail}
T {reference diode} 0 -760 0 0 0.3 0.3 {}
T {each source has a switch at the same current density to cancel the switch drop} 0 -730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -640 0 0 {name=M1 l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -610 0 1 {name=l1 lab=sref}
C {devices/lab_pin.sym} -20 -640 0 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} 20 -670 0 1 {name=l3 lab=vdd12}
C {devices/lab_pin.sym} 20 -640 0 1 {name=l4 lab=vdd12}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -440 0 0 {name=M2 l=2u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -410 0 1 {name=l5 lab=idac}
C {devices/lab_pin.sym} -20 -440 0 0 {name=l6 lab=idac}
C {devices/lab_pin.sym} 20 -470 0 1 {name=l7 lab=sref}
C {devices/lab_pin.sym} 20 -440 0 1 {name=l8 lab=vdd12}
T {8 units: 2.5 uA a unit from the 20 uA of idac, so that code 31 clears 6.0 GHz at every corner on the drawn ring} 40 -400 0 0 0.2 0.2 {}
T {fine diode} 400 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -640 0 0 {name=M3 l=0.13u w=24u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -610 0 1 {name=l9 lab=sfine}
C {devices/lab_pin.sym} 380 -640 0 0 {name=l10 lab=vss}
C {devices/lab_pin.sym} 420 -670 0 1 {name=l11 lab=vdd12}
C {devices/lab_pin.sym} 420 -640 0 1 {name=l12 lab=vdd12}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -440 0 0 {name=M4 l=2u w=24u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -410 0 1 {name=l13 lab=ifn}
C {devices/lab_pin.sym} 380 -440 0 0 {name=l14 lab=ifn}
C {devices/lab_pin.sym} 420 -470 0 1 {name=l15 lab=sfine}
C {devices/lab_pin.sym} 420 -440 0 1 {name=l16 lab=vdd12}
T {12 units against 3: 0 to 3 units for 0 to 20 uA} 440 -400 0 0 0.2 0.2 {}
T {base current} 800 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -640 0 0 {name=M5 l=0.13u w=84u ng=42 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -610 0 1 {name=l17 lab=sbase}
C {devices/lab_pin.sym} 780 -640 0 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} 820 -670 0 1 {name=l19 lab=vdd12}
C {devices/lab_pin.sym} 820 -640 0 1 {name=l20 lab=vdd12}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -440 0 0 {name=M6 l=2u w=84u ng=42 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -410 0 1 {name=l21 lab=vtail}
C {devices/lab_pin.sym} 780 -440 0 0 {name=l22 lab=idac}
C {devices/lab_pin.sym} 820 -470 0 1 {name=l23 lab=sbase}
C {devices/lab_pin.sym} 820 -440 0 1 {name=l24 lab=vdd12}
T {42 units: code 31 still gives 6.11 GHz when slow and hot} 840 -400 0 0 0.2 0.2 {}
T {fine current} 1200 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -640 0 0 {name=M7[2:0] l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -610 0 1 {name=l25 lab=sfo[2:0]}
C {devices/lab_pin.sym} 1180 -640 0 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} 1220 -670 0 1 {name=l27 lab=vdd12}
C {devices/lab_pin.sym} 1220 -640 0 1 {name=l28 lab=vdd12}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -440 0 0 {name=M8[2:0] l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -410 0 1 {name=l29 lab=vtail}
C {devices/lab_pin.sym} 1180 -440 0 0 {name=l30 lab=ifn}
C {devices/lab_pin.sym} 1220 -470 0 1 {name=l31 lab=sfo[2:0]}
C {devices/lab_pin.sym} 1220 -440 0 1 {name=l32 lab=vdd12}
T {bit 0} 1600 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -640 0 0 {name=MS0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -610 0 1 {name=l33 lab=s0}
C {devices/lab_pin.sym} 1580 -640 0 0 {name=l34 lab=codeb0}
C {devices/lab_pin.sym} 1620 -670 0 1 {name=l35 lab=vdd12}
C {devices/lab_pin.sym} 1620 -640 0 1 {name=l36 lab=vdd12}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -440 0 0 {name=MU0 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -410 0 1 {name=l37 lab=vtail}
C {devices/lab_pin.sym} 1580 -440 0 0 {name=l38 lab=idac}
C {devices/lab_pin.sym} 1620 -470 0 1 {name=l39 lab=s0}
C {devices/lab_pin.sym} 1620 -440 0 1 {name=l40 lab=vdd12}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -240 0 0 {name=MIP0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -210 0 1 {name=l41 lab=codeb0}
C {devices/lab_pin.sym} 1580 -240 0 0 {name=l42 lab=code0}
C {devices/lab_pin.sym} 1620 -270 0 1 {name=l43 lab=vdd12}
C {devices/lab_pin.sym} 1620 -240 0 1 {name=l44 lab=vdd12}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -100 0 0 {name=MIN0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -130 0 1 {name=l45 lab=codeb0}
C {devices/lab_pin.sym} 1580 -100 0 0 {name=l46 lab=code0}
C {devices/lab_pin.sym} 1620 -70 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1620 -100 0 1 {name=l48 lab=vss}
T {bit 1} 2000 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -640 0 0 {name=MS1[1:0] l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 -610 0 1 {name=l49 lab=s1[1:0]}
C {devices/lab_pin.sym} 1980 -640 0 0 {name=l50 lab=codeb1}
C {devices/lab_pin.sym} 2020 -670 0 1 {name=l51 lab=vdd12}
C {devices/lab_pin.sym} 2020 -640 0 1 {name=l52 lab=vdd12}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -440 0 0 {name=MU1[1:0] l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 -410 0 1 {name=l53 lab=vtail}
C {devices/lab_pin.sym} 1980 -440 0 0 {name=l54 lab=idac}
C {devices/lab_pin.sym} 2020 -470 0 1 {name=l55 lab=s1[1:0]}
C {devices/lab_pin.sym} 2020 -440 0 1 {name=l56 lab=vdd12}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -240 0 0 {name=MIP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 -210 0 1 {name=l57 lab=codeb1}
C {devices/lab_pin.sym} 1980 -240 0 0 {name=l58 lab=code1}
C {devices/lab_pin.sym} 2020 -270 0 1 {name=l59 lab=vdd12}
C {devices/lab_pin.sym} 2020 -240 0 1 {name=l60 lab=vdd12}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -100 0 0 {name=MIN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 -130 0 1 {name=l61 lab=codeb1}
C {devices/lab_pin.sym} 1980 -100 0 0 {name=l62 lab=code1}
C {devices/lab_pin.sym} 2020 -70 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 2020 -100 0 1 {name=l64 lab=vss}
T {bit 2} 2400 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -640 0 0 {name=MS2[3:0] l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 -610 0 1 {name=l65 lab=s2[3:0]}
C {devices/lab_pin.sym} 2380 -640 0 0 {name=l66 lab=codeb2}
C {devices/lab_pin.sym} 2420 -670 0 1 {name=l67 lab=vdd12}
C {devices/lab_pin.sym} 2420 -640 0 1 {name=l68 lab=vdd12}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -440 0 0 {name=MU2[3:0] l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 -410 0 1 {name=l69 lab=vtail}
C {devices/lab_pin.sym} 2380 -440 0 0 {name=l70 lab=idac}
C {devices/lab_pin.sym} 2420 -470 0 1 {name=l71 lab=s2[3:0]}
C {devices/lab_pin.sym} 2420 -440 0 1 {name=l72 lab=vdd12}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -240 0 0 {name=MIP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 -210 0 1 {name=l73 lab=codeb2}
C {devices/lab_pin.sym} 2380 -240 0 0 {name=l74 lab=code2}
C {devices/lab_pin.sym} 2420 -270 0 1 {name=l75 lab=vdd12}
C {devices/lab_pin.sym} 2420 -240 0 1 {name=l76 lab=vdd12}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -100 0 0 {name=MIN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 -130 0 1 {name=l77 lab=codeb2}
C {devices/lab_pin.sym} 2380 -100 0 0 {name=l78 lab=code2}
C {devices/lab_pin.sym} 2420 -70 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 2420 -100 0 1 {name=l80 lab=vss}
T {bit 3} 2800 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -640 0 0 {name=MS3[7:0] l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 -610 0 1 {name=l81 lab=s3[7:0]}
C {devices/lab_pin.sym} 2780 -640 0 0 {name=l82 lab=codeb3}
C {devices/lab_pin.sym} 2820 -670 0 1 {name=l83 lab=vdd12}
C {devices/lab_pin.sym} 2820 -640 0 1 {name=l84 lab=vdd12}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -440 0 0 {name=MU3[7:0] l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 -410 0 1 {name=l85 lab=vtail}
C {devices/lab_pin.sym} 2780 -440 0 0 {name=l86 lab=idac}
C {devices/lab_pin.sym} 2820 -470 0 1 {name=l87 lab=s3[7:0]}
C {devices/lab_pin.sym} 2820 -440 0 1 {name=l88 lab=vdd12}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -240 0 0 {name=MIP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 -210 0 1 {name=l89 lab=codeb3}
C {devices/lab_pin.sym} 2780 -240 0 0 {name=l90 lab=code3}
C {devices/lab_pin.sym} 2820 -270 0 1 {name=l91 lab=vdd12}
C {devices/lab_pin.sym} 2820 -240 0 1 {name=l92 lab=vdd12}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -100 0 0 {name=MIN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 -130 0 1 {name=l93 lab=codeb3}
C {devices/lab_pin.sym} 2780 -100 0 0 {name=l94 lab=code3}
C {devices/lab_pin.sym} 2820 -70 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 2820 -100 0 1 {name=l96 lab=vss}
T {bit 4} 3200 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -640 0 0 {name=MS4[15:0] l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3220 -610 0 1 {name=l97 lab=s4[15:0]}
C {devices/lab_pin.sym} 3180 -640 0 0 {name=l98 lab=codeb4}
C {devices/lab_pin.sym} 3220 -670 0 1 {name=l99 lab=vdd12}
C {devices/lab_pin.sym} 3220 -640 0 1 {name=l100 lab=vdd12}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -440 0 0 {name=MU4[15:0] l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3220 -410 0 1 {name=l101 lab=vtail}
C {devices/lab_pin.sym} 3180 -440 0 0 {name=l102 lab=idac}
C {devices/lab_pin.sym} 3220 -470 0 1 {name=l103 lab=s4[15:0]}
C {devices/lab_pin.sym} 3220 -440 0 1 {name=l104 lab=vdd12}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -240 0 0 {name=MIP4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3220 -210 0 1 {name=l105 lab=codeb4}
C {devices/lab_pin.sym} 3180 -240 0 0 {name=l106 lab=code4}
C {devices/lab_pin.sym} 3220 -270 0 1 {name=l107 lab=vdd12}
C {devices/lab_pin.sym} 3220 -240 0 1 {name=l108 lab=vdd12}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 -100 0 0 {name=MIN4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3220 -130 0 1 {name=l109 lab=codeb4}
C {devices/lab_pin.sym} 3180 -100 0 0 {name=l110 lab=code4}
C {devices/lab_pin.sym} 3220 -70 0 1 {name=l111 lab=vss}
C {devices/lab_pin.sym} 3220 -100 0 1 {name=l112 lab=vss}
T {code inverters: a low codeb turns the bit's source switches on} 1600 -20 0 0 0.2 0.2 {}
T {tail bias diode} 0 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=M9[1:0] l=3u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l113 lab=vtail}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l114 lab=vtail}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l115 lab=vss}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l116 lab=vss}
T {two tail units: an input tail carries five times the dac current, a cross tail 4.5 times} 40 -60 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 100 0 0 {name=C101 value=10f}
C {devices/lab_pin.sym} 0 70 0 1 {name=l117 lab=vtail}
C {devices/lab_pin.sym} 0 130 0 1 {name=l118 lab=vss}
T {wire} 20 90 0 0 0.2 0.2 {}
C {devices/capa.sym} 100 100 0 0 {name=C102 value=10f}
C {devices/lab_pin.sym} 100 70 0 1 {name=l119 lab=idac}
C {devices/lab_pin.sym} 100 130 0 1 {name=l120 lab=vss}
T {wire} 120 90 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 100 0 0 {name=C103 value=5f}
C {devices/lab_pin.sym} 200 70 0 1 {name=l121 lab=ifn}
C {devices/lab_pin.sym} 200 130 0 1 {name=l122 lab=vss}
T {wire} 220 90 0 0 0.2 0.2 {}
