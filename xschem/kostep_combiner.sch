v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 -600 0 0 {name=p1 lab=vdd12}
C {devices/iopin.sym} 0 -570 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 0 -540 0 0 {name=p3 lab=t1}
C {devices/ipin.sym} 0 -510 0 0 {name=p4 lab=t2}
C {devices/ipin.sym} 0 -480 0 0 {name=p5 lab=t3}
C {devices/ipin.sym} 0 -450 0 0 {name=p6 lab=d1}
C {devices/ipin.sym} 0 -420 0 0 {name=p7 lab=d2}
C {devices/ipin.sym} 0 -390 0 0 {name=p8 lab=d3}
C {devices/ipin.sym} 0 -360 0 0 {name=p9 lab=itap}
C {devices/opin.sym} 0 -330 0 0 {name=p10 lab=sum}
T {taps} 0 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 300 -600 0 0 {name=C1 model=cap_cmim w=21u l=21u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -630 0 1 {name=l1 lab=g1}
C {devices/lab_pin.sym} 300 -570 0 1 {name=l2 lab=t1}
T {21u x 21u, 660 fF: the gate gets 92% of the ring swing} 280 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 900 -600 0 0 {name=R1 w=0.5u l=2u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 -630 0 1 {name=l3 lab=g1}
C {devices/lab_pin.sym} 900 -570 0 1 {name=l4 lab=itap}
T {6.6k: 4.4 ns with the coupling cap, so the tap bias settles within the first 15 ns, and still far above the cap's 120 ohm at 2 GHz} 880 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -600 0 0 {name=M1 l=0.13u w=50u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 -600 0 0 {name=l5 lab=g1}
C {devices/lab_pin.sym} 1520 -630 0 1 {name=l6 lab=tapdrain}
C {devices/lab_pin.sym} 1520 -600 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 1520 -570 0 1 {name=l8 lab=vss}
T {w=50u l=0.13u: sigma(vt) near 2.8 mV in the kit's mismatch model, 51 fF on the ring node} 1480 -550 0 0 0.2 0.2 {}
C {devices/capa.sym} 2200 -600 0 0 {name=C21 value=2f}
C {devices/lab_pin.sym} 2200 -630 0 1 {name=l9 lab=g1}
C {devices/lab_pin.sym} 2200 -570 0 1 {name=l10 lab=vss}
T {wire} 2220 -610 0 0 0.2 0.2 {}
C {devices/capa.sym} 150 -600 0 0 {name=C31 value=2f}
C {devices/lab_pin.sym} 150 -630 0 1 {name=l11 lab=t1}
C {devices/lab_pin.sym} 150 -570 0 1 {name=l12 lab=vss}
T {wire} 170 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 -350 0 0 {name=C2 model=cap_cmim w=21u l=21u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -380 0 1 {name=l13 lab=g2}
C {devices/lab_pin.sym} 300 -320 0 1 {name=l14 lab=t2}
C {sg13g2_pr/rhigh.sym} 900 -350 0 0 {name=R2 w=0.5u l=2u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 -380 0 1 {name=l15 lab=g2}
C {devices/lab_pin.sym} 900 -320 0 1 {name=l16 lab=itap}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -350 0 0 {name=M2 l=0.13u w=50u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 -350 0 0 {name=l17 lab=g2}
C {devices/lab_pin.sym} 1520 -380 0 1 {name=l18 lab=tapdrain}
C {devices/lab_pin.sym} 1520 -350 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1520 -320 0 1 {name=l20 lab=vss}
C {devices/capa.sym} 2200 -350 0 0 {name=C22 value=2f}
C {devices/lab_pin.sym} 2200 -380 0 1 {name=l21 lab=g2}
C {devices/lab_pin.sym} 2200 -320 0 1 {name=l22 lab=vss}
T {wire} 2220 -360 0 0 0.2 0.2 {}
C {devices/capa.sym} 150 -350 0 0 {name=C32 value=2f}
C {devices/lab_pin.sym} 150 -380 0 1 {name=l23 lab=t2}
C {devices/lab_pin.sym} 150 -320 0 1 {name=l24 lab=vss}
T {wire} 170 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 -100 0 0 {name=C3 model=cap_cmim w=21u l=21u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -130 0 1 {name=l25 lab=g3}
C {devices/lab_pin.sym} 300 -70 0 1 {name=l26 lab=t3}
C {sg13g2_pr/rhigh.sym} 900 -100 0 0 {name=R3 w=0.5u l=2u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 -130 0 1 {name=l27 lab=g3}
C {devices/lab_pin.sym} 900 -70 0 1 {name=l28 lab=itap}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -100 0 0 {name=M3 l=0.13u w=50u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 -100 0 0 {name=l29 lab=g3}
C {devices/lab_pin.sym} 1520 -130 0 1 {name=l30 lab=tapdrain}
C {devices/lab_pin.sym} 1520 -100 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1520 -70 0 1 {name=l32 lab=vss}
C {devices/capa.sym} 2200 -100 0 0 {name=C23 value=2f}
C {devices/lab_pin.sym} 2200 -130 0 1 {name=l33 lab=g3}
C {devices/lab_pin.sym} 2200 -70 0 1 {name=l34 lab=vss}
T {wire} 2220 -110 0 0 0.2 0.2 {}
C {devices/capa.sym} 150 -100 0 0 {name=C33 value=2f}
C {devices/lab_pin.sym} 150 -130 0 1 {name=l35 lab=t3}
C {devices/lab_pin.sym} 150 -70 0 1 {name=l36 lab=vss}
T {wire} 170 -110 0 0 0.2 0.2 {}
T {dummy taps} 2400 -700 0 0 0.3 0.3 {}
T {same parts as the taps, so every ring node sees the same load} 2400 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2700 -600 0 0 {name=C4 model=cap_cmim w=21u l=21u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2700 -630 0 1 {name=l37 lab=g4}
C {devices/lab_pin.sym} 2700 -570 0 1 {name=l38 lab=d1}
C {sg13g2_pr/rhigh.sym} 3300 -600 0 0 {name=R4 w=0.5u l=2u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3300 -630 0 1 {name=l39 lab=g4}
C {devices/lab_pin.sym} 3300 -570 0 1 {name=l40 lab=itap}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 -600 0 0 {name=M4 l=0.13u w=50u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3880 -600 0 0 {name=l41 lab=g4}
C {devices/lab_pin.sym} 3920 -630 0 1 {name=l42 lab=dummydrain}
C {devices/lab_pin.sym} 3920 -600 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 3920 -570 0 1 {name=l44 lab=vss}
C {devices/capa.sym} 4600 -600 0 0 {name=C24 value=2f}
C {devices/lab_pin.sym} 4600 -630 0 1 {name=l45 lab=g4}
C {devices/lab_pin.sym} 4600 -570 0 1 {name=l46 lab=vss}
T {wire} 4620 -610 0 0 0.2 0.2 {}
C {devices/capa.sym} 2550 -600 0 0 {name=C34 value=2f}
C {devices/lab_pin.sym} 2550 -630 0 1 {name=l47 lab=d1}
C {devices/lab_pin.sym} 2550 -570 0 1 {name=l48 lab=vss}
T {wire} 2570 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2700 -350 0 0 {name=C5 model=cap_cmim w=21u l=21u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2700 -380 0 1 {name=l49 lab=g5}
C {devices/lab_pin.sym} 2700 -320 0 1 {name=l50 lab=d2}
C {sg13g2_pr/rhigh.sym} 3300 -350 0 0 {name=R5 w=0.5u l=2u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3300 -380 0 1 {name=l51 lab=g5}
C {devices/lab_pin.sym} 3300 -320 0 1 {name=l52 lab=itap}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 -350 0 0 {name=M5 l=0.13u w=50u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3880 -350 0 0 {name=l53 lab=g5}
C {devices/lab_pin.sym} 3920 -380 0 1 {name=l54 lab=dummydrain}
C {devices/lab_pin.sym} 3920 -350 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 3920 -320 0 1 {name=l56 lab=vss}
C {devices/capa.sym} 4600 -350 0 0 {name=C25 value=2f}
C {devices/lab_pin.sym} 4600 -380 0 1 {name=l57 lab=g5}
C {devices/lab_pin.sym} 4600 -320 0 1 {name=l58 lab=vss}
T {wire} 4620 -360 0 0 0.2 0.2 {}
C {devices/capa.sym} 2550 -350 0 0 {name=C35 value=2f}
C {devices/lab_pin.sym} 2550 -380 0 1 {name=l59 lab=d2}
C {devices/lab_pin.sym} 2550 -320 0 1 {name=l60 lab=vss}
T {wire} 2570 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2700 -100 0 0 {name=C6 model=cap_cmim w=21u l=21u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2700 -130 0 1 {name=l61 lab=g6}
C {devices/lab_pin.sym} 2700 -70 0 1 {name=l62 lab=d3}
C {sg13g2_pr/rhigh.sym} 3300 -100 0 0 {name=R6 w=0.5u l=2u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3300 -130 0 1 {name=l63 lab=g6}
C {devices/lab_pin.sym} 3300 -70 0 1 {name=l64 lab=itap}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 -100 0 0 {name=M6 l=0.13u w=50u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3880 -100 0 0 {name=l65 lab=g6}
C {devices/lab_pin.sym} 3920 -130 0 1 {name=l66 lab=dummydrain}
C {devices/lab_pin.sym} 3920 -100 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 3920 -70 0 1 {name=l68 lab=vss}
C {devices/capa.sym} 4600 -100 0 0 {name=C26 value=2f}
C {devices/lab_pin.sym} 4600 -130 0 1 {name=l69 lab=g6}
C {devices/lab_pin.sym} 4600 -70 0 1 {name=l70 lab=vss}
T {wire} 4620 -110 0 0 0.2 0.2 {}
C {devices/capa.sym} 2550 -100 0 0 {name=C36 value=2f}
C {devices/lab_pin.sym} 2550 -130 0 1 {name=l71 lab=d3}
C {devices/lab_pin.sym} 2550 -70 0 1 {name=l72 lab=vss}
T {wire} 2570 -110 0 0 0.2 0.2 {}
T {summing cascode and load} 0 200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 300 0 0 {name=M7 l=0.13u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 300 300 0 0 {name=l73 lab=vcas}
C {devices/lab_pin.sym} 340 270 0 1 {name=l74 lab=sum}
C {devices/lab_pin.sym} 340 300 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 340 330 0 1 {name=l76 lab=tapdrain}
T {w=30u: a wider cascode lowers the tap drains' impedance but loads the summing node more} 300 350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 300 0 0 {name=R7 w=2u l=5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1000 270 0 1 {name=l77 lab=vdd12}
C {devices/lab_pin.sym} 1000 330 0 1 {name=l78 lab=sum}
T {680 ohm: 0.3 V drop at the taps' 0.45 mA} 980 350 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 300 0 0 {name=C41 value=8f}
C {devices/lab_pin.sym} 1800 270 0 1 {name=l79 lab=sum}
C {devices/lab_pin.sym} 1800 330 0 1 {name=l80 lab=vss}
T {wire} 1820 290 0 0 0.2 0.2 {}
C {devices/capa.sym} 2200 300 0 0 {name=C42 value=5f}
C {devices/lab_pin.sym} 2200 270 0 1 {name=l81 lab=tapdrain}
C {devices/lab_pin.sym} 2200 330 0 1 {name=l82 lab=vss}
T {wire} 2220 290 0 0 0.2 0.2 {}
T {dummy cascode and load} 2400 200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2720 300 0 0 {name=M8 l=0.13u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2700 300 0 0 {name=l83 lab=vcas}
C {devices/lab_pin.sym} 2740 270 0 1 {name=l84 lab=dummy}
C {devices/lab_pin.sym} 2740 300 0 1 {name=l85 lab=vss}
C {devices/lab_pin.sym} 2740 330 0 1 {name=l86 lab=dummydrain}
C {sg13g2_pr/rppd.sym} 3400 300 0 0 {name=R8 w=2u l=5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3400 270 0 1 {name=l87 lab=vdd12}
C {devices/lab_pin.sym} 3400 330 0 1 {name=l88 lab=dummy}
C {devices/capa.sym} 4200 300 0 0 {name=C43 value=8f}
C {devices/lab_pin.sym} 4200 270 0 1 {name=l89 lab=dummy}
C {devices/lab_pin.sym} 4200 330 0 1 {name=l90 lab=vss}
T {wire} 4220 290 0 0 0.2 0.2 {}
C {devices/capa.sym} 4600 300 0 0 {name=C44 value=5f}
C {devices/lab_pin.sym} 4600 270 0 1 {name=l91 lab=dummydrain}
C {devices/lab_pin.sym} 4600 330 0 1 {name=l92 lab=vss}
T {wire} 4620 290 0 0 0.2 0.2 {}
T {cascode gate} 0 600 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 300 700 0 0 {name=R9 w=0.5u l=1.4u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 670 0 1 {name=l93 lab=vdd12}
C {devices/lab_pin.sym} 300 730 0 1 {name=l94 lab=vcas}
C {sg13g2_pr/rhigh.sym} 900 700 0 0 {name=R10 w=0.5u l=7.5u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 670 0 1 {name=l95 lab=vcas}
C {devices/lab_pin.sym} 900 730 0 1 {name=l96 lab=vss}
T {divider to 1.0 V at 41 uA} 280 750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 700 0 0 {name=C7 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 670 0 1 {name=l97 lab=vcas}
C {devices/lab_pin.sym} 1500 730 0 1 {name=l98 lab=vss}
C {devices/capa.sym} 2200 700 0 0 {name=C45 value=5f}
C {devices/lab_pin.sym} 2200 670 0 1 {name=l99 lab=vcas}
C {devices/lab_pin.sym} 2200 730 0 1 {name=l100 lab=vss}
T {wire} 2220 690 0 0 0.2 0.2 {}
T {tap bias} 0 900 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1000 0 0 {name=M9 l=0.13u w=35u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 300 1000 0 0 {name=l101 lab=itap}
C {devices/lab_pin.sym} 340 970 0 1 {name=l102 lab=itap}
C {devices/lab_pin.sym} 340 1000 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 340 1030 0 1 {name=l104 lab=vss}
T {seven of the taps' 5 um fingers: taps idle at 29 uA (0.37 V at tt), the least mismatch leak of the biases tried} 300 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 1000 0 0 {name=C8 model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 970 0 1 {name=l105 lab=itap}
C {devices/lab_pin.sym} 1500 1030 0 1 {name=l106 lab=vss}
T {keeps the ring-frequency residue off the shared gate bias} 1480 1050 0 0 0.2 0.2 {}
C {devices/capa.sym} 2200 1000 0 0 {name=C46 value=5f}
C {devices/lab_pin.sym} 2200 970 0 1 {name=l107 lab=itap}
C {devices/lab_pin.sym} 2200 1030 0 1 {name=l108 lab=vss}
T {wire} 2220 990 0 0 0.2 0.2 {}
