* npn13G2 probe, kit cell
.subckt probe_npn_pr_nx1 c b e vss
XQ c b e vss npn13G2 Nx=1
.ends
