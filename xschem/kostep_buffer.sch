v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by xschem/gen/buffer.py, so edit the script and run it again} -400 -1100 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -1000 0 0 {name=p1 lab=vdd12d}
C {devices/iopin.sym} -400 -970 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -940 0 0 {name=p3 lab=sum}
C {devices/ipin.sym} -400 -910 0 0 {name=p4 lab=dummy}
C {devices/ipin.sym} -400 -880 0 0 {name=p5 lab=ibuf}
C {devices/opin.sym} -400 -850 0 0 {name=p6 lab=out}
T {bias} 0 -1100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -1000 0 0 {name=M1 l=0.13u w=0.39u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -1030 0 1 {name=l1 lab=ibuf}
C {devices/lab_pin.sym} -20 -1000 0 0 {name=l2 lab=ibuf}
C {devices/lab_pin.sym} 20 -970 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 -1000 0 1 {name=l4 lab=vss}
T {51 uA/um in every stage, fast enough for gain at 6 GHz} 60 -1020 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 400 -1000 0 0 {name=C1 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -1030 0 1 {name=l5 lab=ibuf}
C {devices/lab_pin.sym} 400 -970 0 1 {name=l6 lab=vss}
C {devices/capa.sym} 800 -1000 0 0 {name=C30 value=3f}
C {devices/lab_pin.sym} 800 -1030 0 1 {name=l7 lab=ibuf}
C {devices/lab_pin.sym} 800 -970 0 1 {name=l8 lab=vss}
T {wire} 820 -1010 0 0 0.15 0.15 {}
T {supply filter for the first three stages} 0 -850 0 0 0.3 0.3 {}
T {divider current on vdd12d would reach out through the gain of the later stages} 0 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 -850 0 0 {name=R1 w=10u l=1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 -880 0 1 {name=l9 lab=vdd12d}
C {devices/lab_pin.sym} 800 -820 0 1 {name=l10 lab=vfilter}
T {26 ohm, a 40 mV drop} 830 -860 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1200 -850 0 0 {name=C2 model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -880 0 1 {name=l11 lab=vfilter}
C {devices/lab_pin.sym} 1200 -820 0 1 {name=l12 lab=vss}
T {9.6 pF in all, a corner near 640 MHz} 1230 -860 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1600 -850 0 0 {name=C3 model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 -880 0 1 {name=l13 lab=vfilter}
C {devices/lab_pin.sym} 1600 -820 0 1 {name=l14 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2000 -850 0 0 {name=C4 model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 -880 0 1 {name=l15 lab=vfilter}
C {devices/lab_pin.sym} 2000 -820 0 1 {name=l16 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2400 -850 0 0 {name=C5 model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 -880 0 1 {name=l17 lab=vfilter}
C {devices/lab_pin.sym} 2400 -820 0 1 {name=l18 lab=vss}
C {devices/capa.sym} 2800 -850 0 0 {name=C31 value=5f}
C {devices/lab_pin.sym} 2800 -880 0 1 {name=l19 lab=vfilter}
C {devices/lab_pin.sym} 2800 -820 0 1 {name=l20 lab=vss}
T {wire} 2820 -860 0 0 0.15 0.15 {}
T {five common-source stages coupled through high-pass networks} 0 -700 0 0 0.3 0.3 {}
T {each gate resistor returns to its own filtered bias, so that the stages cannot loop through ibuf} 0 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -560 0 0 {name=C11 model=cap_cmim w=15u l=15u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -590 0 1 {name=l21 lab=gate1}
C {devices/lab_pin.sym} 0 -530 0 1 {name=l22 lab=sum}
T {0.34 pF and 5 kohm: 1.9 ns, so that a step at the summing node is gone before the ring settles} 30 -570 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 200 -560 0 0 {name=R11 w=0.5u l=1.9u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 -590 0 1 {name=l23 lab=gate1}
C {devices/lab_pin.sym} 200 -530 0 1 {name=l24 lab=bias1}
C {sg13g2_pr/rhigh.sym} 200 -400 0 0 {name=R21 w=0.5u l=8u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 -430 0 1 {name=l25 lab=bias1}
C {devices/lab_pin.sym} 200 -370 0 1 {name=l26 lab=ibuf}
T {26 kohm with 0.6 pF: 16 ns} 230 -410 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 400 -400 0 0 {name=C21 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -430 0 1 {name=l27 lab=bias1}
C {devices/lab_pin.sym} 400 -370 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -240 0 0 {name=M11 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l29 lab=drain1}
C {devices/lab_pin.sym} -20 -240 0 0 {name=l30 lab=gate1}
C {devices/lab_pin.sym} 20 -210 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 20 -240 0 1 {name=l32 lab=vss}
T {narrow, to keep capacitance off the summing node} 60 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 400 -240 0 0 {name=R31 w=2u l=4.65u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 -270 0 1 {name=l33 lab=vfilter}
C {devices/lab_pin.sym} 400 -210 0 1 {name=l34 lab=drain1}
C {devices/capa.sym} 200 -100 0 0 {name=C41 value=2f}
C {devices/lab_pin.sym} 200 -130 0 1 {name=l35 lab=gate1}
C {devices/lab_pin.sym} 200 -70 0 1 {name=l36 lab=vss}
T {wire} 220 -110 0 0 0.15 0.15 {}
C {devices/capa.sym} 400 -100 0 0 {name=C51 value=4f}
C {devices/lab_pin.sym} 400 -130 0 1 {name=l37 lab=drain1}
C {devices/lab_pin.sym} 400 -70 0 1 {name=l38 lab=vss}
T {wire} 420 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 800 -560 0 0 {name=C12 model=cap_cmim w=15u l=15u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -590 0 1 {name=l39 lab=gate2}
C {devices/lab_pin.sym} 800 -530 0 1 {name=l40 lab=drain1}
C {sg13g2_pr/rhigh.sym} 1000 -560 0 0 {name=R12 w=0.5u l=1.9u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1000 -590 0 1 {name=l41 lab=gate2}
C {devices/lab_pin.sym} 1000 -530 0 1 {name=l42 lab=bias2}
C {sg13g2_pr/rhigh.sym} 1000 -400 0 0 {name=R22 w=0.5u l=8u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1000 -430 0 1 {name=l43 lab=bias2}
C {devices/lab_pin.sym} 1000 -370 0 1 {name=l44 lab=ibuf}
C {sg13g2_pr/cap_cmim.sym} 1200 -400 0 0 {name=C22 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -430 0 1 {name=l45 lab=bias2}
C {devices/lab_pin.sym} 1200 -370 0 1 {name=l46 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -240 0 0 {name=M12 l=0.13u w=14.4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -270 0 1 {name=l47 lab=drain2}
C {devices/lab_pin.sym} 780 -240 0 0 {name=l48 lab=gate2}
C {devices/lab_pin.sym} 820 -210 0 1 {name=l49 lab=vss}
C {devices/lab_pin.sym} 820 -240 0 1 {name=l50 lab=vss}
T {widths and loads from a search for gain at 6 GHz within the current budget} 860 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1200 -240 0 0 {name=R32 w=2u l=3.08u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 -270 0 1 {name=l51 lab=vfilter}
C {devices/lab_pin.sym} 1200 -210 0 1 {name=l52 lab=drain2}
C {devices/capa.sym} 1000 -100 0 0 {name=C42 value=2f}
C {devices/lab_pin.sym} 1000 -130 0 1 {name=l53 lab=gate2}
C {devices/lab_pin.sym} 1000 -70 0 1 {name=l54 lab=vss}
T {wire} 1020 -110 0 0 0.15 0.15 {}
C {devices/capa.sym} 1200 -100 0 0 {name=C52 value=4f}
C {devices/lab_pin.sym} 1200 -130 0 1 {name=l55 lab=drain2}
C {devices/lab_pin.sym} 1200 -70 0 1 {name=l56 lab=vss}
T {wire} 1220 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1600 -560 0 0 {name=C13 model=cap_cmim w=15u l=15u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 -590 0 1 {name=l57 lab=gate3}
C {devices/lab_pin.sym} 1600 -530 0 1 {name=l58 lab=drain2}
C {sg13g2_pr/rhigh.sym} 1800 -560 0 0 {name=R13 w=0.5u l=1.9u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1800 -590 0 1 {name=l59 lab=gate3}
C {devices/lab_pin.sym} 1800 -530 0 1 {name=l60 lab=bias3}
C {sg13g2_pr/rhigh.sym} 1800 -400 0 0 {name=R23 w=0.5u l=8u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1800 -430 0 1 {name=l61 lab=bias3}
C {devices/lab_pin.sym} 1800 -370 0 1 {name=l62 lab=ibuf}
C {sg13g2_pr/cap_cmim.sym} 2000 -400 0 0 {name=C23 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 -430 0 1 {name=l63 lab=bias3}
C {devices/lab_pin.sym} 2000 -370 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -240 0 0 {name=M13 l=0.13u w=14.4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -270 0 1 {name=l65 lab=drain3}
C {devices/lab_pin.sym} 1580 -240 0 0 {name=l66 lab=gate3}
C {devices/lab_pin.sym} 1620 -210 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 1620 -240 0 1 {name=l68 lab=vss}
C {sg13g2_pr/rppd.sym} 2000 -240 0 0 {name=R33 w=2u l=2.69u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2000 -270 0 1 {name=l69 lab=vfilter}
C {devices/lab_pin.sym} 2000 -210 0 1 {name=l70 lab=drain3}
C {devices/capa.sym} 1800 -100 0 0 {name=C43 value=2f}
C {devices/lab_pin.sym} 1800 -130 0 1 {name=l71 lab=gate3}
C {devices/lab_pin.sym} 1800 -70 0 1 {name=l72 lab=vss}
T {wire} 1820 -110 0 0 0.15 0.15 {}
C {devices/capa.sym} 2000 -100 0 0 {name=C53 value=4f}
C {devices/lab_pin.sym} 2000 -130 0 1 {name=l73 lab=drain3}
C {devices/lab_pin.sym} 2000 -70 0 1 {name=l74 lab=vss}
T {wire} 2020 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2400 -560 0 0 {name=C14 model=cap_cmim w=15u l=15u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 -590 0 1 {name=l75 lab=gate4}
C {devices/lab_pin.sym} 2400 -530 0 1 {name=l76 lab=drain3}
C {sg13g2_pr/rhigh.sym} 2600 -560 0 0 {name=R14 w=0.5u l=1.9u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2600 -590 0 1 {name=l77 lab=gate4}
C {devices/lab_pin.sym} 2600 -530 0 1 {name=l78 lab=bias4}
C {sg13g2_pr/rhigh.sym} 2600 -400 0 0 {name=R24 w=0.5u l=8u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2600 -430 0 1 {name=l79 lab=bias4}
C {devices/lab_pin.sym} 2600 -370 0 1 {name=l80 lab=ibuf}
C {sg13g2_pr/cap_cmim.sym} 2800 -400 0 0 {name=C24 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2800 -430 0 1 {name=l81 lab=bias4}
C {devices/lab_pin.sym} 2800 -370 0 1 {name=l82 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -240 0 0 {name=M14 l=0.13u w=14u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 -270 0 1 {name=l83 lab=drain4}
C {devices/lab_pin.sym} 2380 -240 0 0 {name=l84 lab=gate4}
C {devices/lab_pin.sym} 2420 -210 0 1 {name=l85 lab=vss}
C {devices/lab_pin.sym} 2420 -240 0 1 {name=l86 lab=vss}
C {sg13g2_pr/rppd.sym} 2800 -240 0 0 {name=R34 w=2u l=2.82u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2800 -270 0 1 {name=l87 lab=vdd12d}
C {devices/lab_pin.sym} 2800 -210 0 1 {name=l88 lab=drain4}
C {devices/capa.sym} 2600 -100 0 0 {name=C44 value=2f}
C {devices/lab_pin.sym} 2600 -130 0 1 {name=l89 lab=gate4}
C {devices/lab_pin.sym} 2600 -70 0 1 {name=l90 lab=vss}
T {wire} 2620 -110 0 0 0.15 0.15 {}
C {devices/capa.sym} 2800 -100 0 0 {name=C54 value=4f}
C {devices/lab_pin.sym} 2800 -130 0 1 {name=l91 lab=drain4}
C {devices/lab_pin.sym} 2800 -70 0 1 {name=l92 lab=vss}
T {wire} 2820 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 3200 -560 0 0 {name=C15 model=cap_cmim w=15u l=15u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3200 -590 0 1 {name=l93 lab=gate5}
C {devices/lab_pin.sym} 3200 -530 0 1 {name=l94 lab=drain4}
C {sg13g2_pr/rhigh.sym} 3400 -560 0 0 {name=R15 w=0.5u l=1.9u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3400 -590 0 1 {name=l95 lab=gate5}
C {devices/lab_pin.sym} 3400 -530 0 1 {name=l96 lab=bias5}
C {sg13g2_pr/rhigh.sym} 3400 -400 0 0 {name=R25 w=0.5u l=8u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3400 -430 0 1 {name=l97 lab=bias5}
C {devices/lab_pin.sym} 3400 -370 0 1 {name=l98 lab=ibuf}
C {sg13g2_pr/cap_cmim.sym} 3600 -400 0 0 {name=C25 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3600 -430 0 1 {name=l99 lab=bias5}
C {devices/lab_pin.sym} 3600 -370 0 1 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 -240 0 0 {name=M15 l=0.13u w=15u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3220 -270 0 1 {name=l101 lab=out}
C {devices/lab_pin.sym} 3180 -240 0 0 {name=l102 lab=gate5}
C {devices/lab_pin.sym} 3220 -210 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 3220 -240 0 1 {name=l104 lab=vss}
C {sg13g2_pr/rppd.sym} 3600 -240 0 0 {name=R35 w=2u l=2.31u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3600 -270 0 1 {name=l105 lab=vdd12d}
C {devices/lab_pin.sym} 3600 -210 0 1 {name=l106 lab=out}
C {devices/capa.sym} 3400 -100 0 0 {name=C45 value=2f}
C {devices/lab_pin.sym} 3400 -130 0 1 {name=l107 lab=gate5}
C {devices/lab_pin.sym} 3400 -70 0 1 {name=l108 lab=vss}
T {wire} 3420 -110 0 0 0.15 0.15 {}
C {devices/capa.sym} 3600 -100 0 0 {name=C55 value=4f}
C {devices/lab_pin.sym} 3600 -130 0 1 {name=l109 lab=out}
C {devices/lab_pin.sym} 3600 -70 0 1 {name=l110 lab=vss}
T {wire} 3620 -110 0 0 0.15 0.15 {}
