* moonrise-lna, core with its shifters and off-core inductors
.include circuits/inductor.spice

.subckt lna rfin rfout vdda vddd vss iref on bypass
Xcore in emit coll rfout iref pd bypass_hv bypass_hv_b vdda vss lna_core

* control shifters, pd is the inverted on
Xshift_on on on_hv pd vddd vdda vss lna_shifter
Xshift_bypass bypass bypass_hv bypass_hv_b vddd vdda vss lna_shifter

* LS sets the 50 ohm real input, LG the S11 null
XLG rfin in inductor l=280p
XLS emit vss inductor l=115p

* LD tank peaks near 25.6 GHz at tt with a loaded Q near 3.7, so slow_hot still covers the band
XLD vdda coll inductor l=450p
.ends lna
