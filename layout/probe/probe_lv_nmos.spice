* sg13_lv_nmos probe, the shifter's XNI
.subckt probe_lv_nmos d g s
XM d g s s sg13_lv_nmos w=2u l=0.13u ng=2
.ends
