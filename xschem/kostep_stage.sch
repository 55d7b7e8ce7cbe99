v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -1000 0 0 {name=p1 lab=vdd12}
C {devices/iopin.sym} -400 -970 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -940 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -400 -910 0 0 {name=p4 lab=inn}
C {devices/opin.sym} -400 -880 0 0 {name=p5 lab=outp}
C {devices/opin.sym} -400 -850 0 0 {name=p6 lab=outn}
C {devices/ipin.sym} -400 -820 0 0 {name=p7 lab=vtail}
C {devices/ipin.sym} -400 -790 0 0 {name=p8 lab=vbp}
T {triode loads} 0 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -440 0 0 {name=M3 l=0.2u w=24.9u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -410 0 1 {name=l1 lab=outn}
C {devices/lab_pin.sym} -20 -440 0 0 {name=l2 lab=vbp}
C {devices/lab_pin.sym} 20 -470 0 1 {name=l3 lab=vdd12}
C {devices/lab_pin.sym} 20 -440 0 1 {name=l4 lab=vdd12}
T {l=0.2u: the kit's 2 nm length mismatch is 1% of it, which sets the phases' spacing} 40 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -440 0 0 {name=M4 l=0.2u w=24.9u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -410 0 1 {name=l5 lab=outp}
C {devices/lab_pin.sym} 380 -440 0 0 {name=l6 lab=vbp}
C {devices/lab_pin.sym} 420 -470 0 1 {name=l7 lab=vdd12}
C {devices/lab_pin.sym} 420 -440 0 1 {name=l8 lab=vdd12}
T {input pair} 0 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -160 0 0 {name=M1 l=0.13u w=20u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -190 0 1 {name=l9 lab=outn}
C {devices/lab_pin.sym} -20 -160 0 0 {name=l10 lab=inp}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l11 lab=tail}
C {devices/lab_pin.sym} 20 -160 0 1 {name=l12 lab=vss}
T {w=20u: high current density wins back the speed that the cross pair costs} 40 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -160 0 0 {name=M2 l=0.13u w=20u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -190 0 1 {name=l13 lab=outp}
C {devices/lab_pin.sym} 380 -160 0 0 {name=l14 lab=inn}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l15 lab=tail}
C {devices/lab_pin.sym} 420 -160 0 1 {name=l16 lab=vss}
T {cross pair} 800 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -160 0 0 {name=M6 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -190 0 1 {name=l17 lab=outn}
C {devices/lab_pin.sym} 780 -160 0 0 {name=l18 lab=outp}
C {devices/lab_pin.sym} 820 -130 0 1 {name=l19 lab=cross}
C {devices/lab_pin.sym} 820 -160 0 1 {name=l20 lab=vss}
T {w=20u: more width slows the ring, less loses swing at ff_hot code 0} 840 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -160 0 0 {name=M7 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -190 0 1 {name=l21 lab=outp}
C {devices/lab_pin.sym} 1180 -160 0 0 {name=l22 lab=outn}
C {devices/lab_pin.sym} 1220 -130 0 1 {name=l23 lab=cross}
C {devices/lab_pin.sym} 1220 -160 0 1 {name=l24 lab=vss}
T {input tail} 0 40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 140 0 0 {name=M5[9:0] l=3u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 110 0 1 {name=l25 lab=tail}
C {devices/lab_pin.sym} -20 140 0 0 {name=l26 lab=vtail}
C {devices/lab_pin.sym} 20 170 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 20 140 0 1 {name=l28 lab=vss}
T {l=3u: tail current moves under 0.2% per 10 mV on vdd12} 40 180 0 0 0.2 0.2 {}
T {cross tail} 800 40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 140 0 0 {name=M8[8:0] l=3u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 110 0 1 {name=l29 lab=cross}
C {devices/lab_pin.sym} 780 140 0 0 {name=l30 lab=vtail}
C {devices/lab_pin.sym} 820 170 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 820 140 0 1 {name=l32 lab=vss}
T {29 fingers against 30: the input pair still overrides, so the ring holds no DC state} 840 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 140 0 0 {name=M9 l=3u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 110 0 1 {name=l33 lab=cross}
C {devices/lab_pin.sym} 1180 140 0 0 {name=l34 lab=vtail}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 1220 140 0 1 {name=l36 lab=vss}
T {two more fingers: the stage gains enough at ff_hot to swing the pairs} 1240 180 0 0 0.2 0.2 {}
T {layout parasitics} 1600 -560 0 0 0.3 0.3 {}
T {from the extracted core with 0.13 um loads: wiring and coupling between the other phases, and the} 1600 -530 0 0 0.2 0.2 {}
T {drain stripes of each device to its source, 0.34 to 0.49 fF a micrometre; vdd12, vbp and tail scaled to the new widths} 1600 -510 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 -440 0 0 {name=C101 value=20f}
C {devices/lab_pin.sym} 1600 -470 0 1 {name=l37 lab=outp}
C {devices/lab_pin.sym} 1600 -410 0 1 {name=l38 lab=vss}
T {wire} 1620 -450 0 0 0.2 0.2 {}
C {devices/capa.sym} 1700 -440 0 0 {name=C102 value=7f}
C {devices/lab_pin.sym} 1700 -470 0 1 {name=l39 lab=outp}
C {devices/lab_pin.sym} 1700 -410 0 1 {name=l40 lab=cross}
T {wire} 1720 -450 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 -440 0 0 {name=C103 value=7f}
C {devices/lab_pin.sym} 1800 -470 0 1 {name=l41 lab=outp}
C {devices/lab_pin.sym} 1800 -410 0 1 {name=l42 lab=tail}
T {wire} 1820 -450 0 0 0.2 0.2 {}
C {devices/capa.sym} 1900 -440 0 0 {name=C104 value=12f}
C {devices/lab_pin.sym} 1900 -470 0 1 {name=l43 lab=outp}
C {devices/lab_pin.sym} 1900 -410 0 1 {name=l44 lab=vdd12}
T {wire} 1920 -450 0 0 0.2 0.2 {}
C {devices/capa.sym} 2000 -440 0 0 {name=C105 value=3f}
C {devices/lab_pin.sym} 2000 -470 0 1 {name=l45 lab=outp}
C {devices/lab_pin.sym} 2000 -410 0 1 {name=l46 lab=vbp}
T {wire} 2020 -450 0 0 0.2 0.2 {}
C {devices/capa.sym} 2100 -440 0 0 {name=C106 value=20f}
C {devices/lab_pin.sym} 2100 -470 0 1 {name=l47 lab=outn}
C {devices/lab_pin.sym} 2100 -410 0 1 {name=l48 lab=vss}
T {wire} 2120 -450 0 0 0.2 0.2 {}
C {devices/capa.sym} 2200 -440 0 0 {name=C107 value=7f}
C {devices/lab_pin.sym} 2200 -470 0 1 {name=l49 lab=outn}
C {devices/lab_pin.sym} 2200 -410 0 1 {name=l50 lab=cross}
T {wire} 2220 -450 0 0 0.2 0.2 {}
C {devices/capa.sym} 2300 -440 0 0 {name=C108 value=7f}
C {devices/lab_pin.sym} 2300 -470 0 1 {name=l51 lab=outn}
C {devices/lab_pin.sym} 2300 -410 0 1 {name=l52 lab=tail}
T {wire} 2320 -450 0 0 0.2 0.2 {}
C {devices/capa.sym} 2400 -440 0 0 {name=C109 value=12f}
C {devices/lab_pin.sym} 2400 -470 0 1 {name=l53 lab=outn}
C {devices/lab_pin.sym} 2400 -410 0 1 {name=l54 lab=vdd12}
T {wire} 2420 -450 0 0 0.2 0.2 {}
C {devices/capa.sym} 2500 -440 0 0 {name=C110 value=3f}
C {devices/lab_pin.sym} 2500 -470 0 1 {name=l55 lab=outn}
C {devices/lab_pin.sym} 2500 -410 0 1 {name=l56 lab=vbp}
T {wire} 2520 -450 0 0 0.2 0.2 {}
C {devices/capa.sym} 2600 -440 0 0 {name=C111 value=4f}
C {devices/lab_pin.sym} 2600 -470 0 1 {name=l57 lab=outp}
C {devices/lab_pin.sym} 2600 -410 0 1 {name=l58 lab=outn}
T {wire} 2620 -450 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 140 0 0 {name=C112 value=23f}
C {devices/lab_pin.sym} 1600 110 0 1 {name=l59 lab=tail}
C {devices/lab_pin.sym} 1600 170 0 1 {name=l60 lab=vss}
T {wire} 1620 130 0 0 0.2 0.2 {}
C {devices/capa.sym} 1700 140 0 0 {name=C113 value=14f}
C {devices/lab_pin.sym} 1700 110 0 1 {name=l61 lab=tail}
C {devices/lab_pin.sym} 1700 170 0 1 {name=l62 lab=vtail}
T {wire} 1720 130 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 140 0 0 {name=C114 value=22f}
C {devices/lab_pin.sym} 1800 110 0 1 {name=l63 lab=cross}
C {devices/lab_pin.sym} 1800 170 0 1 {name=l64 lab=vss}
T {wire} 1820 130 0 0 0.2 0.2 {}
C {devices/capa.sym} 1900 140 0 0 {name=C115 value=11f}
C {devices/lab_pin.sym} 1900 110 0 1 {name=l65 lab=cross}
C {devices/lab_pin.sym} 1900 170 0 1 {name=l66 lab=vtail}
T {wire} 1920 130 0 0 0.2 0.2 {}
