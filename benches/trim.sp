KOSTEP trim search at transistor level
.include kostep.inc

vsup vsup_in 0 {vdd}
rsup vsup_in vdd33 0.5
ven en_in 0 1.2
ren en_in en 1k

.options method=gear reltol=1e-4
.save v(out) v(xk.xcore.p1) v(xk.xcore.n1)
.tran 2p 36n

.control
set search_from = 10n
.include search.inc
echo trim_code = $code

* both ends; the search wrote the found and next codes
alterparam code = 0
reset
run
wrdata trim_0.txt v(out) v(xk.xcore.p1)-v(xk.xcore.n1)
destroy all
alterparam code = 31
reset
run
wrdata trim_31.txt v(out) v(xk.xcore.p1)-v(xk.xcore.n1)
.endc
.end
