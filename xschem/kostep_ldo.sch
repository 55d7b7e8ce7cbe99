v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=vdd33}
C {devices/iopin.sym} -400 -570 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -540 0 0 {name=p3 lab=en}
C {devices/ipin.sym} -400 -510 0 0 {name=p4 lab=vref}
C {devices/ipin.sym} -400 -480 0 0 {name=p5 lab=fb}
C {devices/iopin.sym} -400 -450 0 0 {name=p6 lab=vdd12}
C {devices/iopin.sym} -400 -420 0 0 {name=p7 lab=vdd12d}
C {devices/iopin.sym} -400 -390 0 0 {name=p8 lab=ildo}
T {mirror load} 0 -720 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -620 0 0 {name=M3 l=2u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -650 0 1 {name=l1 lab=vdd33}
C {devices/lab_pin.sym} -20 -620 0 0 {name=l2 lab=mirror}
C {devices/lab_pin.sym} 20 -590 0 1 {name=l3 lab=mirror}
C {devices/lab_pin.sym} 20 -620 0 1 {name=l4 lab=vdd33}
T {w=80u l=2u: 1.1 V source-gate at 100 uA} 60 -640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -460 0 0 {name=M4 l=2u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -490 0 1 {name=l5 lab=vdd33}
C {devices/lab_pin.sym} -20 -460 0 0 {name=l6 lab=mirror}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l7 lab=gate}
C {devices/lab_pin.sym} 20 -460 0 1 {name=l8 lab=vdd33}
T {0.27 V saturation at ss_cold lets the gate reach 2.68 V from 2.95 V} 60 -480 0 0 0.15 0.15 {}
T {input pair} 0 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -260 0 0 {name=M1 l=1u w=320u ng=32 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -290 0 1 {name=l9 lab=mirror}
C {devices/lab_pin.sym} -20 -260 0 0 {name=l10 lab=vref}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l11 lab=tail}
C {devices/lab_pin.sym} 20 -260 0 1 {name=l12 lab=vss}
T {w=320u: near weak inversion, which keeps the tail above 0.36 V} 60 -280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -100 0 0 {name=M2 l=1u w=320u ng=32 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l13 lab=gate}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l14 lab=fb}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l15 lab=tail}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l16 lab=vss}
T {l=1u: input ro sets the 40 dB loop gain. fb is tied to vdd12 one level up} 60 -120 0 0 0.15 0.15 {}
T {tail enable} 0 20 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=M5 l=0.6u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 1 {name=l17 lab=tail}
C {devices/lab_pin.sym} -20 100 0 0 {name=l18 lab=en_hv}
C {devices/lab_pin.sym} 20 130 0 1 {name=l19 lab=ildo}
C {devices/lab_pin.sym} 20 100 0 1 {name=l20 lab=vss}
T {w=40u: 30 mV drop at 200 uA keeps the sink in saturation} 60 80 0 0 0.15 0.15 {}
T {followers} 600 -720 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -620 0 0 {name=M6 l=0.8u w=1100u ng=44 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -650 0 1 {name=l21 lab=vdd33}
C {devices/lab_pin.sym} 580 -620 0 0 {name=l22 lab=gate}
C {devices/lab_pin.sym} 620 -590 0 1 {name=l23 lab=vdd12}
C {devices/lab_pin.sym} 620 -620 0 1 {name=l24 lab=vss}
T {l=0.8u cuts drain feedthrough to 1 mV per 100 mV step. w=1100u keeps the output pole above 300 MHz} 660 -640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -460 0 0 {name=M7 l=0.8u w=645u ng=26 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -490 0 1 {name=l25 lab=vdd33}
C {devices/lab_pin.sym} 580 -460 0 0 {name=l26 lab=gate}
C {devices/lab_pin.sym} 620 -430 0 1 {name=l27 lab=vdd12d}
C {devices/lab_pin.sym} 620 -460 0 1 {name=l28 lab=vss}
T {outside the loop. M6's length and density at mid code for the buffer and divider's 4.6 mA} 660 -480 0 0 0.15 0.15 {}
T {gate hold} 600 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -260 0 0 {name=M8 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -290 0 1 {name=l29 lab=gate}
C {devices/lab_pin.sym} 580 -260 0 0 {name=l30 lab=en_hv_b}
C {devices/lab_pin.sym} 620 -230 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 620 -260 0 1 {name=l32 lab=vss}
T {discharges the gate in about 60 ns} 660 -280 0 0 0.15 0.15 {}
T {enable level shift} 600 -140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -60 0 0 {name=M9 l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -90 0 1 {name=l33 lab=en_hv_b}
C {devices/lab_pin.sym} 580 -60 0 0 {name=l34 lab=en}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 620 -60 0 1 {name=l36 lab=vss}
T {gate at 1.2 V en} 660 -80 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1000 -80 0 0 {name=R1 w=0.5e-6 l=35.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1000 -110 0 1 {name=l37 lab=vdd33}
C {devices/lab_pin.sym} 1000 -50 0 1 {name=l38 lab=en_hv_b}
T {105 kohm} 1030 -90 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1000 20 0 0 {name=R2 w=0.5e-6 l=48.9e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1000 -10 0 1 {name=l39 lab=en_hv_b}
C {devices/lab_pin.sym} 1000 50 0 1 {name=l40 lab=vss}
T {145 kohm: high level 0.58 of vdd33, 2.1 V at 3.6 V} 1030 10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 100 0 0 {name=M10 l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 70 0 1 {name=l41 lab=en_hv}
C {devices/lab_pin.sym} 580 100 0 0 {name=l42 lab=en_hv_b}
C {devices/lab_pin.sym} 620 130 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 620 100 0 1 {name=l44 lab=vss}
C {sg13g2_pr/rhigh.sym} 1000 100 0 0 {name=R3 w=0.5e-6 l=35.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1000 70 0 1 {name=l45 lab=vdd33}
C {devices/lab_pin.sym} 1000 130 0 1 {name=l46 lab=en_hv}
C {sg13g2_pr/rhigh.sym} 1000 200 0 0 {name=R4 w=0.5e-6 l=48.9e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1000 170 0 1 {name=l47 lab=en_hv}
C {devices/lab_pin.sym} 1000 230 0 1 {name=l48 lab=vss}
T {gate and output capacitors} 1400 -720 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1400 -620 0 0 {name=CG[1:0] model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -650 0 1 {name=l49 lab=gate}
C {devices/lab_pin.sym} 1400 -590 0 1 {name=l50 lab=vss}
T {10 pF: dominant pole. The followers couple 3% of a vdd33 step through Cgd} 1430 -630 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1400 -480 0 0 {name=CO[3:0] model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -510 0 1 {name=l51 lab=vdd12}
C {devices/lab_pin.sym} 1400 -450 0 1 {name=l52 lab=vss}
T {20 pF} 1430 -490 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1400 -340 0 0 {name=CD[1:0] model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -370 0 1 {name=l53 lab=vdd12d}
C {devices/lab_pin.sym} 1400 -310 0 1 {name=l54 lab=vss}
T {10 pF} 1430 -350 0 0 0.15 0.15 {}
T {wire loads} 1400 -220 0 0 0.3 0.3 {}
C {devices/capa.sym} 1400 -120 0 0 {name=C1 value=5f}
C {devices/lab_pin.sym} 1400 -150 0 1 {name=l55 lab=gate}
C {devices/lab_pin.sym} 1400 -90 0 1 {name=l56 lab=vss}
T {wire} 1420 -130 0 0 0.15 0.15 {}
C {devices/capa.sym} 1520 -120 0 0 {name=C2 value=5f}
C {devices/lab_pin.sym} 1520 -150 0 1 {name=l57 lab=mirror}
C {devices/lab_pin.sym} 1520 -90 0 1 {name=l58 lab=vss}
T {wire} 1540 -130 0 0 0.15 0.15 {}
C {devices/capa.sym} 1640 -120 0 0 {name=C3 value=5f}
C {devices/lab_pin.sym} 1640 -150 0 1 {name=l59 lab=tail}
C {devices/lab_pin.sym} 1640 -90 0 1 {name=l60 lab=vss}
T {wire} 1660 -130 0 0 0.15 0.15 {}
C {devices/capa.sym} 1760 -120 0 0 {name=C4 value=5f}
C {devices/lab_pin.sym} 1760 -150 0 1 {name=l61 lab=en_hv}
C {devices/lab_pin.sym} 1760 -90 0 1 {name=l62 lab=vss}
T {wire} 1780 -130 0 0 0.15 0.15 {}
C {devices/capa.sym} 1880 -120 0 0 {name=C5 value=5f}
C {devices/lab_pin.sym} 1880 -150 0 1 {name=l63 lab=en_hv_b}
C {devices/lab_pin.sym} 1880 -90 0 1 {name=l64 lab=vss}
T {wire} 1900 -130 0 0 0.15 0.15 {}
