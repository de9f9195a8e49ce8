* 50 ohm source into a 50 ohm shunt resistor and an ideal buffer, for the measure.noise test
VIN src 0 dc 0 ac 1
RS src in 50
R1 in 0 50
E1 rfout 0 in 0 10
RL rfout 0 50
.temp 16.85

.control
set num_threads=1
noise v(rfout) VIN lin 21 24e9 26e9
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.txt inoise_spectrum
.endc
.end
