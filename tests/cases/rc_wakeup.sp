* 25 GHz tone gated by an RC envelope that EN starts, for the measure.wakeup test
VIN src 0 sin(0 {2 * sqrt(2 * 50 * 1e-3 * 1e-4)} 25e9)
RS src in 50
RIN in 0 50
VEN en 0 pwl(0 0 1.975n 0 2.025n 1.2)
VREADY ready 0 pwl(0 0 13.975n 0 14.025n 1.2)
REN en env 4k
CEN env 0 1p
B1 rfout 0 v = 10 * v(in) * v(env) / 1.2
RL rfout 0 50

.control
set num_threads=1
tran 1p 42n 0 2p
set wr_singlescale
set wr_vecnames
wrdata wakeup_rc.txt v(rfout) v(en) v(ready) v(env)
.endc
.end
