* kostep_core: everything on vdd12 and vdd12d
.subckt kostep_core vdd12 vdd12d vss vref iref ifine code0 code1 code2 code3 code4 ildo out clk_div

* bias and tail current
xbias vdd12 vss iref ifine ildo idac ifn irep itap ibuf kostep_bias
xdac vdd12 vss idac ifn code0 code1 code2 code3 code4 vtail kostep_dac

* replica loop, closed here so that a loop bench can open it
xreplica vdd12 vss vref vtail irep vbp vbp kostep_replica

* ring, one crossing in the last stage
xstage1 vdd12 vss p1 n1 p2 n2 vtail vbp kostep_stage
xstage2 vdd12 vss p2 n2 p3 n3 vtail vbp kostep_stage
xstage3 vdd12 vss p3 n3 n1 p1 vtail vbp kostep_stage

* taps on 0, 120 and 240 degrees, dummies on the other three phases
xcombiner vdd12 vss p1 p3 n2 n1 n3 p2 itap sum kostep_combiner
xbuffer vdd12d vss sum ibuf out kostep_buffer
xdivider vdd12d vss p1 n1 p2 n2 p3 n3 clk_div kostep_div8
.ends kostep_core
