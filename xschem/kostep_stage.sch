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
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -440 0 0 {name=M3 l=0.13u w=9u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -410 0 1 {name=l1 lab=outn}
C {devices/lab_pin.sym} -20 -440 0 0 {name=l2 lab=vbp}
C {devices/lab_pin.sym} 20 -470 0 1 {name=l3 lab=vdd12}
C {devices/lab_pin.sym} 20 -440 0 1 {name=l4 lab=vdd12}
T {w=9u: low vbp for gain at ff_hot, 0.9u fingers as in the replica} 40 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -440 0 0 {name=M4 l=0.13u w=9u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -410 0 1 {name=l5 lab=outp}
C {devices/lab_pin.sym} 380 -440 0 0 {name=l6 lab=vbp}
C {devices/lab_pin.sym} 420 -470 0 1 {name=l7 lab=vdd12}
C {devices/lab_pin.sym} 420 -440 0 1 {name=l8 lab=vdd12}
T {input pair} 0 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -160 0 0 {name=M1 l=0.13u w=126u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -190 0 1 {name=l9 lab=outn}
C {devices/lab_pin.sym} -20 -160 0 0 {name=l10 lab=inp}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l11 lab=tail}
C {devices/lab_pin.sym} 20 -160 0 1 {name=l12 lab=vss}
T {w=126u: gm/Id near 20 at 0.25 mA a side, 2.0 GHz at code 16} 40 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -160 0 0 {name=M2 l=0.13u w=126u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -190 0 1 {name=l13 lab=outp}
C {devices/lab_pin.sym} 380 -160 0 0 {name=l14 lab=inn}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l15 lab=tail}
C {devices/lab_pin.sym} 420 -160 0 1 {name=l16 lab=vss}
T {tail units} 0 40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 140 0 0 {name=M5[9:0] l=3u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 110 0 1 {name=l17 lab=tail}
C {devices/lab_pin.sym} -20 140 0 0 {name=l18 lab=vtail}
C {devices/lab_pin.sym} 20 170 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 20 140 0 1 {name=l20 lab=vss}
T {l=3u: tail current moves under 0.2% per 10 mV on vdd12} 40 180 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 -440 0 0 {name=C101 value=4f}
C {devices/lab_pin.sym} 800 -470 0 1 {name=l21 lab=outp}
C {devices/lab_pin.sym} 800 -410 0 1 {name=l22 lab=vss}
T {wire} 820 -450 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 -440 0 0 {name=C102 value=4f}
C {devices/lab_pin.sym} 900 -470 0 1 {name=l23 lab=outn}
C {devices/lab_pin.sym} 900 -410 0 1 {name=l24 lab=vss}
T {wire} 920 -450 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 140 0 0 {name=C103 value=3f}
C {devices/lab_pin.sym} 800 110 0 1 {name=l25 lab=tail}
C {devices/lab_pin.sym} 800 170 0 1 {name=l26 lab=vss}
T {wire} 820 130 0 0 0.2 0.2 {}
