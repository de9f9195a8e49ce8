* ideal transconductor as a three-port (base, collector, emitter), gm = 20 mS, open input
Gm coll emit base emit 20m

V1 base 0 dc 0 ac 1 portnum 1 z0 50
V2 coll 0 dc 0 ac 0 portnum 2 z0 50
V3 emit 0 dc 0 ac 0 portnum 3 z0 50

.control
set wr_singlescale
set wr_vecnames
sp lin 31 20e9 30e9
let s11_re = real(S_1_1)
let s11_im = imag(S_1_1)
let s12_re = real(S_1_2)
let s12_im = imag(S_1_2)
let s13_re = real(S_1_3)
let s13_im = imag(S_1_3)
let s21_re = real(S_2_1)
let s21_im = imag(S_2_1)
let s22_re = real(S_2_2)
let s22_im = imag(S_2_2)
let s23_re = real(S_2_3)
let s23_im = imag(S_2_3)
let s31_re = real(S_3_1)
let s31_im = imag(S_3_1)
let s32_re = real(S_3_2)
let s32_im = imag(S_3_2)
let s33_re = real(S_3_3)
let s33_im = imag(S_3_3)
wrdata transconductor_s.txt s11_re s11_im s12_re s12_im s13_re s13_im s21_re s21_im s22_re s22_im s23_re s23_im s31_re s31_im s32_re s32_im s33_re s33_im
.endc
.end
