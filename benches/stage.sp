KOSTEP stage gain at the bias that kostep gives it
.include sources.inc
.include core_open.inc

* code 31 carries the most tail current, so the least gm/Id
.param code=31

xldo vdd33 0 en vrefpin vdd12 vdd12 vdd12d ildo kostep_ldo
xcore vdd12 vdd12d 0 vrefpin irefpin ifinepin c0 c1 c2 c3 c4 ildo out clk_div vbp vbp p1 n1 p1x n1x kostep_core_open
cout out 0 30f
cdiv clk_div 0 10f
vsup vsup_in 0 {vdd}
rsup vsup_in vdd33 0.5
ven en_in 0 1.2
ren en_in en 1k

* ring closed at DC through 1 TH, so stage 1 sits at the ring's own bias; opened for AC, where 1 TF ties its
* inputs to a unit differential drive
lringp p1x p1 1T
lringn n1x n1 1T
vdrivep drivep 0 dc 0 ac 0.5
vdriven driven 0 dc 0 ac -0.5
cdrivep p1 drivep 1T
cdriven n1 driven 1T

* a guess at the rails, the bias and the pair gates, without which the operating point fails at some corners
.nodeset v(vdd12)=1.19 v(vdd12d)=1.2 v(xcore.vbp)=0.3 v(xcore.vtail)=0.5
+ v(xcore.tg1)=0.78 v(xcore.dg1)=0.78 v(xcore.tg2)=0.78 v(xcore.dg2)=0.78 v(xcore.tg3)=0.78 v(xcore.dg3)=0.78

.control
op
let ring_cm_v = (v(p1x)+v(n1x))/2
print ring_cm_v
ac dec 20 1e6 1e10
let stage_gain = mag(v(xcore.p2)-v(xcore.n2))
meas ac gain find stage_gain at=1e6
meas ac gain_2ghz find stage_gain at=2e9
.endc
.end
