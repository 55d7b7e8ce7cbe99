v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by xschem/gen/combiner.py, so edit the script and run it again} -400 -1100 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -1000 0 0 {name=p1 lab=vdd12}
C {devices/iopin.sym} -400 -970 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -940 0 0 {name=p3 lab=t1}
C {devices/ipin.sym} -400 -910 0 0 {name=p4 lab=t2}
C {devices/ipin.sym} -400 -880 0 0 {name=p5 lab=t3}
C {devices/ipin.sym} -400 -850 0 0 {name=p6 lab=d1}
C {devices/ipin.sym} -400 -820 0 0 {name=p7 lab=d2}
C {devices/ipin.sym} -400 -790 0 0 {name=p8 lab=d3}
C {devices/ipin.sym} -400 -760 0 0 {name=p9 lab=itap}
C {devices/opin.sym} -400 -730 0 0 {name=p10 lab=sum}
C {devices/opin.sym} -400 -700 0 0 {name=p11 lab=dummy}
C {devices/opin.sym} -400 -670 0 0 {name=p12 lab=tg1}
C {devices/opin.sym} -400 -640 0 0 {name=p13 lab=dg1}
C {devices/opin.sym} -400 -610 0 0 {name=p14 lab=tg2}
C {devices/opin.sym} -400 -580 0 0 {name=p15 lab=dg2}
C {devices/opin.sym} -400 -550 0 0 {name=p16 lab=tg3}
C {devices/opin.sym} -400 -520 0 0 {name=p17 lab=dg3}
T {bias} 0 -1100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -1000 0 0 {name=M1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -1030 0 1 {name=l1 lab=itap}
C {devices/lab_pin.sym} -20 -1000 0 0 {name=l2 lab=itap}
C {devices/lab_pin.sym} 20 -970 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 -1000 0 1 {name=l4 lab=vss}
T {unit of the follower sinks} 60 -1020 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -1000 0 0 {name=M2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -1030 0 1 {name=l5 lab=pdiode}
C {devices/lab_pin.sym} 380 -1000 0 0 {name=l6 lab=itap}
C {devices/lab_pin.sym} 420 -970 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 420 -1000 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -1000 0 0 {name=M3 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -1030 0 1 {name=l9 lab=vdd12}
C {devices/lab_pin.sym} 780 -1000 0 0 {name=l10 lab=pdiode}
C {devices/lab_pin.sym} 820 -970 0 1 {name=l11 lab=pdiode}
C {devices/lab_pin.sym} 820 -1000 0 1 {name=l12 lab=vdd12}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -1000 0 0 {name=M4 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -1030 0 1 {name=l13 lab=vdd12}
C {devices/lab_pin.sym} 1180 -1000 0 0 {name=l14 lab=pdiode}
C {devices/lab_pin.sym} 1220 -970 0 1 {name=l15 lab=vbt}
C {devices/lab_pin.sym} 1220 -1000 0 1 {name=l16 lab=vdd12}
T {one unit of M3: the taps idle at 20 uA, where the extracted ring's summing node leaks the least fundamental} 1260 -1020 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -1000 0 0 {name=M5 l=0.2u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -1030 0 1 {name=l17 lab=vbt}
C {devices/lab_pin.sym} 1580 -1000 0 0 {name=l18 lab=vbt}
C {devices/lab_pin.sym} 1620 -970 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1620 -1000 0 1 {name=l20 lab=vss}
T {one exact copy of the tap} 1660 -1020 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2400 -1000 0 0 {name=C1 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 -1030 0 1 {name=l21 lab=vbt}
C {devices/lab_pin.sym} 2400 -970 0 1 {name=l22 lab=vss}
T {1 pF keeps ring-frequency residue off the tap bias} 2430 -1010 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 2800 -1000 0 0 {name=R1 w=0.5u l=1.54u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2800 -1030 0 1 {name=l23 lab=vdd12}
C {devices/lab_pin.sym} 2800 -970 0 1 {name=l24 lab=vcas}
C {sg13g2_pr/rhigh.sym} 2800 -880 0 0 {name=R2 w=0.5u l=7.7u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2800 -910 0 1 {name=l25 lab=vcas}
C {devices/lab_pin.sym} 2800 -850 0 1 {name=l26 lab=vss}
T {cascode gate near 1.0 V} 2830 -890 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 3200 -1000 0 0 {name=C2 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3200 -1030 0 1 {name=l27 lab=vcas}
C {devices/lab_pin.sym} 3200 -970 0 1 {name=l28 lab=vss}
T {wire loads from the extracted core} 3600 -1100 0 0 0.3 0.3 {}
C {devices/capa.sym} 3600 -1000 0 0 {name=C40 value=90f}
C {devices/lab_pin.sym} 3600 -1030 0 1 {name=l29 lab=itap}
C {devices/lab_pin.sym} 3600 -970 0 1 {name=l30 lab=vss}
T {wire} 3620 -1010 0 0 0.15 0.15 {}
C {devices/capa.sym} 3700 -1000 0 0 {name=C41 value=75f}
C {devices/lab_pin.sym} 3700 -1030 0 1 {name=l31 lab=vbt}
C {devices/lab_pin.sym} 3700 -970 0 1 {name=l32 lab=vss}
T {wire} 3720 -1010 0 0 0.15 0.15 {}
C {devices/capa.sym} 3800 -1000 0 0 {name=C42 value=45f}
C {devices/lab_pin.sym} 3800 -1030 0 1 {name=l33 lab=vcas}
C {devices/lab_pin.sym} 3800 -970 0 1 {name=l34 lab=vss}
T {wire} 3820 -1010 0 0 0.15 0.15 {}
T {followers, one on each ring node} 0 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -600 0 0 {name=M10 l=0.13u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -630 0 1 {name=l35 lab=vdd12}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l36 lab=t1}
C {devices/lab_pin.sym} 20 -570 0 1 {name=l37 lab=f1}
C {devices/lab_pin.sym} 20 -600 0 1 {name=l38 lab=vss}
T {w=12u: 11 fF on the ring node with its wire, gain 0.67 at 300 uA} 60 -620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -440 0 0 {name=M20 l=0.5u w=15u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -470 0 1 {name=l39 lab=f1}
C {devices/lab_pin.sym} -20 -440 0 0 {name=l40 lab=itap}
C {devices/lab_pin.sym} 20 -410 0 1 {name=l41 lab=vss}
C {devices/lab_pin.sym} 20 -440 0 1 {name=l42 lab=vss}
T {300 uA, fifteen units of M1} 60 -460 0 0 0.15 0.15 {}
C {devices/capa.sym} 300 -600 0 0 {name=C50 value=2f}
C {devices/lab_pin.sym} 300 -630 0 1 {name=l43 lab=t1}
C {devices/lab_pin.sym} 300 -570 0 1 {name=l44 lab=vss}
T {wire} 320 -610 0 0 0.15 0.15 {}
C {devices/capa.sym} 300 -440 0 0 {name=C60 value=53f}
C {devices/lab_pin.sym} 300 -470 0 1 {name=l45 lab=f1}
C {devices/lab_pin.sym} 300 -410 0 1 {name=l46 lab=vss}
T {wire} 320 -450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -600 0 0 {name=M11 l=0.13u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -630 0 1 {name=l47 lab=vdd12}
C {devices/lab_pin.sym} 580 -600 0 0 {name=l48 lab=t2}
C {devices/lab_pin.sym} 620 -570 0 1 {name=l49 lab=f2}
C {devices/lab_pin.sym} 620 -600 0 1 {name=l50 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -440 0 0 {name=M21 l=0.5u w=15u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -470 0 1 {name=l51 lab=f2}
C {devices/lab_pin.sym} 580 -440 0 0 {name=l52 lab=itap}
C {devices/lab_pin.sym} 620 -410 0 1 {name=l53 lab=vss}
C {devices/lab_pin.sym} 620 -440 0 1 {name=l54 lab=vss}
C {devices/capa.sym} 900 -600 0 0 {name=C51 value=2f}
C {devices/lab_pin.sym} 900 -630 0 1 {name=l55 lab=t2}
C {devices/lab_pin.sym} 900 -570 0 1 {name=l56 lab=vss}
T {wire} 920 -610 0 0 0.15 0.15 {}
C {devices/capa.sym} 900 -440 0 0 {name=C61 value=53f}
C {devices/lab_pin.sym} 900 -470 0 1 {name=l57 lab=f2}
C {devices/lab_pin.sym} 900 -410 0 1 {name=l58 lab=vss}
T {wire} 920 -450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -600 0 0 {name=M12 l=0.13u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -630 0 1 {name=l59 lab=vdd12}
C {devices/lab_pin.sym} 1180 -600 0 0 {name=l60 lab=t3}
C {devices/lab_pin.sym} 1220 -570 0 1 {name=l61 lab=f3}
C {devices/lab_pin.sym} 1220 -600 0 1 {name=l62 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -440 0 0 {name=M22 l=0.5u w=15u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -470 0 1 {name=l63 lab=f3}
C {devices/lab_pin.sym} 1180 -440 0 0 {name=l64 lab=itap}
C {devices/lab_pin.sym} 1220 -410 0 1 {name=l65 lab=vss}
C {devices/lab_pin.sym} 1220 -440 0 1 {name=l66 lab=vss}
C {devices/capa.sym} 1500 -600 0 0 {name=C52 value=2f}
C {devices/lab_pin.sym} 1500 -630 0 1 {name=l67 lab=t3}
C {devices/lab_pin.sym} 1500 -570 0 1 {name=l68 lab=vss}
T {wire} 1520 -610 0 0 0.15 0.15 {}
C {devices/capa.sym} 1500 -440 0 0 {name=C62 value=53f}
C {devices/lab_pin.sym} 1500 -470 0 1 {name=l69 lab=f3}
C {devices/lab_pin.sym} 1500 -410 0 1 {name=l70 lab=vss}
T {wire} 1520 -450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -600 0 0 {name=M13 l=0.13u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -630 0 1 {name=l71 lab=vdd12}
C {devices/lab_pin.sym} 1780 -600 0 0 {name=l72 lab=d1}
C {devices/lab_pin.sym} 1820 -570 0 1 {name=l73 lab=f4}
C {devices/lab_pin.sym} 1820 -600 0 1 {name=l74 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -440 0 0 {name=M23 l=0.5u w=15u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -470 0 1 {name=l75 lab=f4}
C {devices/lab_pin.sym} 1780 -440 0 0 {name=l76 lab=itap}
C {devices/lab_pin.sym} 1820 -410 0 1 {name=l77 lab=vss}
C {devices/lab_pin.sym} 1820 -440 0 1 {name=l78 lab=vss}
C {devices/capa.sym} 2100 -600 0 0 {name=C53 value=2f}
C {devices/lab_pin.sym} 2100 -630 0 1 {name=l79 lab=d1}
C {devices/lab_pin.sym} 2100 -570 0 1 {name=l80 lab=vss}
T {wire} 2120 -610 0 0 0.15 0.15 {}
C {devices/capa.sym} 2100 -440 0 0 {name=C63 value=53f}
C {devices/lab_pin.sym} 2100 -470 0 1 {name=l81 lab=f4}
C {devices/lab_pin.sym} 2100 -410 0 1 {name=l82 lab=vss}
T {wire} 2120 -450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -600 0 0 {name=M14 l=0.13u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 -630 0 1 {name=l83 lab=vdd12}
C {devices/lab_pin.sym} 2380 -600 0 0 {name=l84 lab=d2}
C {devices/lab_pin.sym} 2420 -570 0 1 {name=l85 lab=f5}
C {devices/lab_pin.sym} 2420 -600 0 1 {name=l86 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -440 0 0 {name=M24 l=0.5u w=15u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 -470 0 1 {name=l87 lab=f5}
C {devices/lab_pin.sym} 2380 -440 0 0 {name=l88 lab=itap}
C {devices/lab_pin.sym} 2420 -410 0 1 {name=l89 lab=vss}
C {devices/lab_pin.sym} 2420 -440 0 1 {name=l90 lab=vss}
C {devices/capa.sym} 2700 -600 0 0 {name=C54 value=2f}
C {devices/lab_pin.sym} 2700 -630 0 1 {name=l91 lab=d2}
C {devices/lab_pin.sym} 2700 -570 0 1 {name=l92 lab=vss}
T {wire} 2720 -610 0 0 0.15 0.15 {}
C {devices/capa.sym} 2700 -440 0 0 {name=C64 value=53f}
C {devices/lab_pin.sym} 2700 -470 0 1 {name=l93 lab=f5}
C {devices/lab_pin.sym} 2700 -410 0 1 {name=l94 lab=vss}
T {wire} 2720 -450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -600 0 0 {name=M15 l=0.13u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 -630 0 1 {name=l95 lab=vdd12}
C {devices/lab_pin.sym} 2980 -600 0 0 {name=l96 lab=d3}
C {devices/lab_pin.sym} 3020 -570 0 1 {name=l97 lab=f6}
C {devices/lab_pin.sym} 3020 -600 0 1 {name=l98 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -440 0 0 {name=M25 l=0.5u w=15u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 -470 0 1 {name=l99 lab=f6}
C {devices/lab_pin.sym} 2980 -440 0 0 {name=l100 lab=itap}
C {devices/lab_pin.sym} 3020 -410 0 1 {name=l101 lab=vss}
C {devices/lab_pin.sym} 3020 -440 0 1 {name=l102 lab=vss}
C {devices/capa.sym} 3300 -600 0 0 {name=C55 value=2f}
C {devices/lab_pin.sym} 3300 -630 0 1 {name=l103 lab=d3}
C {devices/lab_pin.sym} 3300 -570 0 1 {name=l104 lab=vss}
T {wire} 3320 -610 0 0 0.15 0.15 {}
C {devices/capa.sym} 3300 -440 0 0 {name=C65 value=53f}
C {devices/lab_pin.sym} 3300 -470 0 1 {name=l105 lab=f6}
C {devices/lab_pin.sym} 3300 -410 0 1 {name=l106 lab=vss}
T {wire} 3320 -450 0 0 0.15 0.15 {}
T {taps on t1 t2 t3, dummy taps on d1 d2 d3} 0 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 -100 0 0 {name=C10 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -130 0 1 {name=l107 lab=tg1}
C {devices/lab_pin.sym} 0 -70 0 1 {name=l108 lab=f1}
T {0.6 pF: the gate gets 88% of the follower swing} 30 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 200 -100 0 0 {name=R10 w=0.5u l=0.9u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 -130 0 1 {name=l109 lab=tg1}
C {devices/lab_pin.sym} 200 -70 0 1 {name=l110 lab=vbt}
T {about 3 kohm: 2 ns, so that the offset the ring's start leaves on each gate is gone within 10 ns} 230 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M30 l=0.2u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 1 {name=l111 lab=tapdrain}
C {devices/lab_pin.sym} -20 100 0 0 {name=l112 lab=tg1}
C {devices/lab_pin.sym} 20 130 0 1 {name=l113 lab=vss}
C {devices/lab_pin.sym} 20 100 0 1 {name=l114 lab=vss}
T {w=40u: wider taps give more third harmonic but lose it in the drain capacitance} 60 80 0 0 0.15 0.15 {}
C {devices/capa.sym} 300 100 0 0 {name=C70 value=19f}
C {devices/lab_pin.sym} 300 70 0 1 {name=l115 lab=tg1}
C {devices/lab_pin.sym} 300 130 0 1 {name=l116 lab=vss}
T {wire} 320 90 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 600 -100 0 0 {name=C11 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -130 0 1 {name=l117 lab=tg2}
C {devices/lab_pin.sym} 600 -70 0 1 {name=l118 lab=f2}
C {sg13g2_pr/rhigh.sym} 800 -100 0 0 {name=R11 w=0.5u l=0.9u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 -130 0 1 {name=l119 lab=tg2}
C {devices/lab_pin.sym} 800 -70 0 1 {name=l120 lab=vbt}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=M31 l=0.2u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 70 0 1 {name=l121 lab=tapdrain}
C {devices/lab_pin.sym} 580 100 0 0 {name=l122 lab=tg2}
C {devices/lab_pin.sym} 620 130 0 1 {name=l123 lab=vss}
C {devices/lab_pin.sym} 620 100 0 1 {name=l124 lab=vss}
C {devices/capa.sym} 900 100 0 0 {name=C71 value=19f}
C {devices/lab_pin.sym} 900 70 0 1 {name=l125 lab=tg2}
C {devices/lab_pin.sym} 900 130 0 1 {name=l126 lab=vss}
T {wire} 920 90 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1200 -100 0 0 {name=C12 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -130 0 1 {name=l127 lab=tg3}
C {devices/lab_pin.sym} 1200 -70 0 1 {name=l128 lab=f3}
C {sg13g2_pr/rhigh.sym} 1400 -100 0 0 {name=R12 w=0.5u l=0.9u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1400 -130 0 1 {name=l129 lab=tg3}
C {devices/lab_pin.sym} 1400 -70 0 1 {name=l130 lab=vbt}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=M32 l=0.2u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 70 0 1 {name=l131 lab=tapdrain}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l132 lab=tg3}
C {devices/lab_pin.sym} 1220 130 0 1 {name=l133 lab=vss}
C {devices/lab_pin.sym} 1220 100 0 1 {name=l134 lab=vss}
C {devices/capa.sym} 1500 100 0 0 {name=C72 value=19f}
C {devices/lab_pin.sym} 1500 70 0 1 {name=l135 lab=tg3}
C {devices/lab_pin.sym} 1500 130 0 1 {name=l136 lab=vss}
T {wire} 1520 90 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1800 -100 0 0 {name=C13 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -130 0 1 {name=l137 lab=dg1}
C {devices/lab_pin.sym} 1800 -70 0 1 {name=l138 lab=f4}
C {sg13g2_pr/rhigh.sym} 2000 -100 0 0 {name=R13 w=0.5u l=0.9u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2000 -130 0 1 {name=l139 lab=dg1}
C {devices/lab_pin.sym} 2000 -70 0 1 {name=l140 lab=vbt}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 100 0 0 {name=M33 l=0.2u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 70 0 1 {name=l141 lab=dummydrain}
C {devices/lab_pin.sym} 1780 100 0 0 {name=l142 lab=dg1}
C {devices/lab_pin.sym} 1820 130 0 1 {name=l143 lab=vss}
C {devices/lab_pin.sym} 1820 100 0 1 {name=l144 lab=vss}
C {devices/capa.sym} 2100 100 0 0 {name=C73 value=19f}
C {devices/lab_pin.sym} 2100 70 0 1 {name=l145 lab=dg1}
C {devices/lab_pin.sym} 2100 130 0 1 {name=l146 lab=vss}
T {wire} 2120 90 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2400 -100 0 0 {name=C14 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 -130 0 1 {name=l147 lab=dg2}
C {devices/lab_pin.sym} 2400 -70 0 1 {name=l148 lab=f5}
C {sg13g2_pr/rhigh.sym} 2600 -100 0 0 {name=R14 w=0.5u l=0.9u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2600 -130 0 1 {name=l149 lab=dg2}
C {devices/lab_pin.sym} 2600 -70 0 1 {name=l150 lab=vbt}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 100 0 0 {name=M34 l=0.2u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 70 0 1 {name=l151 lab=dummydrain}
C {devices/lab_pin.sym} 2380 100 0 0 {name=l152 lab=dg2}
C {devices/lab_pin.sym} 2420 130 0 1 {name=l153 lab=vss}
C {devices/lab_pin.sym} 2420 100 0 1 {name=l154 lab=vss}
C {devices/capa.sym} 2700 100 0 0 {name=C74 value=19f}
C {devices/lab_pin.sym} 2700 70 0 1 {name=l155 lab=dg2}
C {devices/lab_pin.sym} 2700 130 0 1 {name=l156 lab=vss}
T {wire} 2720 90 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 3000 -100 0 0 {name=C15 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3000 -130 0 1 {name=l157 lab=dg3}
C {devices/lab_pin.sym} 3000 -70 0 1 {name=l158 lab=f6}
C {sg13g2_pr/rhigh.sym} 3200 -100 0 0 {name=R15 w=0.5u l=0.9u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3200 -130 0 1 {name=l159 lab=dg3}
C {devices/lab_pin.sym} 3200 -70 0 1 {name=l160 lab=vbt}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 100 0 0 {name=M35 l=0.2u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 70 0 1 {name=l161 lab=dummydrain}
C {devices/lab_pin.sym} 2980 100 0 0 {name=l162 lab=dg3}
C {devices/lab_pin.sym} 3020 130 0 1 {name=l163 lab=vss}
C {devices/lab_pin.sym} 3020 100 0 1 {name=l164 lab=vss}
C {devices/capa.sym} 3300 100 0 0 {name=C75 value=19f}
C {devices/lab_pin.sym} 3300 70 0 1 {name=l165 lab=dg3}
C {devices/lab_pin.sym} 3300 130 0 1 {name=l166 lab=vss}
T {wire} 3320 90 0 0 0.15 0.15 {}
T {summing cascode and load} 0 400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=M40 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 1 {name=l167 lab=sum}
C {devices/lab_pin.sym} -20 500 0 0 {name=l168 lab=vcas}
C {devices/lab_pin.sym} 20 530 0 1 {name=l169 lab=tapdrain}
C {devices/lab_pin.sym} 20 500 0 1 {name=l170 lab=vss}
T {w=20u: low input impedance against the three tap drains, little load on sum} 60 480 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 800 500 0 0 {name=R21 w=2u l=6.15u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 470 0 1 {name=l171 lab=vdd12}
C {devices/lab_pin.sym} 800 530 0 1 {name=l172 lab=sum}
T {about 800 ohm, near the pole of the summing node at 6 GHz} 830 490 0 0 0.15 0.15 {}
C {devices/capa.sym} 1200 500 0 0 {name=C80 value=15f}
C {devices/lab_pin.sym} 1200 470 0 1 {name=l173 lab=sum}
C {devices/lab_pin.sym} 1200 530 0 1 {name=l174 lab=vss}
T {wire} 1220 490 0 0 0.15 0.15 {}
C {devices/capa.sym} 1300 500 0 0 {name=C81 value=61f}
C {devices/lab_pin.sym} 1300 470 0 1 {name=l175 lab=tapdrain}
C {devices/lab_pin.sym} 1300 530 0 1 {name=l176 lab=vss}
T {wire} 1320 490 0 0 0.15 0.15 {}
T {dummy cascode and load} 1800 400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 500 0 0 {name=M41 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 470 0 1 {name=l177 lab=dummy}
C {devices/lab_pin.sym} 1780 500 0 0 {name=l178 lab=vcas}
C {devices/lab_pin.sym} 1820 530 0 1 {name=l179 lab=dummydrain}
C {devices/lab_pin.sym} 1820 500 0 1 {name=l180 lab=vss}
C {sg13g2_pr/rppd.sym} 2600 500 0 0 {name=R23 w=2u l=6.15u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2600 470 0 1 {name=l181 lab=vdd12}
C {devices/lab_pin.sym} 2600 530 0 1 {name=l182 lab=dummy}
C {devices/capa.sym} 3000 500 0 0 {name=C82 value=15f}
C {devices/lab_pin.sym} 3000 470 0 1 {name=l183 lab=dummy}
C {devices/lab_pin.sym} 3000 530 0 1 {name=l184 lab=vss}
T {wire} 3020 490 0 0 0.15 0.15 {}
C {devices/capa.sym} 3100 500 0 0 {name=C83 value=61f}
C {devices/lab_pin.sym} 3100 470 0 1 {name=l185 lab=dummydrain}
C {devices/lab_pin.sym} 3100 530 0 1 {name=l186 lab=vss}
T {wire} 3120 490 0 0 0.15 0.15 {}
