* cap_cmim probe, 30 fF
.subckt probe_cmim plus minus
XC plus minus cap_cmim w=4.4u l=4.4u
.ends
