v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -1000 0 0 {name=p1 lab=vdd12}
C {devices/iopin.sym} -400 -970 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -940 0 0 {name=p3 lab=vref}
C {devices/ipin.sym} -400 -910 0 0 {name=p4 lab=vtail}
C {devices/ipin.sym} -400 -880 0 0 {name=p5 lab=irep}
C {devices/opin.sym} -400 -850 0 0 {name=p6 lab=vbp}
C {devices/ipin.sym} -400 -820 0 0 {name=p7 lab=fb}
C {devices/opin.sym} -400 -790 0 0 {name=p8 lab=vx}
T {half stage} 0 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -440 0 0 {name=M2 l=0.2u w=2.53u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -410 0 1 {name=l1 lab=out}
C {devices/lab_pin.sym} -20 -440 0 0 {name=l2 lab=fb}
C {devices/lab_pin.sym} 20 -470 0 1 {name=l3 lab=vdd12}
C {devices/lab_pin.sym} 20 -440 0 1 {name=l4 lab=vdd12}
T {6 tail fingers against a stage's 59: 6/59 of a stage load} 40 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -240 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l5 lab=out}
C {devices/lab_pin.sym} -20 -240 0 0 {name=l6 lab=vdd12}
C {devices/lab_pin.sym} 20 -210 0 1 {name=l7 lab=tail}
C {devices/lab_pin.sym} 20 -240 0 1 {name=l8 lab=vss}
T {one tenth of the input pair} 40 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -240 0 0 {name=M4 l=0.13u w=2.07u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l9 lab=out}
C {devices/lab_pin.sym} 380 -240 0 0 {name=l10 lab=vdd12}
C {devices/lab_pin.sym} 420 -210 0 1 {name=l11 lab=cross}
C {devices/lab_pin.sym} 420 -240 0 1 {name=l12 lab=vss}
T {3/29 of the cross pair} 440 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -40 0 0 {name=M3 l=3u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l13 lab=tail}
C {devices/lab_pin.sym} -20 -40 0 0 {name=l14 lab=vtail}
C {devices/lab_pin.sym} 20 -10 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 20 -40 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -40 0 0 {name=M11 l=3u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l17 lab=cross}
C {devices/lab_pin.sym} 380 -40 0 0 {name=l18 lab=vtail}
C {devices/lab_pin.sym} 420 -10 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 420 -40 0 1 {name=l20 lab=vss}
T {reference 400 mV below vdd12} 800 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 800 -440 0 0 {name=R1 w=1e-6 l=100e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 -470 0 1 {name=l21 lab=vref}
C {devices/lab_pin.sym} 800 -410 0 1 {name=l22 lab=vx}
C {sg13g2_pr/rppd.sym} 800 -320 0 0 {name=R2 w=1e-6 l=100e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 -350 0 1 {name=l23 lab=vx}
C {devices/lab_pin.sym} 800 -290 0 1 {name=l24 lab=vmid}
C {sg13g2_pr/rppd.sym} 800 -200 0 0 {name=R3 w=1e-6 l=100e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 -230 0 1 {name=l25 lab=vmid}
C {devices/lab_pin.sym} 800 -170 0 1 {name=l26 lab=vss}
T {three equal units, vx at two thirds of vref} 840 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 -320 0 0 {name=C1 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -350 0 1 {name=l27 lab=vx}
C {devices/lab_pin.sym} 1100 -290 0 1 {name=l28 lab=vdd12}
T {2 pF against 17 k: 35 ns, vx follows vdd12 above 5 MHz} 1140 -280 0 0 0.2 0.2 {}
T {error amplifier} 1600 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -440 0 0 {name=M7 l=1u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -410 0 1 {name=l29 lab=d1}
C {devices/lab_pin.sym} 1580 -440 0 0 {name=l30 lab=d1}
C {devices/lab_pin.sym} 1620 -470 0 1 {name=l31 lab=vdd12}
C {devices/lab_pin.sym} 1620 -440 0 1 {name=l32 lab=vdd12}
T {diode near vbp to cancel the pair's vds offset} 1640 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -440 0 0 {name=M8 l=1u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 -410 0 1 {name=l33 lab=vbp}
C {devices/lab_pin.sym} 1980 -440 0 0 {name=l34 lab=d1}
C {devices/lab_pin.sym} 2020 -470 0 1 {name=l35 lab=vdd12}
C {devices/lab_pin.sym} 2020 -440 0 1 {name=l36 lab=vdd12}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -240 0 0 {name=M5 l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -270 0 1 {name=l37 lab=d1}
C {devices/lab_pin.sym} 1580 -240 0 0 {name=l38 lab=out}
C {devices/lab_pin.sym} 1620 -210 0 1 {name=l39 lab=ota}
C {devices/lab_pin.sym} 1620 -240 0 1 {name=l40 lab=vss}
T {hv pair: its higher vt lets the OTA pull vbp down to 0.08 V, which code 31 needs when hot} 1640 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -240 0 0 {name=M6 l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 -270 0 1 {name=l41 lab=vbp}
C {devices/lab_pin.sym} 1980 -240 0 0 {name=l42 lab=vx}
C {devices/lab_pin.sym} 2020 -210 0 1 {name=l43 lab=ota}
C {devices/lab_pin.sym} 2020 -240 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -40 0 0 {name=M10 l=0.5u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 -70 0 1 {name=l45 lab=ota}
C {devices/lab_pin.sym} 1980 -40 0 0 {name=l46 lab=irep}
C {devices/lab_pin.sym} 2020 -10 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 2020 -40 0 1 {name=l48 lab=vss}
T {40 uA tail, low vdsat} 2040 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -40 0 0 {name=M9 l=0.5u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -70 0 1 {name=l49 lab=irep}
C {devices/lab_pin.sym} 1580 -40 0 0 {name=l50 lab=irep}
C {devices/lab_pin.sym} 1620 -10 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 1620 -40 0 1 {name=l52 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2400 -240 0 0 {name=C2 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 -270 0 1 {name=l53 lab=vbp}
C {devices/lab_pin.sym} 2400 -210 0 1 {name=l54 lab=vdd12}
T {2 pF to vdd12: dominant pole, and the loads keep their vsg on a vdd12 step} 2440 -200 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 200 0 0 {name=C101 value=2f}
C {devices/lab_pin.sym} 0 170 0 1 {name=l55 lab=out}
C {devices/lab_pin.sym} 0 230 0 1 {name=l56 lab=vss}
T {wire} 20 190 0 0 0.2 0.2 {}
C {devices/capa.sym} 100 200 0 0 {name=C102 value=2f}
C {devices/lab_pin.sym} 100 170 0 1 {name=l57 lab=tail}
C {devices/lab_pin.sym} 100 230 0 1 {name=l58 lab=vss}
T {wire} 120 190 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 200 0 0 {name=C103 value=2f}
C {devices/lab_pin.sym} 200 170 0 1 {name=l59 lab=ota}
C {devices/lab_pin.sym} 200 230 0 1 {name=l60 lab=vss}
T {wire} 220 190 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 200 0 0 {name=C104 value=2f}
C {devices/lab_pin.sym} 300 170 0 1 {name=l61 lab=d1}
C {devices/lab_pin.sym} 300 230 0 1 {name=l62 lab=vss}
T {wire} 320 190 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 200 0 0 {name=C105 value=10f}
C {devices/lab_pin.sym} 400 170 0 1 {name=l63 lab=vbp}
C {devices/lab_pin.sym} 400 230 0 1 {name=l64 lab=vss}
T {wire} 420 190 0 0 0.2 0.2 {}
C {devices/capa.sym} 500 200 0 0 {name=C106 value=5f}
C {devices/lab_pin.sym} 500 170 0 1 {name=l65 lab=vx}
C {devices/lab_pin.sym} 500 230 0 1 {name=l66 lab=vss}
T {wire} 520 190 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 200 0 0 {name=C107 value=3f}
C {devices/lab_pin.sym} 600 170 0 1 {name=l67 lab=vmid}
C {devices/lab_pin.sym} 600 230 0 1 {name=l68 lab=vss}
T {wire} 620 190 0 0 0.2 0.2 {}
C {devices/capa.sym} 700 200 0 0 {name=C108 value=2f}
C {devices/lab_pin.sym} 700 170 0 1 {name=l69 lab=cross}
C {devices/lab_pin.sym} 700 230 0 1 {name=l70 lab=vss}
T {wire} 720 190 0 0 0.2 0.2 {}
