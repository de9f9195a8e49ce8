* sg13_hv_nmos probe, the shifter's XN2
.subckt probe_hv_nmos d g s
XM d g s s sg13_hv_nmos w=8u l=0.45u ng=2
.ends
