KOSTEP replica loop gain, opened between the OTA output and the replica load
.include sources.inc
.include core_open.inc

xldo vdd33 0 en vrefpin vdd12 vdd12 vdd12d ildo kostep_ldo
xcore vdd12 vdd12d 0 vrefpin irefpin ifinepin c0 c1 c2 c3 c4 ildo out clk_div vbp fb p1 n1 p1 n1 kostep_core_open
cout out 0 30f
cdiv clk_div 0 10f
vsup vsup_in 0 {vdd}
rsup vsup_in vdd33 0.5
ven en_in 0 1.2
ren en_in en 1k

* series injection: fb drives only the replica load gate, vbp is the OTA output
vinject fb vbp dc 0 ac 1

.control
op
let vbp_v = v(vbp)
let drop_mv = (v(vdd12)-v(xcore.xreplica.out))*1000
let ota_pair_margin_v = @n.xcore.xreplica.xm6.nsg13_hv_nmos[vds]-@n.xcore.xreplica.xm6.nsg13_hv_nmos[vdss]
let ota_diode_margin_v = @n.xcore.xreplica.xm5.nsg13_hv_nmos[vds]-@n.xcore.xreplica.xm5.nsg13_hv_nmos[vdss]
let ota_tail_margin_v = @n.xcore.xreplica.xm10.nsg13_lv_nmos[vds]-@n.xcore.xreplica.xm10.nsg13_lv_nmos[vdss]
print drop_mv vbp_v ota_pair_margin_v ota_diode_margin_v ota_tail_margin_v
ac dec 40 1e3 1e10
let loop = -v(vbp)/v(fb)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac unity_hz when loop_db=0 fall=1
meas ac unity_deg find loop_deg at=unity_hz
let pm_deg = 180+unity_deg
print pm_deg
.endc
.end
