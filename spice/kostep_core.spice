* kostep_core: everything on vdd12 and vdd12d
.subckt kostep_core vdd12 vdd12d vss vref iref ifine code0 code1 code2 code3 code4 ildo out clk_div

* bias and tail current
xbias vdd12 vss iref ifine ildo idac ifn irep itap ibuf kostep_bias
xdac vdd12 vss idac ifn code0 code1 code2 code3 code4 vtail kostep_dac

xring vdd12 vss vref vtail irep itap p1 n1 p2 n2 p3 n3 sum dummy vbp vx tg1 dg1 tg2 dg2 tg3 dg3 kostep_ring
xbuffer vdd12d vss sum dummy ibuf out kostep_buffer
xdivider vdd12d vss p1 n1 p2 n2 p3 n3 clk_div kostep_div8
.ends kostep_core

.include kostep_ring.spice
