* bench reference current, sg13_hv pMOS mirror on VDDA
.subckt bench_reference iref vdda vss
.param iref_nominal = 0.6m

* The ideal sink stands for the chip's bandgap reference, outside the IP.
Isink diode vss dc {iref_nominal}
XMdiode diode diode vdda vdda sg13_hv_pmos w=300u l=1u ng=30
XMout iref diode vdda vdda sg13_hv_pmos w=300u l=1u ng=30
.ends bench_reference
