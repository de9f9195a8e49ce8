* offcore reader case: routes in an included file and scaled by a parameter, a return port, two stages
.include circuits/inductor.spice
.include circuits/route_scale.spice

.subckt lna rfin rfout vdda vddd vss iref iref2 on bypass hg
Xcore in emit coll out iref pd bypass_hv bypass_hv_b vtank vdda vss ret_cas lna_core
Xoffcore rfin link in emit coll out vtank vdda vss ret_cas lna_offcore
Xstage2 in2 coll2 out2 emit2 tap2 iref2 pd bypass_hv bypass_hv_b hg_hv vtank2 vdda vss lna_stage2
Xoffcore2 link rfout in2 coll2 out2 emit2 tap2 vtank2 vdda vss lna_offcore2
Xshift_hg hg hg_hv hg_hv_b vddd vdda vss lna_shifter
.ends lna

* the ground port has another name inside, which the reader must map to vss
.subckt lna_offcore rfin rfout in emit coll out vtank vdda gnd cas_return
XLG rfin in_coil inductor l=295p
XLS emit_coil gnd inductor l = 83p c=2f
XLD vtank coll_coil inductor
+ l={2 * 200p}
XLfeed vdda vtank inductor l=400p
.include circuits/lna_routes.spice

* Ccas's return
Lret_cas cas_return ret_mid 20p
Rret_cas ret_mid gnd 0.5
.ends lna_offcore

* stage 2's coils and a damping branch of kit devices, whose inner node is its own
.subckt lna_offcore2 link rfout in2 coll2 out2 emit2 tap2 vtank2 vdda vss
XLi link in2 inductor l=700p
XLS2a emit2 tap2 inductor l=29p
XLS2b tap2 vss inductor l=252p
XLD2 vtank2 coll2 inductor l=552p
XLfeed2 vdda vtank2 inductor l=400p
XCdamp vtank2 damp cap_cmim w=70u l=57u
XRdamp damp vss vss rppd w=18u l=0.5u b=0
Lroute_out2 out2 rfout {route_scale*20p}
.ends lna_offcore2
