* moonrise-lna level shifter, swing and power-up edge into the core's switch gates

.options method=gear reltol=1e-4

Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}

* input from a kit buffer on VDDD, as the sequencer drives it
* rising edges at 10 and 50 ns, falling at 30 and 70 ns
Vsource source 0 pulse(0 {vddd} 10n 100p 100p 19.9n 40n)
Rsource source drive 50
Xbuf in drive vddd 0 sg13g2_buf_1

Xdut in out out_b vddd vdda 0 lna_shifter

* out_b loaded as pd: the gates of XMiref, XMhead, XMgnd1 and XMgnd2
* Their other terminals sit at the core's operating points, ref and base near
* 0.85 V and vcas at 0.97 VDDA.
Vref ref 0 0.85
Vbase base 0 0.85
Vcas vcas 0 {0.97 * vdd}
XMiref ref out_b ref ref sg13_hv_pmos w=300u l=0.45u ng=30
XMhead vdda out_b vdda vdda sg13_hv_pmos w=100u l=0.45u ng=10
XMgnd1 base out_b 0 0 sg13_hv_nmos w=1u l=0.45u
XMgnd2 vcas out_b 0 0 sg13_hv_nmos w=2u l=0.45u

* out loaded as bypass: the gates of XMisoN and XMrepN
XMisoN ref out base 0 sg13_hv_nmos w=20u l=0.45u ng=4
XMrepN ref out base 0 sg13_hv_nmos w=2.5u l=0.45u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(in) v(out) v(out_b) v(vdda) v(vddd)
tran 5p 80n 0 10p
wrdata shifter.txt v(in) v(out) v(out_b) v(vdda) v(vddd)
.endc
.end
