v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by xschem/gen/combiner.py, so edit the script and run it again} -400 -1100 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -1000 0 0 {name=p1 lab=vdd12}
C {devices/iopin.sym} -400 -970 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -940 0 0 {name=p3 lab=t1}
C {devices/ipin.sym} -400 -910 0 0 {name=p4 lab=t2}
C {devices/ipin.sym} -400 -880 0 0 {name=p5 lab=t3}
C {devices/ipin.sym} -400 -850 0 0 {name=p6 lab=d1}
C {devices/ipin.sym} -400 -820 0 0 {name=p7 lab=d2}
C {devices/ipin.sym} -400 -790 0 0 {name=p8 lab=d3}
C {devices/ipin.sym} -400 -760 0 0 {name=p9 lab=itap}
C {devices/opin.sym} -400 -730 0 0 {name=p10 lab=sum}
C {devices/opin.sym} -400 -700 0 0 {name=p11 lab=dummy}
C {devices/opin.sym} -400 -670 0 0 {name=p12 lab=tg1}
C {devices/opin.sym} -400 -640 0 0 {name=p13 lab=dg1}
C {devices/opin.sym} -400 -610 0 0 {name=p14 lab=tg2}
C {devices/opin.sym} -400 -580 0 0 {name=p15 lab=dg2}
C {devices/opin.sym} -400 -550 0 0 {name=p16 lab=tg3}
C {devices/opin.sym} -400 -520 0 0 {name=p17 lab=dg3}
T {tail mirror} 0 -1100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -1000 0 0 {name=M1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -1030 0 1 {name=l1 lab=itap}
C {devices/lab_pin.sym} -20 -1000 0 0 {name=l2 lab=itap}
C {devices/lab_pin.sym} 20 -970 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 -1000 0 1 {name=l4 lab=vss}
T {unit of every tail, l=1u for matching tails} 60 -1020 0 0 0.15 0.15 {}
C {devices/capa.sym} 400 -1000 0 0 {name=C1 value=20f}
C {devices/lab_pin.sym} 400 -1030 0 1 {name=l5 lab=itap}
C {devices/lab_pin.sym} 400 -970 0 1 {name=l6 lab=vss}
T {wire} 420 -1010 0 0 0.15 0.15 {}
T {slice 1} 0 -700 0 0 0.3 0.3 {}
T {each input is biased from the opposite output, so the pre-amplifier nulls its own offset at DC} 0 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 -600 0 0 {name=C10 model=cap_cmim w=8.2u l=16.1u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -630 0 1 {name=l7 lab=t1}
C {devices/lab_pin.sym} 400 -570 0 1 {name=l8 lab=it1}
T {200 fF: five times the pre-amplifier's input, which then sees 0.84 of the ring swing} 430 -610 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 400 -480 0 0 {name=C11 model=cap_cmim w=8.2u l=16.1u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -510 0 1 {name=l9 lab=d1}
C {devices/lab_pin.sym} 400 -450 0 1 {name=l10 lab=id1}
C {sg13g2_pr/rhigh.sym} 800 -600 0 0 {name=R20 w=0.5u l=18.3u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 -630 0 1 {name=l11 lab=it1}
C {devices/lab_pin.sym} 800 -570 0 1 {name=l12 lab=dg1}
T {60 kohm: less loads the ring at ff_hot, more settles too slowly for the benches} 830 -610 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 800 -480 0 0 {name=R21 w=0.5u l=18.3u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 -510 0 1 {name=l13 lab=id1}
C {devices/lab_pin.sym} 800 -450 0 1 {name=l14 lab=tg1}
T {pre-amplifier} 0 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 -200 0 0 {name=R30 w=1u l=4.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -230 0 1 {name=l15 lab=vdd12}
C {devices/lab_pin.sym} 0 -170 0 1 {name=l16 lab=tg1}
T {1.1 kohm: 900 mV of differential swing at 800 uA} 30 -210 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 400 -200 0 0 {name=R31 w=1u l=4.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 -230 0 1 {name=l17 lab=vdd12}
C {devices/lab_pin.sym} 400 -170 0 1 {name=l18 lab=dg1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -60 0 0 {name=M10 l=0.2u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l19 lab=dg1}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l20 lab=it1}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l21 lab=ptail1}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l22 lab=vss}
T {2.4 um2: input offset sigma near 3.8 mV} 60 -80 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -60 0 0 {name=M11 l=0.2u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -90 0 1 {name=l23 lab=tg1}
C {devices/lab_pin.sym} 380 -60 0 0 {name=l24 lab=id1}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l25 lab=ptail1}
C {devices/lab_pin.sym} 420 -60 0 1 {name=l26 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 80 0 0 {name=M20 l=1u w=160u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 50 0 1 {name=l27 lab=ptail1}
C {devices/lab_pin.sym} -20 80 0 0 {name=l28 lab=itap}
C {devices/lab_pin.sym} 20 110 0 1 {name=l29 lab=vss}
C {devices/lab_pin.sym} 20 80 0 1 {name=l30 lab=vss}
T {800 uA, forty units} 60 60 0 0 0.15 0.15 {}
T {tap pair} 1200 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -60 0 0 {name=M30 l=0.13u w=20u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -90 0 1 {name=l31 lab=sum}
C {devices/lab_pin.sym} 1180 -60 0 0 {name=l32 lab=tg1}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l33 lab=tail1}
C {devices/lab_pin.sym} 1220 -60 0 1 {name=l34 lab=vss}
T {w=20u: wider lowers the pole of sum} 1260 -80 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -60 0 0 {name=M31 l=0.13u w=20u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -90 0 1 {name=l35 lab=dummy}
C {devices/lab_pin.sym} 1580 -60 0 0 {name=l36 lab=dg1}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l37 lab=tail1}
C {devices/lab_pin.sym} 1620 -60 0 1 {name=l38 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 80 0 0 {name=M40 l=1u w=108u ng=27 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 50 0 1 {name=l39 lab=tail1}
C {devices/lab_pin.sym} 1180 80 0 0 {name=l40 lab=itap}
C {devices/lab_pin.sym} 1220 110 0 1 {name=l41 lab=vss}
C {devices/lab_pin.sym} 1220 80 0 1 {name=l42 lab=vss}
T {540 uA, twenty-seven units} 1260 60 0 0 0.15 0.15 {}
C {devices/capa.sym} 0 300 0 0 {name=C50 value=2f}
C {devices/lab_pin.sym} 0 270 0 1 {name=l43 lab=t1}
C {devices/lab_pin.sym} 0 330 0 1 {name=l44 lab=vss}
T {wire} 20 290 0 0 0.15 0.15 {}
C {devices/capa.sym} 100 300 0 0 {name=C51 value=2f}
C {devices/lab_pin.sym} 100 270 0 1 {name=l45 lab=d1}
C {devices/lab_pin.sym} 100 330 0 1 {name=l46 lab=vss}
T {wire} 120 290 0 0 0.15 0.15 {}
C {devices/capa.sym} 200 300 0 0 {name=C52 value=4f}
C {devices/lab_pin.sym} 200 270 0 1 {name=l47 lab=it1}
C {devices/lab_pin.sym} 200 330 0 1 {name=l48 lab=vss}
T {wire} 220 290 0 0 0.15 0.15 {}
C {devices/capa.sym} 300 300 0 0 {name=C53 value=4f}
C {devices/lab_pin.sym} 300 270 0 1 {name=l49 lab=id1}
C {devices/lab_pin.sym} 300 330 0 1 {name=l50 lab=vss}
T {wire} 320 290 0 0 0.15 0.15 {}
C {devices/capa.sym} 400 300 0 0 {name=C54 value=10f}
C {devices/lab_pin.sym} 400 270 0 1 {name=l51 lab=tg1}
C {devices/lab_pin.sym} 400 330 0 1 {name=l52 lab=vss}
T {wire} 420 290 0 0 0.15 0.15 {}
C {devices/capa.sym} 500 300 0 0 {name=C55 value=10f}
C {devices/lab_pin.sym} 500 270 0 1 {name=l53 lab=dg1}
C {devices/lab_pin.sym} 500 330 0 1 {name=l54 lab=vss}
T {wire} 520 290 0 0 0.15 0.15 {}
C {devices/capa.sym} 600 300 0 0 {name=C56 value=5f}
C {devices/lab_pin.sym} 600 270 0 1 {name=l55 lab=ptail1}
C {devices/lab_pin.sym} 600 330 0 1 {name=l56 lab=vss}
T {wire} 620 290 0 0 0.15 0.15 {}
C {devices/capa.sym} 700 300 0 0 {name=C57 value=5f}
C {devices/lab_pin.sym} 700 270 0 1 {name=l57 lab=tail1}
C {devices/lab_pin.sym} 700 330 0 1 {name=l58 lab=vss}
T {wire} 720 290 0 0 0.15 0.15 {}
T {slice 2} 2400 -700 0 0 0.3 0.3 {}
T {each input is biased from the opposite output, so the pre-amplifier nulls its own offset at DC} 2400 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 -600 0 0 {name=C12 model=cap_cmim w=8.2u l=16.1u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2800 -630 0 1 {name=l59 lab=t2}
C {devices/lab_pin.sym} 2800 -570 0 1 {name=l60 lab=it2}
C {sg13g2_pr/cap_cmim.sym} 2800 -480 0 0 {name=C13 model=cap_cmim w=8.2u l=16.1u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2800 -510 0 1 {name=l61 lab=d2}
C {devices/lab_pin.sym} 2800 -450 0 1 {name=l62 lab=id2}
C {sg13g2_pr/rhigh.sym} 3200 -600 0 0 {name=R22 w=0.5u l=18.3u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3200 -630 0 1 {name=l63 lab=it2}
C {devices/lab_pin.sym} 3200 -570 0 1 {name=l64 lab=dg2}
C {sg13g2_pr/rhigh.sym} 3200 -480 0 0 {name=R23 w=0.5u l=18.3u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3200 -510 0 1 {name=l65 lab=id2}
C {devices/lab_pin.sym} 3200 -450 0 1 {name=l66 lab=tg2}
T {pre-amplifier} 2400 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 2400 -200 0 0 {name=R32 w=1u l=4.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2400 -230 0 1 {name=l67 lab=vdd12}
C {devices/lab_pin.sym} 2400 -170 0 1 {name=l68 lab=tg2}
C {sg13g2_pr/rppd.sym} 2800 -200 0 0 {name=R33 w=1u l=4.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2800 -230 0 1 {name=l69 lab=vdd12}
C {devices/lab_pin.sym} 2800 -170 0 1 {name=l70 lab=dg2}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -60 0 0 {name=M12 l=0.2u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 -90 0 1 {name=l71 lab=dg2}
C {devices/lab_pin.sym} 2380 -60 0 0 {name=l72 lab=it2}
C {devices/lab_pin.sym} 2420 -30 0 1 {name=l73 lab=ptail2}
C {devices/lab_pin.sym} 2420 -60 0 1 {name=l74 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -60 0 0 {name=M13 l=0.2u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 -90 0 1 {name=l75 lab=tg2}
C {devices/lab_pin.sym} 2780 -60 0 0 {name=l76 lab=id2}
C {devices/lab_pin.sym} 2820 -30 0 1 {name=l77 lab=ptail2}
C {devices/lab_pin.sym} 2820 -60 0 1 {name=l78 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 80 0 0 {name=M21 l=1u w=160u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 50 0 1 {name=l79 lab=ptail2}
C {devices/lab_pin.sym} 2380 80 0 0 {name=l80 lab=itap}
C {devices/lab_pin.sym} 2420 110 0 1 {name=l81 lab=vss}
C {devices/lab_pin.sym} 2420 80 0 1 {name=l82 lab=vss}
T {tap pair} 3600 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 -60 0 0 {name=M32 l=0.13u w=20u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3620 -90 0 1 {name=l83 lab=sum}
C {devices/lab_pin.sym} 3580 -60 0 0 {name=l84 lab=tg2}
C {devices/lab_pin.sym} 3620 -30 0 1 {name=l85 lab=tail2}
C {devices/lab_pin.sym} 3620 -60 0 1 {name=l86 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 -60 0 0 {name=M33 l=0.13u w=20u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4020 -90 0 1 {name=l87 lab=dummy}
C {devices/lab_pin.sym} 3980 -60 0 0 {name=l88 lab=dg2}
C {devices/lab_pin.sym} 4020 -30 0 1 {name=l89 lab=tail2}
C {devices/lab_pin.sym} 4020 -60 0 1 {name=l90 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 80 0 0 {name=M41 l=1u w=108u ng=27 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3620 50 0 1 {name=l91 lab=tail2}
C {devices/lab_pin.sym} 3580 80 0 0 {name=l92 lab=itap}
C {devices/lab_pin.sym} 3620 110 0 1 {name=l93 lab=vss}
C {devices/lab_pin.sym} 3620 80 0 1 {name=l94 lab=vss}
C {devices/capa.sym} 2400 300 0 0 {name=C60 value=2f}
C {devices/lab_pin.sym} 2400 270 0 1 {name=l95 lab=t2}
C {devices/lab_pin.sym} 2400 330 0 1 {name=l96 lab=vss}
T {wire} 2420 290 0 0 0.15 0.15 {}
C {devices/capa.sym} 2500 300 0 0 {name=C61 value=2f}
C {devices/lab_pin.sym} 2500 270 0 1 {name=l97 lab=d2}
C {devices/lab_pin.sym} 2500 330 0 1 {name=l98 lab=vss}
T {wire} 2520 290 0 0 0.15 0.15 {}
C {devices/capa.sym} 2600 300 0 0 {name=C62 value=4f}
C {devices/lab_pin.sym} 2600 270 0 1 {name=l99 lab=it2}
C {devices/lab_pin.sym} 2600 330 0 1 {name=l100 lab=vss}
T {wire} 2620 290 0 0 0.15 0.15 {}
C {devices/capa.sym} 2700 300 0 0 {name=C63 value=4f}
C {devices/lab_pin.sym} 2700 270 0 1 {name=l101 lab=id2}
C {devices/lab_pin.sym} 2700 330 0 1 {name=l102 lab=vss}
T {wire} 2720 290 0 0 0.15 0.15 {}
C {devices/capa.sym} 2800 300 0 0 {name=C64 value=10f}
C {devices/lab_pin.sym} 2800 270 0 1 {name=l103 lab=tg2}
C {devices/lab_pin.sym} 2800 330 0 1 {name=l104 lab=vss}
T {wire} 2820 290 0 0 0.15 0.15 {}
C {devices/capa.sym} 2900 300 0 0 {name=C65 value=10f}
C {devices/lab_pin.sym} 2900 270 0 1 {name=l105 lab=dg2}
C {devices/lab_pin.sym} 2900 330 0 1 {name=l106 lab=vss}
T {wire} 2920 290 0 0 0.15 0.15 {}
C {devices/capa.sym} 3000 300 0 0 {name=C66 value=5f}
C {devices/lab_pin.sym} 3000 270 0 1 {name=l107 lab=ptail2}
C {devices/lab_pin.sym} 3000 330 0 1 {name=l108 lab=vss}
T {wire} 3020 290 0 0 0.15 0.15 {}
C {devices/capa.sym} 3100 300 0 0 {name=C67 value=5f}
C {devices/lab_pin.sym} 3100 270 0 1 {name=l109 lab=tail2}
C {devices/lab_pin.sym} 3100 330 0 1 {name=l110 lab=vss}
T {wire} 3120 290 0 0 0.15 0.15 {}
T {slice 3} 4800 -700 0 0 0.3 0.3 {}
T {each input is biased from the opposite output, so the pre-amplifier nulls its own offset at DC} 4800 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 5200 -600 0 0 {name=C14 model=cap_cmim w=8.2u l=16.1u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 5200 -630 0 1 {name=l111 lab=t3}
C {devices/lab_pin.sym} 5200 -570 0 1 {name=l112 lab=it3}
C {sg13g2_pr/cap_cmim.sym} 5200 -480 0 0 {name=C15 model=cap_cmim w=8.2u l=16.1u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 5200 -510 0 1 {name=l113 lab=d3}
C {devices/lab_pin.sym} 5200 -450 0 1 {name=l114 lab=id3}
C {sg13g2_pr/rhigh.sym} 5600 -600 0 0 {name=R24 w=0.5u l=18.3u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 5600 -630 0 1 {name=l115 lab=it3}
C {devices/lab_pin.sym} 5600 -570 0 1 {name=l116 lab=dg3}
C {sg13g2_pr/rhigh.sym} 5600 -480 0 0 {name=R25 w=0.5u l=18.3u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 5600 -510 0 1 {name=l117 lab=id3}
C {devices/lab_pin.sym} 5600 -450 0 1 {name=l118 lab=tg3}
T {pre-amplifier} 4800 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 4800 -200 0 0 {name=R34 w=1u l=4.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 4800 -230 0 1 {name=l119 lab=vdd12}
C {devices/lab_pin.sym} 4800 -170 0 1 {name=l120 lab=tg3}
C {sg13g2_pr/rppd.sym} 5200 -200 0 0 {name=R35 w=1u l=4.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 5200 -230 0 1 {name=l121 lab=vdd12}
C {devices/lab_pin.sym} 5200 -170 0 1 {name=l122 lab=dg3}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 -60 0 0 {name=M14 l=0.2u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4820 -90 0 1 {name=l123 lab=dg3}
C {devices/lab_pin.sym} 4780 -60 0 0 {name=l124 lab=it3}
C {devices/lab_pin.sym} 4820 -30 0 1 {name=l125 lab=ptail3}
C {devices/lab_pin.sym} 4820 -60 0 1 {name=l126 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5200 -60 0 0 {name=M15 l=0.2u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5220 -90 0 1 {name=l127 lab=tg3}
C {devices/lab_pin.sym} 5180 -60 0 0 {name=l128 lab=id3}
C {devices/lab_pin.sym} 5220 -30 0 1 {name=l129 lab=ptail3}
C {devices/lab_pin.sym} 5220 -60 0 1 {name=l130 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 80 0 0 {name=M22 l=1u w=160u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4820 50 0 1 {name=l131 lab=ptail3}
C {devices/lab_pin.sym} 4780 80 0 0 {name=l132 lab=itap}
C {devices/lab_pin.sym} 4820 110 0 1 {name=l133 lab=vss}
C {devices/lab_pin.sym} 4820 80 0 1 {name=l134 lab=vss}
T {tap pair} 6000 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6000 -60 0 0 {name=M34 l=0.13u w=20u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 6020 -90 0 1 {name=l135 lab=sum}
C {devices/lab_pin.sym} 5980 -60 0 0 {name=l136 lab=tg3}
C {devices/lab_pin.sym} 6020 -30 0 1 {name=l137 lab=tail3}
C {devices/lab_pin.sym} 6020 -60 0 1 {name=l138 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 6400 -60 0 0 {name=M35 l=0.13u w=20u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 6420 -90 0 1 {name=l139 lab=dummy}
C {devices/lab_pin.sym} 6380 -60 0 0 {name=l140 lab=dg3}
C {devices/lab_pin.sym} 6420 -30 0 1 {name=l141 lab=tail3}
C {devices/lab_pin.sym} 6420 -60 0 1 {name=l142 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 6000 80 0 0 {name=M42 l=1u w=108u ng=27 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 6020 50 0 1 {name=l143 lab=tail3}
C {devices/lab_pin.sym} 5980 80 0 0 {name=l144 lab=itap}
C {devices/lab_pin.sym} 6020 110 0 1 {name=l145 lab=vss}
C {devices/lab_pin.sym} 6020 80 0 1 {name=l146 lab=vss}
C {devices/capa.sym} 4800 300 0 0 {name=C70 value=2f}
C {devices/lab_pin.sym} 4800 270 0 1 {name=l147 lab=t3}
C {devices/lab_pin.sym} 4800 330 0 1 {name=l148 lab=vss}
T {wire} 4820 290 0 0 0.15 0.15 {}
C {devices/capa.sym} 4900 300 0 0 {name=C71 value=2f}
C {devices/lab_pin.sym} 4900 270 0 1 {name=l149 lab=d3}
C {devices/lab_pin.sym} 4900 330 0 1 {name=l150 lab=vss}
T {wire} 4920 290 0 0 0.15 0.15 {}
C {devices/capa.sym} 5000 300 0 0 {name=C72 value=4f}
C {devices/lab_pin.sym} 5000 270 0 1 {name=l151 lab=it3}
C {devices/lab_pin.sym} 5000 330 0 1 {name=l152 lab=vss}
T {wire} 5020 290 0 0 0.15 0.15 {}
C {devices/capa.sym} 5100 300 0 0 {name=C73 value=4f}
C {devices/lab_pin.sym} 5100 270 0 1 {name=l153 lab=id3}
C {devices/lab_pin.sym} 5100 330 0 1 {name=l154 lab=vss}
T {wire} 5120 290 0 0 0.15 0.15 {}
C {devices/capa.sym} 5200 300 0 0 {name=C74 value=10f}
C {devices/lab_pin.sym} 5200 270 0 1 {name=l155 lab=tg3}
C {devices/lab_pin.sym} 5200 330 0 1 {name=l156 lab=vss}
T {wire} 5220 290 0 0 0.15 0.15 {}
C {devices/capa.sym} 5300 300 0 0 {name=C75 value=10f}
C {devices/lab_pin.sym} 5300 270 0 1 {name=l157 lab=dg3}
C {devices/lab_pin.sym} 5300 330 0 1 {name=l158 lab=vss}
T {wire} 5320 290 0 0 0.15 0.15 {}
C {devices/capa.sym} 5400 300 0 0 {name=C76 value=5f}
C {devices/lab_pin.sym} 5400 270 0 1 {name=l159 lab=ptail3}
C {devices/lab_pin.sym} 5400 330 0 1 {name=l160 lab=vss}
T {wire} 5420 290 0 0 0.15 0.15 {}
C {devices/capa.sym} 5500 300 0 0 {name=C77 value=5f}
C {devices/lab_pin.sym} 5500 270 0 1 {name=l161 lab=tail3}
C {devices/lab_pin.sym} 5500 330 0 1 {name=l162 lab=vss}
T {wire} 5520 290 0 0 0.15 0.15 {}
T {summing and dummy loads} 0 600 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 700 0 0 {name=R1 w=6u l=7.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 670 0 1 {name=l163 lab=vdd12}
C {devices/lab_pin.sym} 0 730 0 1 {name=l164 lab=sum}
T {345 ohm: the swing at ff_hot, at the cost of a pole of sum near 5 GHz} 30 690 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 400 700 0 0 {name=R2 w=6u l=7.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 670 0 1 {name=l165 lab=vdd12}
C {devices/lab_pin.sym} 400 730 0 1 {name=l166 lab=dummy}
C {devices/capa.sym} 800 700 0 0 {name=C2 value=30f}
C {devices/lab_pin.sym} 800 670 0 1 {name=l167 lab=sum}
C {devices/lab_pin.sym} 800 730 0 1 {name=l168 lab=vss}
T {wire} 820 690 0 0 0.15 0.15 {}
C {devices/capa.sym} 900 700 0 0 {name=C3 value=30f}
C {devices/lab_pin.sym} 900 670 0 1 {name=l169 lab=dummy}
C {devices/lab_pin.sym} 900 730 0 1 {name=l170 lab=vss}
T {wire} 920 690 0 0 0.15 0.15 {}
