KOSTEP ring core spectrum at the summing node
.include ../build/netlist/kostep_bias.spice
.include ../build/netlist/kostep_dac.spice
.include ../build/netlist/kostep_buffer.spice

.include sources.inc

vsup vsup_in 0 {vdd}
rsup vsup_in vdd12 0.5

xbias vdd12 0 irefpin ifinepin ildo idac ifn irep itap ibuf kostep_bias
rildo vdd12 ildo 10k
xdac vdd12 0 idac ifn c0 c1 c2 c3 c4 vtail kostep_dac
xring vdd12 0 vrefpin vtail irep itap p1 n1 p2 n2 p3 n3 sum dummy vbp vx tg1 dg1 tg2 dg2 tg3 dg3 kostep_ring
xbuffer vdd12 0 sum dummy ibuf out kostep_buffer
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
