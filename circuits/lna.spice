* moonrise-lna, two gain stages with their shifters and off-core inductors
.include circuits/inductor.spice

.subckt lna rfin rfout vdda vddd vss iref iref2 on bypass hg
Xcore in emit coll out iref pd bypass_hv bypass_hv_b vtank vdda vss lna_core
Xoffcore rfin link in emit coll out vtank vdda vss lna_offcore
Xstage2 in2 coll2 out2 emit2 tap2 iref2 pd bypass_hv bypass_hv_b hg_hv vtank2 vdda vss lna_stage2
Xoffcore2 link rfout in2 coll2 out2 emit2 tap2 vtank2 vdda vss lna_offcore2

* control shifters, pd is the inverted on
Xshift_on on on_hv pd vddd vdda vss lna_shifter
Xshift_bypass bypass bypass_hv bypass_hv_b vddd vdda vss lna_shifter
Xshift_hg hg hg_hv hg_hv_b vddd vdda vss lna_shifter
.ends lna

* stage 1 coils and the drawn routes that reach them, around the core's RF ports
.subckt lna_offcore rfin rfout in emit coll out vtank vdda vss

* coils and the input's shunt capacitor
* Q1's current gain has turned well past -90 degrees at 25 GHz, so more LS adds
* negative reactance rather than resistance and the real input stays near 30 ohm.
* Cpad and LG therefore form an L section from 30 to 50 ohm. LS is kept small for
* gain at slow_hot. Each coil is its tuned total less the estimated inductance of
* its drawn route.
XLG rfin in_coil inductor l=400p
XCpad rfin vss cap_cmim w=8.25u l=8.25u
XLS emit_coil vss inductor l=60p
XLD vtank coll_coil inductor l=352p

* tank supply feed
* LD hangs from vtank, which Ctank decouples inside the core, so the tank's RF
* current closes on the VSS plane and never through the VDDA pin. The feed coil
* and Ctank resonate near 4 GHz, where a stiff feed would leave them undamped,
* so a damping branch of about sqrt(Lfeed / Ctank) sits across Ctank.
XLfeed vdda vtank inductor l=600p
XCdamp_tank vtank damp_tank cap_cmim w=70u l=57u
XRdamp_tank damp_tank vss vss rppd w=18u l=0.5u b=0

* drawn routes from the core's RF ports to their devices (doc/layout.md)
* Magic extracts capacitance only, so the routes' estimated inductance sits
* here, between each port and its coil. The emitter route also carries the
* resistance that Q1's eight devices share, which sets the mirror balance.
* layout/lna_core.py writes them from the drawn shapes.
.include circuits/lna_routes.spice
.ends lna_offcore

* stage 2 coils, the interstage coil and stage 2's tank feed
.subckt lna_offcore2 link rfout in2 coll2 out2 emit2 tap2 vtank2 vdda vss

* interstage
XLi link in2 inductor l=513p

* emitter coil, LS2b shorted at RF by the gain switch in the high-gain mode
XLS2a emit2 tap2 inductor l=18p
XLS2b tap2 vss inductor l=203p

* tank and its own feed
* Each tank has its own feed coil and decoupling, because with both tanks on one
* node the high-gain mode closed a loop through it and S22 moved by 3 dB.
XLD2 vtank2 coll2 inductor l=476p
XLfeed2 vdda vtank2 inductor l=600p

* estimated route from out2 to the RFOUT pad until stage 2 is drawn
Lroute_out2 out2 rfout 20p
.ends lna_offcore2
