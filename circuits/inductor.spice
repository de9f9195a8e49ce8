* lumped off-core inductor, Q = 10 at 25 GHz, DC resistance a fifth of its 25 GHz loss
.subckt inductor p n l=100p c=3f
.param omega0 = {2 * 3.14159265 * 25e9}

* skin-effect ladder
* rdc is what the mirror sees at DC. The shunted part of the winding adds a loss
* that rises with frequency, so the whole coil has omega0 l / 10 of series loss and
* exactly l of inductance at 25 GHz (1.04 l at DC).
.param rdc = {0.02 * omega0 * l}
L1 p a {0.84 * l}
R1 a b {rdc}
L2 b n {0.2 * l}
R2 b n {0.4 * omega0 * l}

* With two terminals only the winding capacitance can be modelled, so it sits
* across the coil. The capacitance to substrate is left out and is absorbed by
* the tuning of LG and LD.
C1 p n {c}
.ends inductor
