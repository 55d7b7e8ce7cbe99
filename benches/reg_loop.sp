KOSTEP regulator loop gain, opened at the OTA feedback input
.include sources.inc
.include ../spice/kostep_core.spice

xldo vdd33 0 en vrefpin fb vdd12 vdd12d ildo kostep_ldo
xcore vdd12 vdd12d 0 vrefpin irefpin ifinepin c0 c1 c2 c3 c4 ildo out clk_div kostep_core
cout out 0 30f
cdiv clk_div 0 10f
vsup vsup_in 0 {vdd}
rsup vsup_in vdd33 0.5
ven en_in 0 1.2
ren en_in en 1k


* series injection: fb is the OTA input, vdd12 the follower output
vinject fb vdd12 dc 0 ac 1

.control
op
let vdd12_v = v(vdd12)
let vdd12d_v = v(vdd12d)
print vdd12_v vdd12d_v
ac dec 40 1e3 1e10
let loop = -v(vdd12)/v(fb)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac unity_hz when loop_db=0 fall=1
meas ac unity_deg find loop_deg at=unity_hz
let pm_deg = 180+unity_deg
print pm_deg
.endc
.end
