* sg13_hv_pmos probe, the shifter's XP1
.subckt probe_hv_pmos d g s
XM d g s s sg13_hv_pmos w=2u l=0.4u ng=1
.ends
