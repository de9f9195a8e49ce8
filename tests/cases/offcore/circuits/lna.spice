* offcore reader case: routes in an included file and scaled by a parameter, a return port
.include circuits/inductor.spice
.include circuits/route_scale.spice

.subckt lna rfin rfout vdda vddd vss iref on bypass
Xcore in emit coll out iref pd bypass_hv bypass_hv_b vdda vss ret_cas lna_core
Xoffcore rfin rfout in emit coll out vdda vss ret_cas lna_offcore
.ends lna

* the ground port has another name inside, which the reader must map to vss
.subckt lna_offcore rfin rfout in emit coll out vdda gnd cas_return
XLG rfin in_coil inductor l=295p
XLS emit_coil gnd inductor l = 83p c=2f
XLD vdda coll_coil inductor
+ l={2 * 200p}
.include circuits/lna_routes.spice

* Ccas's return
Lret_cas cas_return ret_mid 20p
Rret_cas ret_mid gnd 0.5
.ends lna_offcore
