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

* stage 1 driven at the common mode that stage 3 puts out
ecm cm 0 vol='(v(p1x)+v(n1x))/2'
vdrivep p1 cm dc 0 ac 0.5
vdriven n1 cm dc 0 ac -0.5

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
