v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 -400 0 0 {name=p1 lab=vdd12d}
C {devices/iopin.sym} 0 -370 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 0 -340 0 0 {name=p3 lab=in}
C {devices/ipin.sym} 0 -310 0 0 {name=p4 lab=ibuf}
C {devices/opin.sym} 0 -280 0 0 {name=p5 lab=out}
T {bias mirror} 0 -500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 -350 0 0 {name=M1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 200 -350 0 0 {name=l1 lab=ibuf}
C {devices/lab_pin.sym} 240 -380 0 1 {name=l2 lab=ibuf}
C {devices/lab_pin.sym} 240 -350 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 240 -320 0 1 {name=l4 lab=vss}
T {w=0.4u: 50 uA/um in both stages, gm/Id near 8} 200 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 -100 0 0 {name=C1 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -130 0 1 {name=l5 lab=ibuf}
C {devices/lab_pin.sym} 200 -70 0 1 {name=l6 lab=vss}
T {600 fF: AC ground for both gate resistors} 180 -50 0 0 0.2 0.2 {}
C {devices/capa.sym} 700 -100 0 0 {name=C11 value=3f}
C {devices/lab_pin.sym} 700 -130 0 1 {name=l7 lab=ibuf}
C {devices/lab_pin.sym} 700 -70 0 1 {name=l8 lab=vss}
T {wire} 720 -110 0 0 0.2 0.2 {}
T {first stage} 1100 -500 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1200 -350 0 0 {name=C2 model=cap_cmim w=11u l=11u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -380 0 1 {name=l9 lab=gate1}
C {devices/lab_pin.sym} 1200 -320 0 1 {name=l10 lab=in}
T {180 fF: 27 fF on the summing node at 6 GHz} 1180 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1200 -100 0 0 {name=R1 w=0.5u l=2u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 -130 0 1 {name=l11 lab=gate1}
C {devices/lab_pin.sym} 1200 -70 0 1 {name=l12 lab=ibuf}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -350 0 0 {name=M2 l=0.13u w=14u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1880 -350 0 0 {name=l13 lab=gate1}
C {devices/lab_pin.sym} 1920 -380 0 1 {name=l14 lab=drain1}
C {devices/lab_pin.sym} 1920 -350 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1920 -320 0 1 {name=l16 lab=vss}
T {w=14u: larger loads the summing node more than it adds gain} 1880 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2300 -350 0 0 {name=R2 w=2u l=6.34u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2300 -380 0 1 {name=l17 lab=vdd12d}
C {devices/lab_pin.sym} 2300 -320 0 1 {name=l18 lab=drain1}
T {860 ohm: 0.7 V drop at tt} 2280 -300 0 0 0.2 0.2 {}
C {devices/capa.sym} 1900 -100 0 0 {name=C12 value=2f}
C {devices/lab_pin.sym} 1900 -130 0 1 {name=l19 lab=gate1}
C {devices/lab_pin.sym} 1900 -70 0 1 {name=l20 lab=vss}
T {wire} 1920 -110 0 0 0.2 0.2 {}
C {devices/capa.sym} 2300 -100 0 0 {name=C13 value=4f}
C {devices/lab_pin.sym} 2300 -130 0 1 {name=l21 lab=drain1}
C {devices/lab_pin.sym} 2300 -70 0 1 {name=l22 lab=vss}
T {wire} 2320 -110 0 0 0.2 0.2 {}
T {output stage} 2900 -500 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 3000 -350 0 0 {name=C3 model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3000 -380 0 1 {name=l23 lab=gate2}
C {devices/lab_pin.sym} 3000 -320 0 1 {name=l24 lab=drain1}
T {490 fF: the output gate gets about 90%} 2980 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 3000 -100 0 0 {name=R3 w=0.5u l=2u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3000 -130 0 1 {name=l25 lab=gate2}
C {devices/lab_pin.sym} 3000 -70 0 1 {name=l26 lab=ibuf}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 -350 0 0 {name=M3 l=0.13u w=16u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3580 -350 0 0 {name=l27 lab=gate2}
C {devices/lab_pin.sym} 3620 -380 0 1 {name=l28 lab=out}
C {devices/lab_pin.sym} 3620 -350 0 1 {name=l29 lab=vss}
C {devices/lab_pin.sym} 3620 -320 0 1 {name=l30 lab=vss}
T {w=16u: the 30 fF load, not the device, sets the output pole} 3580 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4000 -350 0 0 {name=R4 w=3u l=7.71u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 4000 -380 0 1 {name=l31 lab=vdd12d}
C {devices/lab_pin.sym} 4000 -320 0 1 {name=l32 lab=out}
T {690 ohm: 0.6 V drop at tt} 3980 -300 0 0 0.2 0.2 {}
C {devices/capa.sym} 3600 -100 0 0 {name=C14 value=2f}
C {devices/lab_pin.sym} 3600 -130 0 1 {name=l33 lab=gate2}
C {devices/lab_pin.sym} 3600 -70 0 1 {name=l34 lab=vss}
T {wire} 3620 -110 0 0 0.2 0.2 {}
C {devices/capa.sym} 4000 -100 0 0 {name=C15 value=4f}
C {devices/lab_pin.sym} 4000 -130 0 1 {name=l35 lab=out}
C {devices/lab_pin.sym} 4000 -70 0 1 {name=l36 lab=vss}
T {wire} 4020 -110 0 0 0.2 0.2 {}
