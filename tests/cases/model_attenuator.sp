* matched 6 dB pi attenuator as a model block (closed form S11 = 0, S21 = -6 dB)
* The shunt arms are 150.48 ohm and the series arm 37.35 ohm for 50 ohm.
Rshunt1 port1 0 150.476
Rseries port1 port2 37.352
Rshunt2 port2 0 150.476

V1 port1 0 dc 0 ac 1 portnum 1 z0 50
V2 port2 0 dc 0 ac 0 portnum 2 z0 50

.control
set wr_singlescale
set wr_vecnames
sp lin 31 20e9 30e9
let s11_re = real(S_1_1)
let s11_im = imag(S_1_1)
let s12_re = real(S_1_2)
let s12_im = imag(S_1_2)
let s21_re = real(S_2_1)
let s21_im = imag(S_2_1)
let s22_re = real(S_2_2)
let s22_im = imag(S_2_2)
wrdata attenuator_s.txt s11_re s11_im s12_re s12_im s21_re s21_im s22_re s22_im
.endc
.end
