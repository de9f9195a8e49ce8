* moonrise-lna amplifier core
.subckt lna_core in emit coll out iref pd bypass bypass_b vtank vdda vss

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

* Cex 6 fF. Q1's own input capacitance already sets IIP3, and more Cex costs gain and NF.
XCex base emit cap_cmim w=2u l=2u

* Cin 0.51 pF, absorbed by LG, small enough that the base settles before the bypass opens
XCin in base cap_cmim w=18.4u l=18.4u

* Cout 45 fF, series match of coll to 50 ohm with LD
XCout coll out cap_cmim w=5.45u l=5.45u

* Rout 330 ohm widens the output match. LD's tank alone keeps S22 under -10 dB
* over only 2 GHz, so this load trades about 1.2 dB of gain for a wider band.
XRout out vss vss rppd w=1.3u l=1.4u b=0

* replica, one group of Q1, N = 8
XQR rcoll rbase rem vss npn13G2 Nx=3

* QR collector 400 ohm, brings its VCE down to Q1's so both run equally warm
XRcoll ref rcoll vss rppd w=1u l=1.28u b=0

* QR ballast, N times the DC resistance in a Q1 device's emitter path (LS's coil
* resistance and the shared emitter route) less QR's own route and return, doc/layout.md.
* One wide unit of the shortest body, since the contacts alone give 70 ohm um / w.
* rppd rather than rsil, whose spread and temperature slope moved Ic1 by 7% at fast_cold
XRbal rem vss vss rppd w=65.27u l=0.5u b=0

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

* Riso bypass gate
* The pMOS well sits on ref because near VBE a well on vdda leaves it in
* subthreshold. With the smaller Cin the base still charges within the count,
* and the smaller gate injects less charge and loads the base less, so the
* step at release stays under 2 mV at every corner.
XMisoN ref bypass base vss sg13_hv_nmos w=10u l=0.45u ng=2
XMisoP base bypass_b ref ref sg13_hv_pmos w=12u l=0.45u ng=3

* Rrep bypass gate, N times smaller
XMrepN ref bypass rbase vss sg13_hv_nmos w=1.25u l=0.45u
XMrepP rbase bypass_b ref ref sg13_hv_pmos w=1.5u l=0.45u

* Cref 0.76 pF, charged from zero at each wake-up
XCref ref vss cap_cmim w=22.4u l=22.4u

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

* tank supply decoupling to the VSS plane
* LD's cold end lands on the vtank pad over Ctank, so stage 1's tank current
* closes on the plane beside the coll port and never through the VDDA pin.
* Stage 2 has its own tank node and decoupling.
XCtank vtank vss cap_cmim w=70u l=28.3u

* Cdec 3 pF decouples the VDDA pin's side of the off-core feed coil
XCdec vdda vss cap_cmim w=28.3u l=70u

* Cdamp in series with Rdamp damps the resonance of Cdec with a long supply
* feed (1 nH); Rdamp is about sqrt(1 nH / Cdec).
XCdamp vdda vdamp cap_cmim w=42u l=66u
XRdamp vdamp vss vss rppd w=20u l=1.1u b=0

.ends lna_core
