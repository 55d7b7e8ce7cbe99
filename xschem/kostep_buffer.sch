v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by xschem/gen/buffer.py, so edit the script and run it again} -400 -1300 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -1200 0 0 {name=p1 lab=vdd12d}
C {devices/iopin.sym} -400 -1170 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -1140 0 0 {name=p3 lab=sum}
C {devices/ipin.sym} -400 -1110 0 0 {name=p4 lab=dummy}
C {devices/ipin.sym} -400 -1080 0 0 {name=p5 lab=ibuf}
C {devices/opin.sym} -400 -1050 0 0 {name=p6 lab=out}
T {constant-gm reference} 0 -1300 0 0 0.3 0.3 {}
T {every stage runs at the reference's density, chosen for the most gain at 6 GHz at ff_hot within 3.6 mA} 0 -1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -1200 0 0 {name=M1 l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -1230 0 1 {name=l1 lab=vdd12d}
C {devices/lab_pin.sym} -20 -1200 0 0 {name=l2 lab=pbias}
C {devices/lab_pin.sym} 20 -1170 0 1 {name=l3 lab=nbias}
C {devices/lab_pin.sym} 20 -1200 0 1 {name=l4 lab=vdd12d}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -1200 0 0 {name=M2 l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -1230 0 1 {name=l5 lab=vdd12d}
C {devices/lab_pin.sym} 380 -1200 0 0 {name=l6 lab=pbias}
C {devices/lab_pin.sym} 420 -1170 0 1 {name=l7 lab=pbias}
C {devices/lab_pin.sym} 420 -1200 0 1 {name=l8 lab=vdd12d}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -1050 0 0 {name=M3 l=0.13u w=0.64u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -1080 0 1 {name=l9 lab=nbias}
C {devices/lab_pin.sym} -20 -1050 0 0 {name=l10 lab=nbias}
C {devices/lab_pin.sym} 20 -1020 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 20 -1050 0 1 {name=l12 lab=vss}
T {the density of every common-source stage} 60 -1070 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -1050 0 0 {name=M4 l=0.13u w=2.57u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -1080 0 1 {name=l13 lab=pbias}
C {devices/lab_pin.sym} 380 -1050 0 0 {name=l14 lab=nbias}
C {devices/lab_pin.sym} 420 -1020 0 1 {name=l15 lab=reference}
C {devices/lab_pin.sym} 420 -1050 0 1 {name=l16 lab=vss}
T {K = 4} 460 -1070 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 600 -1050 0 0 {name=R1 w=0.5u l=7.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 -1080 0 1 {name=l17 lab=reference}
C {devices/lab_pin.sym} 600 -1020 0 1 {name=l18 lab=vss}
T {4 kohm, same material as the loads} 630 -1060 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 800 -1050 0 0 {name=C1 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -1080 0 1 {name=l19 lab=nbias}
C {devices/lab_pin.sym} 800 -1020 0 1 {name=l20 lab=vss}
C {devices/capa.sym} 1000 -1050 0 0 {name=C90 value=3f}
C {devices/lab_pin.sym} 1000 -1080 0 1 {name=l21 lab=nbias}
C {devices/lab_pin.sym} 1000 -1020 0 1 {name=l22 lab=vss}
T {wire} 1020 -1060 0 0 0.15 0.15 {}
C {devices/capa.sym} 1200 -1050 0 0 {name=C91 value=3f}
C {devices/lab_pin.sym} 1200 -1080 0 1 {name=l23 lab=pbias}
C {devices/lab_pin.sym} 1200 -1020 0 1 {name=l24 lab=vss}
T {wire} 1220 -1060 0 0 0.15 0.15 {}
C {devices/capa.sym} 1400 -1050 0 0 {name=C92 value=1f}
C {devices/lab_pin.sym} 1400 -1080 0 1 {name=l25 lab=reference}
C {devices/lab_pin.sym} 1400 -1020 0 1 {name=l26 lab=vss}
T {wire} 1420 -1060 0 0 0.15 0.15 {}
T {start-up from ibuf} 1600 -1300 0 0 0.3 0.3 {}
T {ibuf lifts its diode and M7 pulls pbias down until nbias lets M6 take the whole of ibuf} 1600 -1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -1200 0 0 {name=M5 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -1230 0 1 {name=l27 lab=ibuf}
C {devices/lab_pin.sym} 1580 -1200 0 0 {name=l28 lab=ibuf}
C {devices/lab_pin.sym} 1620 -1170 0 1 {name=l29 lab=vss}
C {devices/lab_pin.sym} 1620 -1200 0 1 {name=l30 lab=vss}
T {weak clamp, so M6 wins once the reference runs} 1660 -1220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -1200 0 0 {name=M6 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 -1230 0 1 {name=l31 lab=ibuf}
C {devices/lab_pin.sym} 1980 -1200 0 0 {name=l32 lab=nbias}
C {devices/lab_pin.sym} 2020 -1170 0 1 {name=l33 lab=vss}
C {devices/lab_pin.sym} 2020 -1200 0 1 {name=l34 lab=vss}
T {sinks several times ibuf at the reference's gate voltage} 2060 -1220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -1200 0 0 {name=M7 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 -1230 0 1 {name=l35 lab=pbias}
C {devices/lab_pin.sym} 2380 -1200 0 0 {name=l36 lab=ibuf}
C {devices/lab_pin.sym} 2420 -1170 0 1 {name=l37 lab=vss}
C {devices/lab_pin.sym} 2420 -1200 0 1 {name=l38 lab=vss}
C {devices/capa.sym} 2600 -1200 0 0 {name=C93 value=2f}
C {devices/lab_pin.sym} 2600 -1230 0 1 {name=l39 lab=ibuf}
C {devices/lab_pin.sym} 2600 -1170 0 1 {name=l40 lab=vss}
T {wire} 2620 -1210 0 0 0.15 0.15 {}
T {first stage bias} 0 -900 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -850 0 0 {name=M8 l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -880 0 1 {name=l41 lab=vdd12d}
C {devices/lab_pin.sym} -20 -850 0 0 {name=l42 lab=pbias}
C {devices/lab_pin.sym} 20 -820 0 1 {name=l43 lab=tail}
C {devices/lab_pin.sym} 20 -850 0 1 {name=l44 lab=vdd12d}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -700 0 0 {name=M9 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -730 0 1 {name=l45 lab=tail}
C {devices/lab_pin.sym} -20 -700 0 0 {name=l46 lab=tail}
C {devices/lab_pin.sym} 20 -670 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 20 -700 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -850 0 0 {name=M10 l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -880 0 1 {name=l49 lab=vdd12d}
C {devices/lab_pin.sym} 380 -850 0 0 {name=l50 lab=pbias}
C {devices/lab_pin.sym} 420 -820 0 1 {name=l51 lab=bias1}
C {devices/lab_pin.sym} 420 -850 0 1 {name=l52 lab=vdd12d}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -700 0 0 {name=M11 l=0.13u w=0.39u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -730 0 1 {name=l53 lab=bias1}
C {devices/lab_pin.sym} 380 -700 0 0 {name=l54 lab=bias1}
C {devices/lab_pin.sym} 420 -670 0 1 {name=l55 lab=replica}
C {devices/lab_pin.sym} 420 -700 0 1 {name=l56 lab=vss}
T {the pair's density} 460 -720 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 600 -700 0 0 {name=R2 w=0.5u l=11.79u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 -730 0 1 {name=l57 lab=replica}
C {devices/lab_pin.sym} 600 -670 0 1 {name=l58 lab=vss}
T {6.3 kohm: 0.17 to 0.21 V over the corners, about the tails' saturation voltage} 630 -710 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 800 -700 0 0 {name=C2 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -730 0 1 {name=l59 lab=bias1}
C {devices/lab_pin.sym} 800 -670 0 1 {name=l60 lab=vss}
C {devices/capa.sym} 1000 -700 0 0 {name=C94 value=3f}
C {devices/lab_pin.sym} 1000 -730 0 1 {name=l61 lab=tail}
C {devices/lab_pin.sym} 1000 -670 0 1 {name=l62 lab=vss}
T {wire} 1020 -710 0 0 0.15 0.15 {}
C {devices/capa.sym} 1200 -700 0 0 {name=C95 value=3f}
C {devices/lab_pin.sym} 1200 -730 0 1 {name=l63 lab=bias1}
C {devices/lab_pin.sym} 1200 -670 0 1 {name=l64 lab=vss}
T {wire} 1220 -710 0 0 0.15 0.15 {}
C {devices/capa.sym} 1400 -700 0 0 {name=C96 value=1f}
C {devices/lab_pin.sym} 1400 -730 0 1 {name=l65 lab=replica}
C {devices/lab_pin.sym} 1400 -670 0 1 {name=l66 lab=vss}
T {wire} 1420 -710 0 0 0.15 0.15 {}
T {differential first stage} 0 -550 0 0 0.3 0.3 {}
T {the source network leaves the pair about 2.8 times more gain at 6 GHz than at low frequency} 0 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -450 0 0 {name=C1a model=cap_cmim w=9u l=9u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -480 0 1 {name=l67 lab=gate1a}
C {devices/lab_pin.sym} 0 -420 0 1 {name=l68 lab=sum}
T {120 fF in series with the gate, holding the input under 15 fF} 30 -460 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 200 -450 0 0 {name=R1a w=0.5u l=15u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 -480 0 1 {name=l69 lab=gate1a}
C {devices/lab_pin.sym} 200 -420 0 1 {name=l70 lab=bias1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=M1a l=0.13u w=7.59u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l71 lab=drain1a}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l72 lab=gate1a}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l73 lab=source1a}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l74 lab=vss}
T {input under 15 fF with neutralisation} 60 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -150 0 0 {name=M2a l=0.5u w=19.35u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l75 lab=source1a}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l76 lab=tail}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l77 lab=vss}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l78 lab=vss}
T {19 copies of the reference current} 60 -170 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 400 -300 0 0 {name=C3a model=cap_cmim w=1.41u l=1.41u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -330 0 1 {name=l79 lab=gate1a}
C {devices/lab_pin.sym} 400 -270 0 1 {name=l80 lab=drain1b}
T {3 fF across, cancelling the pair's Cgd} 430 -310 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 600 -300 0 0 {name=R3a w=1u l=2.92u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 -330 0 1 {name=l81 lab=vdd12d}
C {devices/lab_pin.sym} 600 -270 0 1 {name=l82 lab=drain1a}
C {devices/capa.sym} 800 -450 0 0 {name=C4a value=2f}
C {devices/lab_pin.sym} 800 -480 0 1 {name=l83 lab=gate1a}
C {devices/lab_pin.sym} 800 -420 0 1 {name=l84 lab=vss}
T {wire} 820 -460 0 0 0.15 0.15 {}
C {devices/capa.sym} 800 -300 0 0 {name=C5a value=4f}
C {devices/lab_pin.sym} 800 -330 0 1 {name=l85 lab=drain1a}
C {devices/lab_pin.sym} 800 -270 0 1 {name=l86 lab=vss}
T {wire} 820 -310 0 0 0.15 0.15 {}
C {devices/capa.sym} 800 -150 0 0 {name=C6a value=3f}
C {devices/lab_pin.sym} 800 -180 0 1 {name=l87 lab=source1a}
C {devices/lab_pin.sym} 800 -120 0 1 {name=l88 lab=vss}
T {wire} 820 -160 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1200 -450 0 0 {name=C1b model=cap_cmim w=9u l=9u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -480 0 1 {name=l89 lab=gate1b}
C {devices/lab_pin.sym} 1200 -420 0 1 {name=l90 lab=dummy}
T {120 fF in series with the gate, holding the input under 15 fF} 1230 -460 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1400 -450 0 0 {name=R1b w=0.5u l=15u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1400 -480 0 1 {name=l91 lab=gate1b}
C {devices/lab_pin.sym} 1400 -420 0 1 {name=l92 lab=bias1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -300 0 0 {name=M1b l=0.13u w=7.59u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -330 0 1 {name=l93 lab=drain1b}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l94 lab=gate1b}
C {devices/lab_pin.sym} 1220 -270 0 1 {name=l95 lab=source1b}
C {devices/lab_pin.sym} 1220 -300 0 1 {name=l96 lab=vss}
T {input under 15 fF with neutralisation} 1260 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -150 0 0 {name=M2b l=0.5u w=19.35u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -180 0 1 {name=l97 lab=source1b}
C {devices/lab_pin.sym} 1180 -150 0 0 {name=l98 lab=tail}
C {devices/lab_pin.sym} 1220 -120 0 1 {name=l99 lab=vss}
C {devices/lab_pin.sym} 1220 -150 0 1 {name=l100 lab=vss}
T {19 copies of the reference current} 1260 -170 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1600 -300 0 0 {name=C3b model=cap_cmim w=1.41u l=1.41u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 -330 0 1 {name=l101 lab=gate1b}
C {devices/lab_pin.sym} 1600 -270 0 1 {name=l102 lab=drain1a}
T {3 fF across, cancelling the pair's Cgd} 1630 -310 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1800 -300 0 0 {name=R3b w=1u l=2.92u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1800 -330 0 1 {name=l103 lab=vdd12d}
C {devices/lab_pin.sym} 1800 -270 0 1 {name=l104 lab=drain1b}
C {devices/capa.sym} 2000 -450 0 0 {name=C4b value=2f}
C {devices/lab_pin.sym} 2000 -480 0 1 {name=l105 lab=gate1b}
C {devices/lab_pin.sym} 2000 -420 0 1 {name=l106 lab=vss}
T {wire} 2020 -460 0 0 0.15 0.15 {}
C {devices/capa.sym} 2000 -300 0 0 {name=C5b value=4f}
C {devices/lab_pin.sym} 2000 -330 0 1 {name=l107 lab=drain1b}
C {devices/lab_pin.sym} 2000 -270 0 1 {name=l108 lab=vss}
T {wire} 2020 -310 0 0 0.15 0.15 {}
C {devices/capa.sym} 2000 -150 0 0 {name=C6b value=3f}
C {devices/lab_pin.sym} 2000 -180 0 1 {name=l109 lab=source1b}
C {devices/lab_pin.sym} 2000 -120 0 1 {name=l110 lab=vss}
T {wire} 2020 -160 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2200 -300 0 0 {name=C5 model=cap_cmim w=3.75u l=3.75u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2200 -330 0 1 {name=l111 lab=drain1b}
C {devices/lab_pin.sym} 2200 -270 0 1 {name=l112 lab=vss}
T {stands in for the second stage on drain1a, so the neutralisation and the inputs stay equal} 2230 -310 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2400 -150 0 0 {name=R4 w=1u l=3.34u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2400 -180 0 1 {name=l113 lab=source1a}
C {devices/lab_pin.sym} 2400 -120 0 1 {name=l114 lab=source1b}
T {0.94 kohm} 2430 -160 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2600 -150 0 0 {name=C4 model=cap_cmim w=11.1u l=11.1u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2600 -180 0 1 {name=l115 lab=source1a}
C {devices/lab_pin.sym} 2600 -120 0 1 {name=l116 lab=source1b}
T {185 fF, zero near 1 GHz} 2630 -160 0 0 0.15 0.15 {}
T {common-source stages from the reference through high-pass couplings} 0 0 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 100 0 0 {name=C12 model=cap_cmim w=10.92u l=10.92u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 70 0 1 {name=l117 lab=gate2}
C {devices/lab_pin.sym} 0 130 0 1 {name=l118 lab=drain1a}
C {sg13g2_pr/rhigh.sym} 200 100 0 0 {name=R12 w=0.5u l=14.7u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 70 0 1 {name=l119 lab=gate2}
C {devices/lab_pin.sym} 200 130 0 1 {name=l120 lab=nbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=M12 l=0.13u w=10.15u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 220 0 1 {name=l121 lab=drain2}
C {devices/lab_pin.sym} -20 250 0 0 {name=l122 lab=gate2}
C {devices/lab_pin.sym} 20 280 0 1 {name=l123 lab=vss}
C {devices/lab_pin.sym} 20 250 0 1 {name=l124 lab=vss}
T {about as wide as the first stage, so its Miller input does not bottleneck the pair} 60 230 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 400 250 0 0 {name=R22 w=1u l=3.61u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 220 0 1 {name=l125 lab=vdd12d}
C {devices/lab_pin.sym} 400 280 0 1 {name=l126 lab=drain2}
C {devices/capa.sym} 200 400 0 0 {name=C42 value=3f}
C {devices/lab_pin.sym} 200 370 0 1 {name=l127 lab=gate2}
C {devices/lab_pin.sym} 200 430 0 1 {name=l128 lab=vss}
T {wire} 220 390 0 0 0.15 0.15 {}
C {devices/capa.sym} 400 400 0 0 {name=C52 value=4f}
C {devices/lab_pin.sym} 400 370 0 1 {name=l129 lab=drain2}
C {devices/lab_pin.sym} 400 430 0 1 {name=l130 lab=vss}
T {wire} 420 390 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 800 100 0 0 {name=C13 model=cap_cmim w=11.16u l=11.16u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 70 0 1 {name=l131 lab=gate3}
C {devices/lab_pin.sym} 800 130 0 1 {name=l132 lab=drain2}
C {sg13g2_pr/rhigh.sym} 1000 100 0 0 {name=R13 w=0.5u l=7.36u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1000 70 0 1 {name=l133 lab=gate3}
C {devices/lab_pin.sym} 1000 130 0 1 {name=l134 lab=nbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 250 0 0 {name=M13 l=0.13u w=10.61u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 220 0 1 {name=l135 lab=drain3}
C {devices/lab_pin.sym} 780 250 0 0 {name=l136 lab=gate3}
C {devices/lab_pin.sym} 820 280 0 1 {name=l137 lab=vss}
C {devices/lab_pin.sym} 820 250 0 1 {name=l138 lab=vss}
C {sg13g2_pr/rppd.sym} 1200 250 0 0 {name=R23 w=1u l=3.38u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 220 0 1 {name=l139 lab=vdd12d}
C {devices/lab_pin.sym} 1200 280 0 1 {name=l140 lab=drain3}
C {devices/capa.sym} 1000 400 0 0 {name=C43 value=3f}
C {devices/lab_pin.sym} 1000 370 0 1 {name=l141 lab=gate3}
C {devices/lab_pin.sym} 1000 430 0 1 {name=l142 lab=vss}
T {wire} 1020 390 0 0 0.15 0.15 {}
C {devices/capa.sym} 1200 400 0 0 {name=C53 value=4f}
C {devices/lab_pin.sym} 1200 370 0 1 {name=l143 lab=drain3}
C {devices/lab_pin.sym} 1200 430 0 1 {name=l144 lab=vss}
T {wire} 1220 390 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1600 100 0 0 {name=C14 model=cap_cmim w=13.29u l=13.29u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 70 0 1 {name=l145 lab=gate4}
C {devices/lab_pin.sym} 1600 130 0 1 {name=l146 lab=drain3}
C {sg13g2_pr/rhigh.sym} 1800 100 0 0 {name=R14 w=0.5u l=15.27u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1800 70 0 1 {name=l147 lab=gate4}
C {devices/lab_pin.sym} 1800 130 0 1 {name=l148 lab=nbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 250 0 0 {name=M14 l=0.13u w=15.05u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 220 0 1 {name=l149 lab=out}
C {devices/lab_pin.sym} 1580 250 0 0 {name=l150 lab=gate4}
C {devices/lab_pin.sym} 1620 280 0 1 {name=l151 lab=vss}
C {devices/lab_pin.sym} 1620 250 0 1 {name=l152 lab=vss}
T {wider to drive the 30 fF input of the next stage} 1660 230 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2000 250 0 0 {name=R24 w=2u l=3.93u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2000 220 0 1 {name=l153 lab=vdd12d}
C {devices/lab_pin.sym} 2000 280 0 1 {name=l154 lab=out}
C {devices/capa.sym} 1800 400 0 0 {name=C44 value=3f}
C {devices/lab_pin.sym} 1800 370 0 1 {name=l155 lab=gate4}
C {devices/lab_pin.sym} 1800 430 0 1 {name=l156 lab=vss}
T {wire} 1820 390 0 0 0.15 0.15 {}
C {devices/capa.sym} 2000 400 0 0 {name=C54 value=5f}
C {devices/lab_pin.sym} 2000 370 0 1 {name=l157 lab=out}
C {devices/lab_pin.sym} 2000 430 0 1 {name=l158 lab=vss}
T {wire} 2020 390 0 0 0.15 0.15 {}
