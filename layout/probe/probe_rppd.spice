* rppd probe, 2 kohm
.subckt probe_rppd a b vss
XR a b vss rppd w=0.5u l=3.6u b=0
.ends
