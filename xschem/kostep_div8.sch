v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=vdd12d}
C {devices/iopin.sym} -400 -570 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -540 0 0 {name=p3 lab=p1}
C {devices/ipin.sym} -400 -510 0 0 {name=p4 lab=n1}
C {devices/ipin.sym} -400 -480 0 0 {name=p5 lab=p2}
C {devices/ipin.sym} -400 -450 0 0 {name=p6 lab=n2}
C {devices/ipin.sym} -400 -420 0 0 {name=p7 lab=p3}
C {devices/ipin.sym} -400 -390 0 0 {name=p8 lab=n3}
C {devices/opin.sym} -400 -360 0 0 {name=p9 lab=clk_div}
T {converter bias} -400 -240 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} -400 -140 0 0 {name=RB w=0.5e-6 l=60e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -400 -170 0 1 {name=l1 lab=vdd12d}
C {devices/lab_pin.sym} -400 -110 0 1 {name=l2 lab=nbias}
T {31 kohm: 20 uA into the diode} -370 -150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -20 0 0 {name=MB l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -380 -50 0 1 {name=l3 lab=nbias}
C {devices/lab_pin.sym} -420 -20 0 0 {name=l4 lab=nbias}
C {devices/lab_pin.sym} -380 10 0 1 {name=l5 lab=vss}
C {devices/lab_pin.sym} -380 -20 0 1 {name=l6 lab=vss}
C {devices/capa.sym} -400 100 0 0 {name=CB value=5f}
C {devices/lab_pin.sym} -400 70 0 1 {name=l7 lab=nbias}
C {devices/lab_pin.sym} -400 130 0 1 {name=l8 lab=vss}
T {wire} -380 90 0 0 0.15 0.15 {}
T {converter 1} 0 -800 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 -700 0 0 {name=RL1a w=0.5e-6 l=9.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -730 0 1 {name=l9 lab=vdd12d}
C {devices/lab_pin.sym} 0 -670 0 1 {name=l10 lab=pre1_n}
T {5 kohm: gain 2.5, output common mode near 0.95 V} 30 -710 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 300 -700 0 0 {name=RL1b w=0.5e-6 l=9.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 -730 0 1 {name=l11 lab=vdd12d}
C {devices/lab_pin.sym} 300 -670 0 1 {name=l12 lab=pre1_p}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -580 0 0 {name=MI1a l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -610 0 1 {name=l13 lab=pre1_n}
C {devices/lab_pin.sym} -20 -580 0 0 {name=l14 lab=p1}
C {devices/lab_pin.sym} 20 -550 0 1 {name=l15 lab=pre1_tail}
C {devices/lab_pin.sym} 20 -580 0 1 {name=l16 lab=vss}
T {w=1u: 2 fF on each ring node} 60 -600 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -580 0 0 {name=MI1b l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -610 0 1 {name=l17 lab=pre1_p}
C {devices/lab_pin.sym} 280 -580 0 0 {name=l18 lab=n1}
C {devices/lab_pin.sym} 320 -550 0 1 {name=l19 lab=pre1_tail}
C {devices/lab_pin.sym} 320 -580 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -460 0 0 {name=MT1a l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -490 0 1 {name=l21 lab=pre1_tail}
C {devices/lab_pin.sym} -20 -460 0 0 {name=l22 lab=nbias}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 20 -460 0 1 {name=l24 lab=vss}
T {100 uA} 60 -480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -320 0 0 {name=MM1a l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -350 0 1 {name=l25 lab=vdd12d}
C {devices/lab_pin.sym} -20 -320 0 0 {name=l26 lab=amp1_mirror}
C {devices/lab_pin.sym} 20 -290 0 1 {name=l27 lab=amp1_mirror}
C {devices/lab_pin.sym} 20 -320 0 1 {name=l28 lab=vdd12d}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -320 0 0 {name=MM1b l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -350 0 1 {name=l29 lab=vdd12d}
C {devices/lab_pin.sym} 280 -320 0 0 {name=l30 lab=amp1_mirror}
C {devices/lab_pin.sym} 320 -290 0 1 {name=l31 lab=amp1}
C {devices/lab_pin.sym} 320 -320 0 1 {name=l32 lab=vdd12d}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=MA1a l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l33 lab=amp1_mirror}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l34 lab=pre1_n}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l35 lab=amp1_tail}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l36 lab=vss}
T {w=3u: full steering from the preamp swing} 60 -220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -200 0 0 {name=MA1b l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l37 lab=amp1}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l38 lab=pre1_p}
C {devices/lab_pin.sym} 320 -170 0 1 {name=l39 lab=amp1_tail}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -80 0 0 {name=MT1b l=0.5u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -110 0 1 {name=l41 lab=amp1_tail}
C {devices/lab_pin.sym} -20 -80 0 0 {name=l42 lab=nbias}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 20 -80 0 1 {name=l44 lab=vss}
T {120 uA} 60 -100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 60 0 0 {name=MS1a l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l45 lab=vdd12d}
C {devices/lab_pin.sym} -20 60 0 0 {name=l46 lab=amp1}
C {devices/lab_pin.sym} 20 90 0 1 {name=l47 lab=inv1}
C {devices/lab_pin.sym} 20 60 0 1 {name=l48 lab=vdd12d}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 180 0 0 {name=MS1b l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 150 0 1 {name=l49 lab=inv1}
C {devices/lab_pin.sym} -20 180 0 0 {name=l50 lab=amp1}
C {devices/lab_pin.sym} 20 210 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 20 180 0 1 {name=l52 lab=vss}
T {w=1u: trip point near the middle of the amplifier swing (0.2 to 1.0 V)} 60 160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 60 0 0 {name=MS1c l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 30 0 1 {name=l53 lab=vdd12d}
C {devices/lab_pin.sym} 280 60 0 0 {name=l54 lab=inv1}
C {devices/lab_pin.sym} 320 90 0 1 {name=l55 lab=ck1}
C {devices/lab_pin.sym} 320 60 0 1 {name=l56 lab=vdd12d}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 180 0 0 {name=MS1d l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 150 0 1 {name=l57 lab=ck1}
C {devices/lab_pin.sym} 280 180 0 0 {name=l58 lab=inv1}
C {devices/lab_pin.sym} 320 210 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 320 180 0 1 {name=l60 lab=vss}
C {devices/capa.sym} 0 320 0 0 {name=CW10 value=2f}
C {devices/lab_pin.sym} 0 290 0 1 {name=l61 lab=pre1_p}
C {devices/lab_pin.sym} 0 350 0 1 {name=l62 lab=vss}
T {wire} 20 310 0 0 0.15 0.15 {}
C {devices/capa.sym} 80 320 0 0 {name=CW11 value=2f}
C {devices/lab_pin.sym} 80 290 0 1 {name=l63 lab=pre1_n}
C {devices/lab_pin.sym} 80 350 0 1 {name=l64 lab=vss}
T {wire} 100 310 0 0 0.15 0.15 {}
C {devices/capa.sym} 160 320 0 0 {name=CW12 value=1f}
C {devices/lab_pin.sym} 160 290 0 1 {name=l65 lab=pre1_tail}
C {devices/lab_pin.sym} 160 350 0 1 {name=l66 lab=vss}
T {wire} 180 310 0 0 0.15 0.15 {}
C {devices/capa.sym} 240 320 0 0 {name=CW13 value=1f}
C {devices/lab_pin.sym} 240 290 0 1 {name=l67 lab=amp1}
C {devices/lab_pin.sym} 240 350 0 1 {name=l68 lab=vss}
T {wire} 260 310 0 0 0.15 0.15 {}
C {devices/capa.sym} 320 320 0 0 {name=CW14 value=1f}
C {devices/lab_pin.sym} 320 290 0 1 {name=l69 lab=amp1_tail}
C {devices/lab_pin.sym} 320 350 0 1 {name=l70 lab=vss}
T {wire} 340 310 0 0 0.15 0.15 {}
C {devices/capa.sym} 400 320 0 0 {name=CW15 value=1f}
C {devices/lab_pin.sym} 400 290 0 1 {name=l71 lab=inv1}
C {devices/lab_pin.sym} 400 350 0 1 {name=l72 lab=vss}
T {wire} 420 310 0 0 0.15 0.15 {}
C {devices/capa.sym} 480 320 0 0 {name=CW16 value=3f}
C {devices/lab_pin.sym} 480 290 0 1 {name=l73 lab=ck1}
C {devices/lab_pin.sym} 480 350 0 1 {name=l74 lab=vss}
T {wire} 500 310 0 0 0.15 0.15 {}
T {converter 2, dummy load} 600 -800 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 600 -700 0 0 {name=RL2a w=0.5e-6 l=9.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 -730 0 1 {name=l75 lab=vdd12d}
C {devices/lab_pin.sym} 600 -670 0 1 {name=l76 lab=pre2_n}
C {sg13g2_pr/rppd.sym} 900 -700 0 0 {name=RL2b w=0.5e-6 l=9.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 -730 0 1 {name=l77 lab=vdd12d}
C {devices/lab_pin.sym} 900 -670 0 1 {name=l78 lab=pre2_p}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -580 0 0 {name=MI2a l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -610 0 1 {name=l79 lab=pre2_n}
C {devices/lab_pin.sym} 580 -580 0 0 {name=l80 lab=p2}
C {devices/lab_pin.sym} 620 -550 0 1 {name=l81 lab=pre2_tail}
C {devices/lab_pin.sym} 620 -580 0 1 {name=l82 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -580 0 0 {name=MI2b l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -610 0 1 {name=l83 lab=pre2_p}
C {devices/lab_pin.sym} 880 -580 0 0 {name=l84 lab=n2}
C {devices/lab_pin.sym} 920 -550 0 1 {name=l85 lab=pre2_tail}
C {devices/lab_pin.sym} 920 -580 0 1 {name=l86 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -460 0 0 {name=MT2a l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -490 0 1 {name=l87 lab=pre2_tail}
C {devices/lab_pin.sym} 580 -460 0 0 {name=l88 lab=nbias}
C {devices/lab_pin.sym} 620 -430 0 1 {name=l89 lab=vss}
C {devices/lab_pin.sym} 620 -460 0 1 {name=l90 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -320 0 0 {name=MM2a l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -350 0 1 {name=l91 lab=vdd12d}
C {devices/lab_pin.sym} 580 -320 0 0 {name=l92 lab=amp2_mirror}
C {devices/lab_pin.sym} 620 -290 0 1 {name=l93 lab=amp2_mirror}
C {devices/lab_pin.sym} 620 -320 0 1 {name=l94 lab=vdd12d}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -320 0 0 {name=MM2b l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -350 0 1 {name=l95 lab=vdd12d}
C {devices/lab_pin.sym} 880 -320 0 0 {name=l96 lab=amp2_mirror}
C {devices/lab_pin.sym} 920 -290 0 1 {name=l97 lab=amp2}
C {devices/lab_pin.sym} 920 -320 0 1 {name=l98 lab=vdd12d}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -200 0 0 {name=MA2a l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -230 0 1 {name=l99 lab=amp2_mirror}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l100 lab=pre2_n}
C {devices/lab_pin.sym} 620 -170 0 1 {name=l101 lab=amp2_tail}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l102 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -200 0 0 {name=MA2b l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -230 0 1 {name=l103 lab=amp2}
C {devices/lab_pin.sym} 880 -200 0 0 {name=l104 lab=pre2_p}
C {devices/lab_pin.sym} 920 -170 0 1 {name=l105 lab=amp2_tail}
C {devices/lab_pin.sym} 920 -200 0 1 {name=l106 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -80 0 0 {name=MT2b l=0.5u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -110 0 1 {name=l107 lab=amp2_tail}
C {devices/lab_pin.sym} 580 -80 0 0 {name=l108 lab=nbias}
C {devices/lab_pin.sym} 620 -50 0 1 {name=l109 lab=vss}
C {devices/lab_pin.sym} 620 -80 0 1 {name=l110 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 60 0 0 {name=MS2a l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 30 0 1 {name=l111 lab=vdd12d}
C {devices/lab_pin.sym} 580 60 0 0 {name=l112 lab=amp2}
C {devices/lab_pin.sym} 620 90 0 1 {name=l113 lab=inv2}
C {devices/lab_pin.sym} 620 60 0 1 {name=l114 lab=vdd12d}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 180 0 0 {name=MS2b l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 150 0 1 {name=l115 lab=inv2}
C {devices/lab_pin.sym} 580 180 0 0 {name=l116 lab=amp2}
C {devices/lab_pin.sym} 620 210 0 1 {name=l117 lab=vss}
C {devices/lab_pin.sym} 620 180 0 1 {name=l118 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 60 0 0 {name=MS2c l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 30 0 1 {name=l119 lab=vdd12d}
C {devices/lab_pin.sym} 880 60 0 0 {name=l120 lab=inv2}
C {devices/lab_pin.sym} 920 90 0 1 {name=l121 lab=ck2}
C {devices/lab_pin.sym} 920 60 0 1 {name=l122 lab=vdd12d}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 180 0 0 {name=MS2d l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 150 0 1 {name=l123 lab=ck2}
C {devices/lab_pin.sym} 880 180 0 0 {name=l124 lab=inv2}
C {devices/lab_pin.sym} 920 210 0 1 {name=l125 lab=vss}
C {devices/lab_pin.sym} 920 180 0 1 {name=l126 lab=vss}
C {devices/capa.sym} 600 320 0 0 {name=CW20 value=2f}
C {devices/lab_pin.sym} 600 290 0 1 {name=l127 lab=pre2_p}
C {devices/lab_pin.sym} 600 350 0 1 {name=l128 lab=vss}
T {wire} 620 310 0 0 0.15 0.15 {}
C {devices/capa.sym} 680 320 0 0 {name=CW21 value=2f}
C {devices/lab_pin.sym} 680 290 0 1 {name=l129 lab=pre2_n}
C {devices/lab_pin.sym} 680 350 0 1 {name=l130 lab=vss}
T {wire} 700 310 0 0 0.15 0.15 {}
C {devices/capa.sym} 760 320 0 0 {name=CW22 value=1f}
C {devices/lab_pin.sym} 760 290 0 1 {name=l131 lab=pre2_tail}
C {devices/lab_pin.sym} 760 350 0 1 {name=l132 lab=vss}
T {wire} 780 310 0 0 0.15 0.15 {}
C {devices/capa.sym} 840 320 0 0 {name=CW23 value=1f}
C {devices/lab_pin.sym} 840 290 0 1 {name=l133 lab=amp2}
C {devices/lab_pin.sym} 840 350 0 1 {name=l134 lab=vss}
T {wire} 860 310 0 0 0.15 0.15 {}
C {devices/capa.sym} 920 320 0 0 {name=CW24 value=1f}
C {devices/lab_pin.sym} 920 290 0 1 {name=l135 lab=amp2_tail}
C {devices/lab_pin.sym} 920 350 0 1 {name=l136 lab=vss}
T {wire} 940 310 0 0 0.15 0.15 {}
C {devices/capa.sym} 1000 320 0 0 {name=CW25 value=1f}
C {devices/lab_pin.sym} 1000 290 0 1 {name=l137 lab=inv2}
C {devices/lab_pin.sym} 1000 350 0 1 {name=l138 lab=vss}
T {wire} 1020 310 0 0 0.15 0.15 {}
C {devices/capa.sym} 1080 320 0 0 {name=CW26 value=10f}
C {devices/lab_pin.sym} 1080 290 0 1 {name=l139 lab=ck2}
C {devices/lab_pin.sym} 1080 350 0 1 {name=l140 lab=vss}
T {wire} 1100 310 0 0 0.15 0.15 {}
T {10 fF at ck2 stands in for the latches' clock load and the clock inverter} 600 380 0 0 0.15 0.15 {}
T {converter 3, dummy load} 1200 -800 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1200 -700 0 0 {name=RL3a w=0.5e-6 l=9.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 -730 0 1 {name=l141 lab=vdd12d}
C {devices/lab_pin.sym} 1200 -670 0 1 {name=l142 lab=pre3_n}
C {sg13g2_pr/rppd.sym} 1500 -700 0 0 {name=RL3b w=0.5e-6 l=9.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1500 -730 0 1 {name=l143 lab=vdd12d}
C {devices/lab_pin.sym} 1500 -670 0 1 {name=l144 lab=pre3_p}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -580 0 0 {name=MI3a l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -610 0 1 {name=l145 lab=pre3_n}
C {devices/lab_pin.sym} 1180 -580 0 0 {name=l146 lab=p3}
C {devices/lab_pin.sym} 1220 -550 0 1 {name=l147 lab=pre3_tail}
C {devices/lab_pin.sym} 1220 -580 0 1 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -580 0 0 {name=MI3b l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 -610 0 1 {name=l149 lab=pre3_p}
C {devices/lab_pin.sym} 1480 -580 0 0 {name=l150 lab=n3}
C {devices/lab_pin.sym} 1520 -550 0 1 {name=l151 lab=pre3_tail}
C {devices/lab_pin.sym} 1520 -580 0 1 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -460 0 0 {name=MT3a l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -490 0 1 {name=l153 lab=pre3_tail}
C {devices/lab_pin.sym} 1180 -460 0 0 {name=l154 lab=nbias}
C {devices/lab_pin.sym} 1220 -430 0 1 {name=l155 lab=vss}
C {devices/lab_pin.sym} 1220 -460 0 1 {name=l156 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -320 0 0 {name=MM3a l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -350 0 1 {name=l157 lab=vdd12d}
C {devices/lab_pin.sym} 1180 -320 0 0 {name=l158 lab=amp3_mirror}
C {devices/lab_pin.sym} 1220 -290 0 1 {name=l159 lab=amp3_mirror}
C {devices/lab_pin.sym} 1220 -320 0 1 {name=l160 lab=vdd12d}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -320 0 0 {name=MM3b l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 -350 0 1 {name=l161 lab=vdd12d}
C {devices/lab_pin.sym} 1480 -320 0 0 {name=l162 lab=amp3_mirror}
C {devices/lab_pin.sym} 1520 -290 0 1 {name=l163 lab=amp3}
C {devices/lab_pin.sym} 1520 -320 0 1 {name=l164 lab=vdd12d}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -200 0 0 {name=MA3a l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -230 0 1 {name=l165 lab=amp3_mirror}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l166 lab=pre3_n}
C {devices/lab_pin.sym} 1220 -170 0 1 {name=l167 lab=amp3_tail}
C {devices/lab_pin.sym} 1220 -200 0 1 {name=l168 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -200 0 0 {name=MA3b l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 -230 0 1 {name=l169 lab=amp3}
C {devices/lab_pin.sym} 1480 -200 0 0 {name=l170 lab=pre3_p}
C {devices/lab_pin.sym} 1520 -170 0 1 {name=l171 lab=amp3_tail}
C {devices/lab_pin.sym} 1520 -200 0 1 {name=l172 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -80 0 0 {name=MT3b l=0.5u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -110 0 1 {name=l173 lab=amp3_tail}
C {devices/lab_pin.sym} 1180 -80 0 0 {name=l174 lab=nbias}
C {devices/lab_pin.sym} 1220 -50 0 1 {name=l175 lab=vss}
C {devices/lab_pin.sym} 1220 -80 0 1 {name=l176 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 60 0 0 {name=MS3a l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l177 lab=vdd12d}
C {devices/lab_pin.sym} 1180 60 0 0 {name=l178 lab=amp3}
C {devices/lab_pin.sym} 1220 90 0 1 {name=l179 lab=inv3}
C {devices/lab_pin.sym} 1220 60 0 1 {name=l180 lab=vdd12d}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 180 0 0 {name=MS3b l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 150 0 1 {name=l181 lab=inv3}
C {devices/lab_pin.sym} 1180 180 0 0 {name=l182 lab=amp3}
C {devices/lab_pin.sym} 1220 210 0 1 {name=l183 lab=vss}
C {devices/lab_pin.sym} 1220 180 0 1 {name=l184 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 60 0 0 {name=MS3c l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l185 lab=vdd12d}
C {devices/lab_pin.sym} 1480 60 0 0 {name=l186 lab=inv3}
C {devices/lab_pin.sym} 1520 90 0 1 {name=l187 lab=ck3}
C {devices/lab_pin.sym} 1520 60 0 1 {name=l188 lab=vdd12d}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 180 0 0 {name=MS3d l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 150 0 1 {name=l189 lab=ck3}
C {devices/lab_pin.sym} 1480 180 0 0 {name=l190 lab=inv3}
C {devices/lab_pin.sym} 1520 210 0 1 {name=l191 lab=vss}
C {devices/lab_pin.sym} 1520 180 0 1 {name=l192 lab=vss}
C {devices/capa.sym} 1200 320 0 0 {name=CW30 value=2f}
C {devices/lab_pin.sym} 1200 290 0 1 {name=l193 lab=pre3_p}
C {devices/lab_pin.sym} 1200 350 0 1 {name=l194 lab=vss}
T {wire} 1220 310 0 0 0.15 0.15 {}
C {devices/capa.sym} 1280 320 0 0 {name=CW31 value=2f}
C {devices/lab_pin.sym} 1280 290 0 1 {name=l195 lab=pre3_n}
C {devices/lab_pin.sym} 1280 350 0 1 {name=l196 lab=vss}
T {wire} 1300 310 0 0 0.15 0.15 {}
C {devices/capa.sym} 1360 320 0 0 {name=CW32 value=1f}
C {devices/lab_pin.sym} 1360 290 0 1 {name=l197 lab=pre3_tail}
C {devices/lab_pin.sym} 1360 350 0 1 {name=l198 lab=vss}
T {wire} 1380 310 0 0 0.15 0.15 {}
C {devices/capa.sym} 1440 320 0 0 {name=CW33 value=1f}
C {devices/lab_pin.sym} 1440 290 0 1 {name=l199 lab=amp3}
C {devices/lab_pin.sym} 1440 350 0 1 {name=l200 lab=vss}
T {wire} 1460 310 0 0 0.15 0.15 {}
C {devices/capa.sym} 1520 320 0 0 {name=CW34 value=1f}
C {devices/lab_pin.sym} 1520 290 0 1 {name=l201 lab=amp3_tail}
C {devices/lab_pin.sym} 1520 350 0 1 {name=l202 lab=vss}
T {wire} 1540 310 0 0 0.15 0.15 {}
C {devices/capa.sym} 1600 320 0 0 {name=CW35 value=1f}
C {devices/lab_pin.sym} 1600 290 0 1 {name=l203 lab=inv3}
C {devices/lab_pin.sym} 1600 350 0 1 {name=l204 lab=vss}
T {wire} 1620 310 0 0 0.15 0.15 {}
C {devices/capa.sym} 1680 320 0 0 {name=CW36 value=10f}
C {devices/lab_pin.sym} 1680 290 0 1 {name=l205 lab=ck3}
C {devices/lab_pin.sym} 1680 350 0 1 {name=l206 lab=vss}
T {wire} 1700 310 0 0 0.15 0.15 {}
T {10 fF at ck3 stands in for the latches' clock load and the clock inverter} 1200 380 0 0 0.15 0.15 {}
T {each stage latches its own inverted output, so it toggles from any start; static latches hold their state while the clock stops and leave no node floating at the operating point} 0 440 0 0 0.2 0.2 {}
T {clock complement} -600 500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 600 0 0 {name=MC1a l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -580 570 0 1 {name=l207 lab=vdd12d}
C {devices/lab_pin.sym} -620 600 0 0 {name=l208 lab=ck1}
C {devices/lab_pin.sym} -580 630 0 1 {name=l209 lab=ck1_b}
C {devices/lab_pin.sym} -580 600 0 1 {name=l210 lab=vdd12d}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 720 0 0 {name=MC1b l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -580 690 0 1 {name=l211 lab=ck1_b}
C {devices/lab_pin.sym} -620 720 0 0 {name=l212 lab=ck1}
C {devices/lab_pin.sym} -580 750 0 1 {name=l213 lab=vss}
C {devices/lab_pin.sym} -580 720 0 1 {name=l214 lab=vss}
T {2u/1u: the latches' clock edges stay sharp at 2.3 GHz; inv1 alone could not also drive them} -540 860 0 0 0.15 0.15 {}
C {devices/capa.sym} -600 900 0 0 {name=CC1 value=2f}
C {devices/lab_pin.sym} -600 870 0 1 {name=l215 lab=ck1_b}
C {devices/lab_pin.sym} -600 930 0 1 {name=l216 lab=vss}
T {wire} -580 890 0 0 0.15 0.15 {}
T {divide-by-2 stage 1} 0 500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MG1a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l217 lab=l1_a}
C {devices/lab_pin.sym} -20 600 0 0 {name=l218 lab=ck1_b}
C {devices/lab_pin.sym} 20 630 0 1 {name=l219 lab=q1_b}
C {devices/lab_pin.sym} 20 600 0 1 {name=l220 lab=vss}
T {0.5u/1u: toggles at the 2.3 GHz ring of ff_hot code 31 with room} 60 580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 720 0 0 {name=MG1b l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 690 0 1 {name=l221 lab=q1_b}
C {devices/lab_pin.sym} -20 720 0 0 {name=l222 lab=ck1}
C {devices/lab_pin.sym} 20 750 0 1 {name=l223 lab=l1_a}
C {devices/lab_pin.sym} 20 720 0 1 {name=l224 lab=vdd12d}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 600 0 0 {name=MN1a l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 270 570 0 1 {name=l225 lab=vdd12d}
C {devices/lab_pin.sym} 230 600 0 0 {name=l226 lab=l1_a}
C {devices/lab_pin.sym} 270 630 0 1 {name=l227 lab=l1_m}
C {devices/lab_pin.sym} 270 600 0 1 {name=l228 lab=vdd12d}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 720 0 0 {name=MN1b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 270 690 0 1 {name=l229 lab=l1_m}
C {devices/lab_pin.sym} 230 720 0 0 {name=l230 lab=l1_a}
C {devices/lab_pin.sym} 270 750 0 1 {name=l231 lab=vss}
C {devices/lab_pin.sym} 270 720 0 1 {name=l232 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 600 0 0 {name=MK1a l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 570 0 1 {name=l233 lab=vdd12d}
C {devices/lab_pin.sym} 480 600 0 0 {name=l234 lab=ck1_b}
C {devices/lab_pin.sym} 520 630 0 1 {name=l235 lab=mk1_p}
C {devices/lab_pin.sym} 520 600 0 1 {name=l236 lab=vdd12d}
T {0.3u: weak, and off while its gate is open} 560 580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 720 0 0 {name=MK1b l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 690 0 1 {name=l237 lab=mk1_p}
C {devices/lab_pin.sym} 480 720 0 0 {name=l238 lab=l1_m}
C {devices/lab_pin.sym} 520 750 0 1 {name=l239 lab=l1_a}
C {devices/lab_pin.sym} 520 720 0 1 {name=l240 lab=vdd12d}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 840 0 0 {name=MK1c l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 810 0 1 {name=l241 lab=l1_a}
C {devices/lab_pin.sym} 480 840 0 0 {name=l242 lab=l1_m}
C {devices/lab_pin.sym} 520 870 0 1 {name=l243 lab=mk1_n}
C {devices/lab_pin.sym} 520 840 0 1 {name=l244 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 960 0 0 {name=MK1d l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 930 0 1 {name=l245 lab=mk1_n}
C {devices/lab_pin.sym} 480 960 0 0 {name=l246 lab=ck1}
C {devices/lab_pin.sym} 520 990 0 1 {name=l247 lab=vss}
C {devices/lab_pin.sym} 520 960 0 1 {name=l248 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 600 0 0 {name=MG1c l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 770 570 0 1 {name=l249 lab=l1_b}
C {devices/lab_pin.sym} 730 600 0 0 {name=l250 lab=ck1}
C {devices/lab_pin.sym} 770 630 0 1 {name=l251 lab=l1_m}
C {devices/lab_pin.sym} 770 600 0 1 {name=l252 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 720 0 0 {name=MG1d l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 770 690 0 1 {name=l253 lab=l1_m}
C {devices/lab_pin.sym} 730 720 0 0 {name=l254 lab=ck1_b}
C {devices/lab_pin.sym} 770 750 0 1 {name=l255 lab=l1_b}
C {devices/lab_pin.sym} 770 720 0 1 {name=l256 lab=vdd12d}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 600 0 0 {name=MO1a l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 570 0 1 {name=l257 lab=vdd12d}
C {devices/lab_pin.sym} 980 600 0 0 {name=l258 lab=l1_b}
C {devices/lab_pin.sym} 1020 630 0 1 {name=l259 lab=q1}
C {devices/lab_pin.sym} 1020 600 0 1 {name=l260 lab=vdd12d}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 720 0 0 {name=MO1b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 690 0 1 {name=l261 lab=q1}
C {devices/lab_pin.sym} 980 720 0 0 {name=l262 lab=l1_b}
C {devices/lab_pin.sym} 1020 750 0 1 {name=l263 lab=vss}
C {devices/lab_pin.sym} 1020 720 0 1 {name=l264 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 600 0 0 {name=ML1a l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1270 570 0 1 {name=l265 lab=vdd12d}
C {devices/lab_pin.sym} 1230 600 0 0 {name=l266 lab=ck1}
C {devices/lab_pin.sym} 1270 630 0 1 {name=l267 lab=ml1_p}
C {devices/lab_pin.sym} 1270 600 0 1 {name=l268 lab=vdd12d}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 720 0 0 {name=ML1b l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1270 690 0 1 {name=l269 lab=ml1_p}
C {devices/lab_pin.sym} 1230 720 0 0 {name=l270 lab=q1}
C {devices/lab_pin.sym} 1270 750 0 1 {name=l271 lab=l1_b}
C {devices/lab_pin.sym} 1270 720 0 1 {name=l272 lab=vdd12d}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 840 0 0 {name=ML1c l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1270 810 0 1 {name=l273 lab=l1_b}
C {devices/lab_pin.sym} 1230 840 0 0 {name=l274 lab=q1}
C {devices/lab_pin.sym} 1270 870 0 1 {name=l275 lab=ml1_n}
C {devices/lab_pin.sym} 1270 840 0 1 {name=l276 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 960 0 0 {name=ML1d l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1270 930 0 1 {name=l277 lab=ml1_n}
C {devices/lab_pin.sym} 1230 960 0 0 {name=l278 lab=ck1_b}
C {devices/lab_pin.sym} 1270 990 0 1 {name=l279 lab=vss}
C {devices/lab_pin.sym} 1270 960 0 1 {name=l280 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 600 0 0 {name=MQ1a l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 570 0 1 {name=l281 lab=vdd12d}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l282 lab=q1}
C {devices/lab_pin.sym} 1620 630 0 1 {name=l283 lab=q1_b}
C {devices/lab_pin.sym} 1620 600 0 1 {name=l284 lab=vdd12d}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 720 0 0 {name=MQ1b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 690 0 1 {name=l285 lab=q1_b}
C {devices/lab_pin.sym} 1580 720 0 0 {name=l286 lab=q1}
C {devices/lab_pin.sym} 1620 750 0 1 {name=l287 lab=vss}
C {devices/lab_pin.sym} 1620 720 0 1 {name=l288 lab=vss}
T {divide-by-2 stage 2} 1900 500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 600 0 0 {name=MG2a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 570 0 1 {name=l289 lab=l2_a}
C {devices/lab_pin.sym} 1880 600 0 0 {name=l290 lab=q1}
C {devices/lab_pin.sym} 1920 630 0 1 {name=l291 lab=q2_b}
C {devices/lab_pin.sym} 1920 600 0 1 {name=l292 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 720 0 0 {name=MG2b l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 690 0 1 {name=l293 lab=q2_b}
C {devices/lab_pin.sym} 1880 720 0 0 {name=l294 lab=q1_b}
C {devices/lab_pin.sym} 1920 750 0 1 {name=l295 lab=l2_a}
C {devices/lab_pin.sym} 1920 720 0 1 {name=l296 lab=vdd12d}
C {sg13g2_pr/sg13_lv_pmos.sym} 2150 600 0 0 {name=MN2a l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2170 570 0 1 {name=l297 lab=vdd12d}
C {devices/lab_pin.sym} 2130 600 0 0 {name=l298 lab=l2_a}
C {devices/lab_pin.sym} 2170 630 0 1 {name=l299 lab=l2_m}
C {devices/lab_pin.sym} 2170 600 0 1 {name=l300 lab=vdd12d}
C {sg13g2_pr/sg13_lv_nmos.sym} 2150 720 0 0 {name=MN2b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2170 690 0 1 {name=l301 lab=l2_m}
C {devices/lab_pin.sym} 2130 720 0 0 {name=l302 lab=l2_a}
C {devices/lab_pin.sym} 2170 750 0 1 {name=l303 lab=vss}
C {devices/lab_pin.sym} 2170 720 0 1 {name=l304 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 600 0 0 {name=MK2a l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 570 0 1 {name=l305 lab=vdd12d}
C {devices/lab_pin.sym} 2380 600 0 0 {name=l306 lab=q1}
C {devices/lab_pin.sym} 2420 630 0 1 {name=l307 lab=mk2_p}
C {devices/lab_pin.sym} 2420 600 0 1 {name=l308 lab=vdd12d}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 720 0 0 {name=MK2b l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 690 0 1 {name=l309 lab=mk2_p}
C {devices/lab_pin.sym} 2380 720 0 0 {name=l310 lab=l2_m}
C {devices/lab_pin.sym} 2420 750 0 1 {name=l311 lab=l2_a}
C {devices/lab_pin.sym} 2420 720 0 1 {name=l312 lab=vdd12d}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 840 0 0 {name=MK2c l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 810 0 1 {name=l313 lab=l2_a}
C {devices/lab_pin.sym} 2380 840 0 0 {name=l314 lab=l2_m}
C {devices/lab_pin.sym} 2420 870 0 1 {name=l315 lab=mk2_n}
C {devices/lab_pin.sym} 2420 840 0 1 {name=l316 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 960 0 0 {name=MK2d l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 930 0 1 {name=l317 lab=mk2_n}
C {devices/lab_pin.sym} 2380 960 0 0 {name=l318 lab=q1_b}
C {devices/lab_pin.sym} 2420 990 0 1 {name=l319 lab=vss}
C {devices/lab_pin.sym} 2420 960 0 1 {name=l320 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2650 600 0 0 {name=MG2c l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2670 570 0 1 {name=l321 lab=l2_b}
C {devices/lab_pin.sym} 2630 600 0 0 {name=l322 lab=q1_b}
C {devices/lab_pin.sym} 2670 630 0 1 {name=l323 lab=l2_m}
C {devices/lab_pin.sym} 2670 600 0 1 {name=l324 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2650 720 0 0 {name=MG2d l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2670 690 0 1 {name=l325 lab=l2_m}
C {devices/lab_pin.sym} 2630 720 0 0 {name=l326 lab=q1}
C {devices/lab_pin.sym} 2670 750 0 1 {name=l327 lab=l2_b}
C {devices/lab_pin.sym} 2670 720 0 1 {name=l328 lab=vdd12d}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 600 0 0 {name=MO2a l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2920 570 0 1 {name=l329 lab=vdd12d}
C {devices/lab_pin.sym} 2880 600 0 0 {name=l330 lab=l2_b}
C {devices/lab_pin.sym} 2920 630 0 1 {name=l331 lab=q2}
C {devices/lab_pin.sym} 2920 600 0 1 {name=l332 lab=vdd12d}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 720 0 0 {name=MO2b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2920 690 0 1 {name=l333 lab=q2}
C {devices/lab_pin.sym} 2880 720 0 0 {name=l334 lab=l2_b}
C {devices/lab_pin.sym} 2920 750 0 1 {name=l335 lab=vss}
C {devices/lab_pin.sym} 2920 720 0 1 {name=l336 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3150 600 0 0 {name=ML2a l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3170 570 0 1 {name=l337 lab=vdd12d}
C {devices/lab_pin.sym} 3130 600 0 0 {name=l338 lab=q1_b}
C {devices/lab_pin.sym} 3170 630 0 1 {name=l339 lab=ml2_p}
C {devices/lab_pin.sym} 3170 600 0 1 {name=l340 lab=vdd12d}
C {sg13g2_pr/sg13_lv_pmos.sym} 3150 720 0 0 {name=ML2b l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3170 690 0 1 {name=l341 lab=ml2_p}
C {devices/lab_pin.sym} 3130 720 0 0 {name=l342 lab=q2}
C {devices/lab_pin.sym} 3170 750 0 1 {name=l343 lab=l2_b}
C {devices/lab_pin.sym} 3170 720 0 1 {name=l344 lab=vdd12d}
C {sg13g2_pr/sg13_lv_nmos.sym} 3150 840 0 0 {name=ML2c l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3170 810 0 1 {name=l345 lab=l2_b}
C {devices/lab_pin.sym} 3130 840 0 0 {name=l346 lab=q2}
C {devices/lab_pin.sym} 3170 870 0 1 {name=l347 lab=ml2_n}
C {devices/lab_pin.sym} 3170 840 0 1 {name=l348 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3150 960 0 0 {name=ML2d l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3170 930 0 1 {name=l349 lab=ml2_n}
C {devices/lab_pin.sym} 3130 960 0 0 {name=l350 lab=q1}
C {devices/lab_pin.sym} 3170 990 0 1 {name=l351 lab=vss}
C {devices/lab_pin.sym} 3170 960 0 1 {name=l352 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 600 0 0 {name=MQ2a l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3520 570 0 1 {name=l353 lab=vdd12d}
C {devices/lab_pin.sym} 3480 600 0 0 {name=l354 lab=q2}
C {devices/lab_pin.sym} 3520 630 0 1 {name=l355 lab=q2_b}
C {devices/lab_pin.sym} 3520 600 0 1 {name=l356 lab=vdd12d}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 720 0 0 {name=MQ2b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3520 690 0 1 {name=l357 lab=q2_b}
C {devices/lab_pin.sym} 3480 720 0 0 {name=l358 lab=q2}
C {devices/lab_pin.sym} 3520 750 0 1 {name=l359 lab=vss}
C {devices/lab_pin.sym} 3520 720 0 1 {name=l360 lab=vss}
T {divide-by-2 stage 3} 3800 500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 600 0 0 {name=MG3a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3820 570 0 1 {name=l361 lab=l3_a}
C {devices/lab_pin.sym} 3780 600 0 0 {name=l362 lab=q2}
C {devices/lab_pin.sym} 3820 630 0 1 {name=l363 lab=q3_b}
C {devices/lab_pin.sym} 3820 600 0 1 {name=l364 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 720 0 0 {name=MG3b l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3820 690 0 1 {name=l365 lab=q3_b}
C {devices/lab_pin.sym} 3780 720 0 0 {name=l366 lab=q2_b}
C {devices/lab_pin.sym} 3820 750 0 1 {name=l367 lab=l3_a}
C {devices/lab_pin.sym} 3820 720 0 1 {name=l368 lab=vdd12d}
C {sg13g2_pr/sg13_lv_pmos.sym} 4050 600 0 0 {name=MN3a l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4070 570 0 1 {name=l369 lab=vdd12d}
C {devices/lab_pin.sym} 4030 600 0 0 {name=l370 lab=l3_a}
C {devices/lab_pin.sym} 4070 630 0 1 {name=l371 lab=l3_m}
C {devices/lab_pin.sym} 4070 600 0 1 {name=l372 lab=vdd12d}
C {sg13g2_pr/sg13_lv_nmos.sym} 4050 720 0 0 {name=MN3b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4070 690 0 1 {name=l373 lab=l3_m}
C {devices/lab_pin.sym} 4030 720 0 0 {name=l374 lab=l3_a}
C {devices/lab_pin.sym} 4070 750 0 1 {name=l375 lab=vss}
C {devices/lab_pin.sym} 4070 720 0 1 {name=l376 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4300 600 0 0 {name=MK3a l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4320 570 0 1 {name=l377 lab=vdd12d}
C {devices/lab_pin.sym} 4280 600 0 0 {name=l378 lab=q2}
C {devices/lab_pin.sym} 4320 630 0 1 {name=l379 lab=mk3_p}
C {devices/lab_pin.sym} 4320 600 0 1 {name=l380 lab=vdd12d}
C {sg13g2_pr/sg13_lv_pmos.sym} 4300 720 0 0 {name=MK3b l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4320 690 0 1 {name=l381 lab=mk3_p}
C {devices/lab_pin.sym} 4280 720 0 0 {name=l382 lab=l3_m}
C {devices/lab_pin.sym} 4320 750 0 1 {name=l383 lab=l3_a}
C {devices/lab_pin.sym} 4320 720 0 1 {name=l384 lab=vdd12d}
C {sg13g2_pr/sg13_lv_nmos.sym} 4300 840 0 0 {name=MK3c l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4320 810 0 1 {name=l385 lab=l3_a}
C {devices/lab_pin.sym} 4280 840 0 0 {name=l386 lab=l3_m}
C {devices/lab_pin.sym} 4320 870 0 1 {name=l387 lab=mk3_n}
C {devices/lab_pin.sym} 4320 840 0 1 {name=l388 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4300 960 0 0 {name=MK3d l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4320 930 0 1 {name=l389 lab=mk3_n}
C {devices/lab_pin.sym} 4280 960 0 0 {name=l390 lab=q2_b}
C {devices/lab_pin.sym} 4320 990 0 1 {name=l391 lab=vss}
C {devices/lab_pin.sym} 4320 960 0 1 {name=l392 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4550 600 0 0 {name=MG3c l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4570 570 0 1 {name=l393 lab=l3_b}
C {devices/lab_pin.sym} 4530 600 0 0 {name=l394 lab=q2_b}
C {devices/lab_pin.sym} 4570 630 0 1 {name=l395 lab=l3_m}
C {devices/lab_pin.sym} 4570 600 0 1 {name=l396 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4550 720 0 0 {name=MG3d l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4570 690 0 1 {name=l397 lab=l3_m}
C {devices/lab_pin.sym} 4530 720 0 0 {name=l398 lab=q2}
C {devices/lab_pin.sym} 4570 750 0 1 {name=l399 lab=l3_b}
C {devices/lab_pin.sym} 4570 720 0 1 {name=l400 lab=vdd12d}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 600 0 0 {name=MO3a l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4820 570 0 1 {name=l401 lab=vdd12d}
C {devices/lab_pin.sym} 4780 600 0 0 {name=l402 lab=l3_b}
C {devices/lab_pin.sym} 4820 630 0 1 {name=l403 lab=q3}
C {devices/lab_pin.sym} 4820 600 0 1 {name=l404 lab=vdd12d}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 720 0 0 {name=MO3b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4820 690 0 1 {name=l405 lab=q3}
C {devices/lab_pin.sym} 4780 720 0 0 {name=l406 lab=l3_b}
C {devices/lab_pin.sym} 4820 750 0 1 {name=l407 lab=vss}
C {devices/lab_pin.sym} 4820 720 0 1 {name=l408 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 5050 600 0 0 {name=ML3a l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 5070 570 0 1 {name=l409 lab=vdd12d}
C {devices/lab_pin.sym} 5030 600 0 0 {name=l410 lab=q2_b}
C {devices/lab_pin.sym} 5070 630 0 1 {name=l411 lab=ml3_p}
C {devices/lab_pin.sym} 5070 600 0 1 {name=l412 lab=vdd12d}
C {sg13g2_pr/sg13_lv_pmos.sym} 5050 720 0 0 {name=ML3b l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 5070 690 0 1 {name=l413 lab=ml3_p}
C {devices/lab_pin.sym} 5030 720 0 0 {name=l414 lab=q3}
C {devices/lab_pin.sym} 5070 750 0 1 {name=l415 lab=l3_b}
C {devices/lab_pin.sym} 5070 720 0 1 {name=l416 lab=vdd12d}
C {sg13g2_pr/sg13_lv_nmos.sym} 5050 840 0 0 {name=ML3c l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5070 810 0 1 {name=l417 lab=l3_b}
C {devices/lab_pin.sym} 5030 840 0 0 {name=l418 lab=q3}
C {devices/lab_pin.sym} 5070 870 0 1 {name=l419 lab=ml3_n}
C {devices/lab_pin.sym} 5070 840 0 1 {name=l420 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5050 960 0 0 {name=ML3d l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5070 930 0 1 {name=l421 lab=ml3_n}
C {devices/lab_pin.sym} 5030 960 0 0 {name=l422 lab=q2}
C {devices/lab_pin.sym} 5070 990 0 1 {name=l423 lab=vss}
C {devices/lab_pin.sym} 5070 960 0 1 {name=l424 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 5400 600 0 0 {name=MF3a l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 5420 570 0 1 {name=l425 lab=vdd12d}
C {devices/lab_pin.sym} 5380 600 0 0 {name=l426 lab=q3}
C {devices/lab_pin.sym} 5420 630 0 1 {name=l427 lab=q3_b}
C {devices/lab_pin.sym} 5420 600 0 1 {name=l428 lab=vdd12d}
C {sg13g2_pr/sg13_lv_nmos.sym} 5400 720 0 0 {name=MF3b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5420 690 0 1 {name=l429 lab=q3_b}
C {devices/lab_pin.sym} 5380 720 0 0 {name=l430 lab=q3}
C {devices/lab_pin.sym} 5420 750 0 1 {name=l431 lab=vss}
C {devices/lab_pin.sym} 5420 720 0 1 {name=l432 lab=vss}
T {output driver} 5700 500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5700 600 0 0 {name=MQ3a l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 5720 570 0 1 {name=l433 lab=vdd12d}
C {devices/lab_pin.sym} 5680 600 0 0 {name=l434 lab=q3}
C {devices/lab_pin.sym} 5720 630 0 1 {name=l435 lab=clk_div}
C {devices/lab_pin.sym} 5720 600 0 1 {name=l436 lab=vdd12d}
C {sg13g2_pr/sg13_lv_nmos.sym} 5700 720 0 0 {name=MQ3b l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5720 690 0 1 {name=l437 lab=clk_div}
C {devices/lab_pin.sym} 5680 720 0 0 {name=l438 lab=q3}
C {devices/lab_pin.sym} 5720 750 0 1 {name=l439 lab=vss}
C {devices/lab_pin.sym} 5720 720 0 1 {name=l440 lab=vss}
C {devices/capa.sym} 1600 900 0 0 {name=CQ1 value=2f}
C {devices/lab_pin.sym} 1600 870 0 1 {name=l441 lab=q1_b}
C {devices/lab_pin.sym} 1600 930 0 1 {name=l442 lab=vss}
T {wire} 1620 890 0 0 0.15 0.15 {}
C {devices/capa.sym} 3500 900 0 0 {name=CQ2 value=2f}
C {devices/lab_pin.sym} 3500 870 0 1 {name=l443 lab=q2_b}
C {devices/lab_pin.sym} 3500 930 0 1 {name=l444 lab=vss}
T {wire} 3520 890 0 0 0.15 0.15 {}
C {devices/capa.sym} 5700 900 0 0 {name=CQ3 value=1f}
C {devices/lab_pin.sym} 5700 870 0 1 {name=l445 lab=q3}
C {devices/lab_pin.sym} 5700 930 0 1 {name=l446 lab=vss}
T {wire} 5720 890 0 0 0.15 0.15 {}
