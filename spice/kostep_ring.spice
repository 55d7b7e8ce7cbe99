* kostep_ring: the drawn core, with the replica and ring loops closed inside
* vbp, vx and the tap pairs' gates are ports only so that benches can probe them on the extracted cell too
.subckt kostep_ring vdd12 vss vref vtail irep itap p1 n1 p2 n2 p3 n3 sum dummy vbp vx tg1 dg1 tg2 dg2 tg3 dg3

* replica loop
xreplica vdd12 vss vref vtail irep vbp vbp vx kostep_replica

* ring, one crossing in the last stage
xstage1 vdd12 vss p1 n1 p2 n2 vtail vbp kostep_stage
xstage2 vdd12 vss p2 n2 p3 n3 vtail vbp kostep_stage
xstage3 vdd12 vss p3 n3 n1 p1 vtail vbp kostep_stage

* taps on 0, 120 and 240 degrees, dummies on the other three phases
xcombiner vdd12 vss p1 p3 n2 n1 n3 p2 itap sum dummy tg1 dg1 tg2 dg2 tg3 dg3 kostep_combiner
.ends kostep_ring
