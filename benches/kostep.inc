* kostep with its 30 fF next stage and the 10 fF logic input on clk_div
.include ../spice/kostep.spice
.include sources.inc
xk vdd33 0 en vrefpin irefpin ifinepin c0 c1 c2 c3 c4 out clk_div kostep
cout out 0 30f
cdiv clk_div 0 10f

* ring kicked 20 mV off its balanced point; en_static scales the start for a run from enable
* all six ring nodes are held near the state that the kick gives the other two stages, because near gm_x R of 1
* at ss_cold a ring left free made Newton, gmin and source stepping fail at some codes
.param en_static=1 kick=0.01
.ic v(xk.xcore.p1)={en_static*ring_cm+kick} v(xk.xcore.n1)={en_static*ring_cm-kick}
+ v(xk.xcore.p2)={en_static*ring_cm} v(xk.xcore.n2)={en_static*(ring_cm-0.08)}
+ v(xk.xcore.p3)={en_static*(ring_cm+0.06)} v(xk.xcore.n3)={en_static*(ring_cm-0.16)}

* the divider's latches give Newton several solutions, and without a guess at the rails, the bias, the
* buffer's reference, the pair gates and the latches' state the operating point fails at some corners and samples
.nodeset v(xk.vdd12)={en_static*1.19} v(xk.vdd12d)={en_static*1.2}
+ v(xk.xcore.vbp)={en_static*0.3} v(xk.xcore.vtail)={en_static*0.5} v(xk.xcore.xbuffer.nbias)={en_static*0.75}
+ v(xk.xcore.xbuffer.pbias)={en_static*0.5}
+ v(xk.xcore.tg1)={en_static*0.78} v(xk.xcore.dg1)={en_static*0.78} v(xk.xcore.tg2)={en_static*0.78}
+ v(xk.xcore.dg2)={en_static*0.78} v(xk.xcore.tg3)={en_static*0.78} v(xk.xcore.dg3)={en_static*0.78}
+ v(xk.xcore.xdivider.q1)=0 v(xk.xcore.xdivider.q2)=0 v(xk.xcore.xdivider.q3)=0
+ v(xk.xcore.xdivider.q1_b)={en_static*1.2} v(xk.xcore.xdivider.q2_b)={en_static*1.2}
+ v(xk.xcore.xdivider.q3_b)={en_static*1.2}
