* sg13_lv_pmos probe, the shifter's XPI
.subckt probe_lv_pmos d g s
XM d g s s sg13_lv_pmos w=4u l=0.13u ng=2
.ends
