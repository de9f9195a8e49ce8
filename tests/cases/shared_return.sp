* series R-L-C two-port with a shunt capacitor at port 2, port 2 returned through an inductor
* Half the series inductance sits in the return between the two port grounds, so
* the network equals the one with all of it in series, as in rlc_twoport.sp.
V1 in 0 dc 0 ac 1 portnum 1 z0 50
V2 out vss dc 0 ac 0 portnum 2 z0 50
Lreturn vss 0 0.15n
R1 in a 20
L1 a b 0.15n
C1 b out 0.2p
C2 out vss 50f

.csparam Rbase=50

.control
set num_threads=1
sp lin 596 0.5e9 60e9
wrs2p integration.s2p
.endc
.end
