KOSTEP output spectrum, swing and supply current
.include kostep.inc

vsup vsup_in 0 {vdd}
rsup vsup_in vdd33 0.5
ven en_in 0 1.2
ren en_in en 1k

.options method=gear reltol=1e-4
.save v(out) v(clk_div) v(xk.xcore.p1) v(xk.xcore.n1) v(xk.xcore.p2) v(xk.xcore.n2) v(xk.xcore.p3) v(xk.xcore.n3) i(vsup)
.save v(xk.xcore.sum) v(xk.xcore.dummy) v(xk.xcore.tg1) v(xk.xcore.dg1) v(xk.xcore.tg2) v(xk.xcore.dg2) v(xk.xcore.tg3) v(xk.xcore.dg3) v(xk.vdd12) v(xk.vdd12d)
* 4 ps steps: within 0.6% of the swing, 0.1 dB of the rejection and 0.04% of the frequency of a 2 ps run
* at tt code 16, in just over half the time
.tran 4p 40n

.control
run
meas tran idd avg i(vsup) from=25n to=40n
let idd_ma = -idd*1e3
print idd_ma
wrdata out.txt v(out) v(clk_div) v(xk.xcore.p1)-v(xk.xcore.n1) v(xk.xcore.p1) v(xk.xcore.n1) v(xk.xcore.p2) v(xk.xcore.n2) v(xk.xcore.p3) v(xk.xcore.n3) v(xk.xcore.sum) v(xk.xcore.dummy) v(xk.xcore.tg1) v(xk.xcore.dg1) v(xk.xcore.tg2) v(xk.xcore.dg2) v(xk.xcore.tg3) v(xk.xcore.dg3) v(xk.vdd12) v(xk.vdd12d)
.endc
.end
