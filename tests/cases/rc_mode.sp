* 25 GHz tone whose gain an RC follows from HG, for the measure.mode test
VIN src 0 sin(0 {2 * sqrt(2 * 50 * 1e-3 * 1e-4)} 25e9)
RS src in 50
RIN in 0 50
VHG hg 0 pwl(0 0 2.975n 0 3.025n 1.2 34.975n 1.2 35.025n 0)
RHG hg control 2k
CHG control 0 1p
B1 rfout 0 v = 10 ** (15 / 20) * v(in) * (1 + 3 * v(control) / 1.2)
RL rfout 0 50

.control
set num_threads=1
tran 1p 67n 0 2p
let power = 8m + 2m * v(control) / 1.2
set wr_singlescale
set wr_vecnames
wrdata mode.txt v(rfout) v(hg) power v(control)
.endc
.end
