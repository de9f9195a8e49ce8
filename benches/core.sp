* moonrise-lna core alone with its lumped inductors, S-parameters from 1 to 60 GHz, 50 ohm ports
.include circuits/lna.spice
.include benches/reference.spice

.options method=gear reltol=1e-4

Vdda vdda 0 {vdd}

* control inputs as the shifters hold them while the amplifier runs
Vpd pd 0 0
Vbypass bypass 0 0
Vbypass_b bypass_b 0 {vdd}

* reference current, with an ammeter for the mirror error
Xref iref_source vdda 0 bench_reference
Vsense iref_source iref 0

Xcore in emit coll out iref pd bypass bypass_b vtank vdda 0 lna_core

* off-core coils, routes and tank feed as in the amplifier
Xoffcore rfin rfout in emit coll out vtank vdda 0 lna_offcore

V1 rfin 0 dc 0 ac 1 portnum 1 z0 50
V2 rfout 0 dc 0 ac 0 portnum 2 z0 50

* reference impedance that wrs2p writes
.csparam Rbase=50

.control
set num_threads=1
op

* Ic1 is the current in LS, which includes Q1's base current (0.13%)
let ic1 = l.xoffcore.xls.l1#branch
let mirror_error = 100 * (ic1 / (8 * i(vsense)) - 1)
let ic1_ma = ic1 * 1e3
echo "ic1_ma = $&ic1_ma"
echo "mirror_error_pct = $&mirror_error"

sp lin 591 1e9 60e9
wrs2p sparam.s2p
.endc
.end
