* npn13G2 Nx=1 probe
.subckt probe_npn_pcell_nx1 c b e vss
XQ c b e vss npn13G2 Nx=1
.ends
