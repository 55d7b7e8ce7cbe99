* kostep_core with its two inner loops brought out: replica fb apart from vbp, and the ring cut after stage 3
* the ring's leaf cells come from their schematics here, because the configuration may list the drawn kostep_ring
* in their place
.include ../build/netlist/kostep_stage.spice
.include ../build/netlist/kostep_replica.spice
.include ../build/netlist/kostep_combiner.spice

.subckt kostep_core_open vdd12 vdd12d vss vref iref ifine code0 code1 code2 code3 code4 ildo out clk_div vbp fb p1 n1 p1x n1x
xbias vdd12 vss iref ifine ildo idac ifn irep itap ibuf kostep_bias
xdac vdd12 vss idac ifn code0 code1 code2 code3 code4 vtail kostep_dac
xreplica vdd12 vss vref vtail irep vbp fb vx kostep_replica
xstage1 vdd12 vss p1 n1 p2 n2 vtail vbp kostep_stage
xstage2 vdd12 vss p2 n2 p3 n3 vtail vbp kostep_stage
xstage3 vdd12 vss p3 n3 n1x p1x vtail vbp kostep_stage
xcombiner vdd12 vss p1x p3 n2 n1x n3 p2 itap sum dummy tg1 dg1 tg2 dg2 tg3 dg3 kostep_combiner
xbuffer vdd12d vss sum dummy ibuf out kostep_buffer
xdivider vdd12d vss p1x n1x p2 n2 p3 n3 clk_div kostep_div8
.ends kostep_core_open

