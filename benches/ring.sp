KOSTEP ring core spectrum at the summing node
.include ../build/netlist/kostep_bias.spice
.include ../build/netlist/kostep_dac.spice
.include ../build/netlist/kostep_buffer.spice

* code is given by the run alone: sources.inc sets its own default after the run's value, and ngspice keeps the last
.param ifine=10u ring_cm=1.085
.param bit0={floor(code)-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)} bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)-2*floor(code/16)} bit4={floor(code/16)-2*floor(code/32)}

* rail and references, each through a real source impedance
vsup vsup_in 0 {vdd}
rsup vsup_in vdd12 0.5
vref_src vref_in 0 {vref}
rref vref_in vrefpin 100
iref_src 0 irefpin {iref}
riref irefpin 0 10meg
ifine_src 0 ifinepin {ifine}
rifine ifinepin 0 10meg

* code bits from 1.2 V logic, 1 kohm drivers
vc0 c0_in 0 {1.2*bit0}
rc0 c0_in c0 1k
vc1 c1_in 0 {1.2*bit1}
rc1 c1_in c1 1k
vc2 c2_in 0 {1.2*bit2}
rc2 c2_in c2 1k
vc3 c3_in 0 {1.2*bit3}
rc3 c3_in c3 1k
vc4 c4_in 0 {1.2*bit4}
rc4 c4_in c4 1k

xbias vdd12 0 irefpin ifinepin ildo idac ifn irep itap ibuf kostep_bias
rildo vdd12 ildo 10k
xdac vdd12 0 idac ifn c0 c1 c2 c3 c4 vtail kostep_dac
xring vdd12 0 vrefpin vtail irep itap p1 n1 p2 n2 p3 n3 sum vbp vx kostep_ring
xbuffer vdd12 0 sum ibuf out kostep_buffer
cout out 0 30f

* kick the ring off its balanced operating point
.ic v(p1)={ring_cm+0.001} v(n1)={ring_cm-0.001}

.save v(sum) v(p1) v(n1) v(c0_in) v(c1_in) v(c2_in) v(c3_in) v(c4_in)
.tran 1p 25n

.control
run
let bits = (v(c0_in) + 2 * v(c1_in) + 4 * v(c2_in) + 8 * v(c3_in) + 16 * v(c4_in)) / 1.2
let dac_code = bits[0]
print dac_code
wrdata ring.txt v(sum) v(p1)-v(n1)
.endc
.end
