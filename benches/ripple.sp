KOSTEP frequency under supply ripple
.include kostep.inc

* 30 ns at the corner's rail, then a 100 mV, 10 MHz square with 1 ns edges
vsup vsup_in 0 pwl(0 {vdd} 30n {vdd} 31n {vdd-0.05} 40n {vdd-0.05} 41n {vdd+0.05} 90n {vdd+0.05} 91n {vdd-0.05} 140n {vdd-0.05})
rsup vsup_in vdd33 0.5
ven en_in 0 1.2
ren en_in en 1k

.options method=gear reltol=1e-4
.save v(xk.xcore.p1) v(xk.xcore.n1) v(vdd33) v(xk.vdd12)
.tran 2p 140n

.control
run
meas tran vdd12_ref avg v(xk.vdd12) from=22n to=30n
meas tran vdd12_max max v(xk.vdd12) from=30n to=140n
meas tran vdd12_min min v(xk.vdd12) from=30n to=140n
let up = vdd12_max-vdd12_ref
let down = vdd12_ref-vdd12_min
let vdd12_peak_mv = 500*(up+down+abs(up-down))
print vdd12_peak_mv
wrdata ripple.txt v(xk.xcore.p1)-v(xk.xcore.n1) v(vdd33)
.endc
.end
