v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -1000 0 0 {name=p1 lab=vdd12}
C {devices/iopin.sym} -400 -970 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -940 0 0 {name=p3 lab=iref}
C {devices/ipin.sym} -400 -910 0 0 {name=p4 lab=ifine}
C {devices/opin.sym} -400 -880 0 0 {name=p5 lab=ildo}
C {devices/opin.sym} -400 -850 0 0 {name=p6 lab=idac}
C {devices/opin.sym} -400 -820 0 0 {name=p7 lab=ifn}
C {devices/opin.sym} -400 -790 0 0 {name=p8 lab=irep}
C {devices/opin.sym} -400 -760 0 0 {name=p9 lab=itap}
C {devices/opin.sym} -400 -730 0 0 {name=p10 lab=ibuf}
T {iref mirror on vss only} 0 -760 0 0 0.3 0.3 {}
T {hv devices, so the regulator's tail current needs no vdd12} 0 -730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -600 0 0 {name=M1 l=3u w=24u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -630 0 1 {name=l1 lab=iref}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l2 lab=iref}
C {devices/lab_pin.sym} 20 -570 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 -600 0 1 {name=l4 lab=vss}
T {24u/3u: ildo within -3% at 0.3 V and +8% at 3.6 V} 40 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -600 0 0 {name=M2[9:0] l=3u w=24u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -630 0 1 {name=l5 lab=ildo}
C {devices/lab_pin.sym} 380 -600 0 0 {name=l6 lab=iref}
C {devices/lab_pin.sym} 420 -570 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 420 -600 0 1 {name=l8 lab=vss}
T {ten units, 200 uA} 440 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -600 0 0 {name=M3 l=3u w=24u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -630 0 1 {name=l9 lab=pd}
C {devices/lab_pin.sym} 780 -600 0 0 {name=l10 lab=iref}
C {devices/lab_pin.sym} 820 -570 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 820 -600 0 1 {name=l12 lab=vss}
T {sources from vdd12} 0 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M4 l=2u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l13 lab=pd}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l14 lab=pd}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l15 lab=vdd12}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l16 lab=vdd12}
T {l=2u: outputs hold to 0.9 V} 40 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=M5 l=2u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l17 lab=irep}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l18 lab=pd}
C {devices/lab_pin.sym} 420 -330 0 1 {name=l19 lab=vdd12}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l20 lab=vdd12}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=M6 l=2u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -270 0 1 {name=l21 lab=itap}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l22 lab=pd}
C {devices/lab_pin.sym} 820 -330 0 1 {name=l23 lab=vdd12}
C {devices/lab_pin.sym} 820 -300 0 1 {name=l24 lab=vdd12}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -300 0 0 {name=M7 l=2u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -270 0 1 {name=l25 lab=ibuf}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l26 lab=pd}
C {devices/lab_pin.sym} 1220 -330 0 1 {name=l27 lab=vdd12}
C {devices/lab_pin.sym} 1220 -300 0 1 {name=l28 lab=vdd12}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -300 0 0 {name=M8 l=2u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -270 0 1 {name=l29 lab=nd}
C {devices/lab_pin.sym} 1580 -300 0 0 {name=l30 lab=pd}
C {devices/lab_pin.sym} 1620 -330 0 1 {name=l31 lab=vdd12}
C {devices/lab_pin.sym} 1620 -300 0 1 {name=l32 lab=vdd12}
T {sinks for the dac} 0 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M9 l=4u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l33 lab=nd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l34 lab=nd}
C {devices/lab_pin.sym} 20 30 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l36 lab=vss}
T {l=4u: out of weak inversion, so drain voltage moves the copy little} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M10 l=4u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l37 lab=idac}
C {devices/lab_pin.sym} 380 0 0 0 {name=l38 lab=nd}
C {devices/lab_pin.sym} 420 30 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 420 0 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M11 l=4u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l41 lab=ifine}
C {devices/lab_pin.sym} 780 0 0 0 {name=l42 lab=ifine}
C {devices/lab_pin.sym} 820 30 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 820 0 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M12 l=4u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l45 lab=ifn}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l46 lab=ifine}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l48 lab=vss}
C {devices/capa.sym} 0 200 0 0 {name=C101 value=5f}
C {devices/lab_pin.sym} 0 170 0 1 {name=l49 lab=iref}
C {devices/lab_pin.sym} 0 230 0 1 {name=l50 lab=vss}
T {wire} 20 190 0 0 0.2 0.2 {}
C {devices/capa.sym} 100 200 0 0 {name=C102 value=5f}
C {devices/lab_pin.sym} 100 170 0 1 {name=l51 lab=pd}
C {devices/lab_pin.sym} 100 230 0 1 {name=l52 lab=vss}
T {wire} 120 190 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 200 0 0 {name=C103 value=3f}
C {devices/lab_pin.sym} 200 170 0 1 {name=l53 lab=nd}
C {devices/lab_pin.sym} 200 230 0 1 {name=l54 lab=vss}
T {wire} 220 190 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 200 0 0 {name=C104 value=3f}
C {devices/lab_pin.sym} 300 170 0 1 {name=l55 lab=ifine}
C {devices/lab_pin.sym} 300 230 0 1 {name=l56 lab=vss}
T {wire} 320 190 0 0 0.2 0.2 {}
