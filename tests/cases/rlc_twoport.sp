* series R-L-C two-port with a shunt capacitor at port 2, for the measure.sparam test
V1 in 0 dc 0 ac 1 portnum 1 z0 50
V2 out 0 dc 0 ac 1 portnum 2 z0 50
R1 in a 20
L1 a b 0.3n
C1 b out 0.2p
C2 out 0 50f

.control
set num_threads=1
sp lin 591 1e9 60e9
* wrs2p takes the reference impedance from a vector named Rbase, which .sp does not create
let Rbase = 50
wrs2p sparam.s2p
.endc
.end
