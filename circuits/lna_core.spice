* moonrise-lna amplifier core
.subckt lna_core in emit coll out iref pd bypass bypass_b vdda vss

* Q1, eight groups of three emitters at 0.2 mA per emitter (device sweep)
XQ1a mid base emit vss npn13G2 Nx=3
XQ1b mid base emit vss npn13G2 Nx=3
XQ1c mid base emit vss npn13G2 Nx=3
XQ1d mid base emit vss npn13G2 Nx=3
XQ1e mid base emit vss npn13G2 Nx=3
XQ1f mid base emit vss npn13G2 Nx=3
XQ1g mid base emit vss npn13G2 Nx=3
XQ1h mid base emit vss npn13G2 Nx=3

* Q2 cascode, half of Q1 so it adds less capacitance at coll
XQ2a coll vcas mid vss npn13G2 Nx=3
XQ2b coll vcas mid vss npn13G2 Nx=3
XQ2c coll vcas mid vss npn13G2 Nx=3
XQ2d coll vcas mid vss npn13G2 Nx=3

* Cex 30 fF raises the input capacitance for IIP3 (device sweep)
XCex base emit cap_cmim w=4.4u l=4.4u

* Cin about 1 pF, absorbed by LG
XCin in base cap_cmim w=26u l=26u

* Cout 43 fF, series match of coll to 50 ohm with LD
XCout coll out cap_cmim w=5.3u l=5.3u

* DC return for the output pin. Below a few GHz Cout leaves the output port
* purely reactive and mu sits at 1.0000, so this 2 kohm gives it some loss.
XRout out vss vss rppd w=0.5u l=3.6u b=0

* replica, one group of Q1, N = 8
XQR rcoll rbase rem vss npn13G2 Nx=3

* QR collector 400 ohm, brings its VCE down to Q1's so both run equally warm
XRcoll ref rcoll vss rppd w=1u l=1.28u b=0

* QR ballast 14.4 ohm, N times the 1.8 ohm DC resistance of LS
* rppd rather than rsil, whose spread and temperature slope moved Ic1 by 7% at fast_cold
XRbal rem vss vss rppd w=20u l=0.85u b=0

* Riso 2 kohm, isolates Q1's base from the replica
XRiso ref base vss rppd w=0.5u l=3.6u b=0

* Rrep = N Riso, eight Riso units in series for matching
XRrep1 ref rep1 vss rppd w=0.5u l=3.6u b=0
XRrep2 rep1 rep2 vss rppd w=0.5u l=3.6u b=0
XRrep3 rep2 rep3 vss rppd w=0.5u l=3.6u b=0
XRrep4 rep3 rep4 vss rppd w=0.5u l=3.6u b=0
XRrep5 rep4 rep5 vss rppd w=0.5u l=3.6u b=0
XRrep6 rep5 rep6 vss rppd w=0.5u l=3.6u b=0
XRrep7 rep6 rep7 vss rppd w=0.5u l=3.6u b=0
XRrep8 rep7 rbase vss rppd w=0.5u l=3.6u b=0

* Riso bypass gate, about 1.7 kohm on at slow_cold near VBE
* The pMOS well sits on ref because near VBE a well on vdda leaves it in
* subthreshold. The two halves inject opposite charge at release, and with
* these widths the base is back within 0.2 mV of its bypassed value 2 ns later (tt).
XMisoN ref bypass base vss sg13_hv_nmos w=20u l=0.45u ng=4
XMisoP base bypass_b ref ref sg13_hv_pmos w=30u l=0.45u ng=6

* Rrep bypass gate, N times smaller
XMrepN ref bypass rbase vss sg13_hv_nmos w=2.5u l=0.45u
XMrepP rbase bypass_b ref ref sg13_hv_pmos w=3.75u l=0.45u

* Cref 1.5 pF, charged from zero at each wake-up
XCref ref vss cap_cmim w=31.6u l=31.6u

* IREF series switch, open while pd is high; wide so it drops under 0.1 V at slow_cold
XMiref ref pd iref iref sg13_hv_pmos w=300u l=0.45u ng=30

* cascode divider, 0.15 mA for Vcas = 0.955 VDDA and VCE1 of 0.47 V at slow_cold
* The header drops about 20 mV at slow_cold. A 5 mV header would need 400 um
* of gate on pd, so its drop is taken into the divider ratio instead.
XMhead top pd vdda vdda sg13_hv_pmos w=100u l=0.45u ng=10
XRtop top vcas vss rppd w=2u l=2.2u b=0
XRbot vcas vss vss rppd w=0.5u l=18.5u b=0

* Ccas 2 pF, ac ground for Q2's base
XCcas vcas vss cap_cmim w=36.5u l=36.5u

* base ground switches, closed while pd is high
* Minimum-size on Q1's base, where every fF costs noise; they only discharge the bases.
XMgnd1 base pd vss vss sg13_hv_nmos w=1u l=0.45u
XMgnd2 vcas pd vss vss sg13_hv_nmos w=2u l=0.45u

* estimated wire loads until the core is drawn
Cwire_in in vss 5f
Cwire_base base vss 8f
Cwire_emit emit vss 5f
Cwire_mid mid vss 8f
Cwire_coll coll vss 10f
Cwire_out out vss 5f
.ends lna_core
