* moonrise-lna, core with its shifters and off-core inductors
.include circuits/inductor.spice

.subckt lna rfin rfout vdda vddd vss iref on bypass
Xcore in emit coll out iref pd bypass_hv bypass_hv_b vdda vss lna_core
Xoffcore rfin rfout in emit coll out vdda vss lna_offcore

* control shifters, pd is the inverted on
Xshift_on on on_hv pd vddd vdda vss lna_shifter
Xshift_bypass bypass bypass_hv bypass_hv_b vddd vdda vss lna_shifter
.ends lna

* off-core coils and the drawn routes that reach them, around the core's RF ports
.subckt lna_offcore rfin rfout in emit coll out vdda vss

* coils and the input's shunt capacitor
* Q1's current gain has turned well past -90 degrees at 25 GHz, so more LS adds
* negative reactance rather than resistance and the real input stays near 30 ohm.
* Cpad and LG therefore form an L section from 30 to 50 ohm. LS is kept small for
* gain at slow_hot, LD and Cout set the tank and the output match. Each coil is
* its tuned total less the estimated inductance of its drawn route.
XLG rfin in_coil inductor l=405p
XCpad rfin vss cap_cmim w=8.4u l=8.4u
XLS emit_coil vss inductor l=60p
XLD vdda coll_coil inductor l=366p

* drawn routes from the core's RF ports to their devices (doc/layout.md)
* Magic extracts capacitance only, so the routes' estimated inductance sits
* here, between each port and its coil. The emitter route also carries the
* resistance that Q1's eight devices share, which sets the mirror balance.
* layout/lna_core.py writes them from the drawn shapes.
.include circuits/lna_routes.spice
.ends lna_offcore
