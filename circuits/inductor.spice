* lumped off-core inductor, Q = 10 at 25 GHz
.subckt inductor p n l=100p c=3f
.param loss = {2 * 3.14159265 * 25e9 * l / 10}

* model loss, not a drawn resistor
L1 p mid {l}
R1 mid n {loss}

* With two terminals only the winding capacitance can be modelled, so it sits
* across the coil. The capacitance to substrate is left out and is absorbed by
* the tuning of LG and LD.
C1 p n {c}
.ends inductor
