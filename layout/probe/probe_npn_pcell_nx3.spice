* npn13G2 Nx=3 probe
.subckt probe_npn_pcell_nx3 c b e vss
XQ c b e vss npn13G2 Nx=3
.ends
