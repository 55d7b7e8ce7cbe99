KOSTEP output frequency at one code and supply, for the model's parameters
.include kostep.inc

.param vdd_shift=0
vsup vsup_in 0 {vdd+vdd_shift}
rsup vsup_in vdd33 0.5
ven en_in 0 1.2
ren en_in en 1k

.options method=gear reltol=1e-4
.save v(out) v(xk.xcore.p1) v(xk.xcore.n1)
.tran 2p 36n

.control
set num_threads=1
run
wrdata ring.txt v(xk.xcore.p1)-v(xk.xcore.n1)
wrdata out.txt v(out)
.endc
.end
