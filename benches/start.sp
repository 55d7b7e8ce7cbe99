KOSTEP start-up from enable at the trimmed code
.include kostep.inc

* en held high for the search, low until 5 ns for the start-up run
vsup vsup_in 0 {vdd}
rsup vsup_in vdd33 0.5
ven en_in 0 pwl(0 {1.2*en_static} 5n {1.2*en_static} 6n 1.2)
ren en_in en 1k

.options method=gear reltol=1e-4
.save v(out) v(xk.xcore.p1) v(xk.xcore.n1) v(clk_div) v(en) v(xk.vdd12) v(xk.xcore.vx) v(xk.xcore.vbp)
+ v(xk.xcore.vtail) v(xk.xldo.gate) v(xk.xldo.en_hv) v(xk.xldo.en_hv_b)
.tran 2p 12n

.control
* the pairs draw a constant current, so the ring is within 0.06% of its final frequency 4 ns after the kick
set search_from = 4n
.include search.inc
echo start_code = $code

* from enable, with no kick: the ring must start by itself
alterparam code = $code
alterparam en_static = 0
alterparam kick = 0
reset

* 2 ps throughout: a coarse stretch while the regulator rises stopped at ff_hot with a timestep too small
tran 2p 515n
wrdata start_run.txt v(out) v(xk.xcore.p1)-v(xk.xcore.n1) v(clk_div) v(en) v(xk.vdd12) v(xk.xcore.vx)
+ v(xk.xcore.vbp) v(xk.xcore.vtail) v(xk.xldo.gate) v(xk.xldo.en_hv) v(xk.xldo.en_hv_b)
.endc
.end
