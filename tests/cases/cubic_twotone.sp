* two tones through a memoryless cubic, for the measure.twotone test
VA a 0 sin(0 {amp} 25.0e9)
VB b a sin(0 {amp} 25.4e9)
RS b in 50
RIN in 0 50
B1 rfout 0 v = {a1} * v(in) + {a3} * v(in) * v(in) * v(in)
RL rfout 0 50

* a1 = 10 and A_IIP3 = 0.1 V (-10 dBm): a3 = -4/3 a1 / A_IIP3^2
.param a1=10 a3=-1333.333333 amp=0

* The default reltol of 1e-3 leaves Newton errors as large as the -60 dBc IM3 lines
* and moves IIP3 by 0.1 dB, so it is tightened here.
.options reltol=1e-6 vntol=1e-9 abstol=1e-15

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach pin -40.0 -35.0
  let amp = 2 * sqrt(2 * 50 * 1e-3 * 10 ^ ($pin / 10))
  alterparam amp = $&amp
  reset
  tran 0.5p 11.1n 0.9n 1p
  wrdata twotone_pin{$pin}.txt v(rfout)
end
.endc
.end
