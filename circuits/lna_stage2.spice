* moonrise-lna second gain stage
.subckt lna_stage2 in coll2 out2 emit2 tap2 iref2 pd bypass bypass_b hg vtank2 vdda vss

* interstage coupling
* Cc2 and the off-core XLi match Q3's nearly reactive input towards stage 1.
* Cc2 (0.46 pF) and Cref2 (0.18 pF) are what IREF2 charges through the bypass,
* which takes about 2.5 ns at 0.25 mA.
XCc2 in base2 cap_cmim w=17.49u l=17.49u

* Q3, eight single-emitter devices at 0.25 mA each (device sweep, Q3 unit)
XQ3a mid2 base2 emit2 vss npn13G2 Nx=1
XQ3b mid2 base2 emit2 vss npn13G2 Nx=1
XQ3c mid2 base2 emit2 vss npn13G2 Nx=1
XQ3d mid2 base2 emit2 vss npn13G2 Nx=1
XQ3e mid2 base2 emit2 vss npn13G2 Nx=1
XQ3f mid2 base2 emit2 vss npn13G2 Nx=1
XQ3g mid2 base2 emit2 vss npn13G2 Nx=1
XQ3h mid2 base2 emit2 vss npn13G2 Nx=1

* Q4 cascode, same devices, so its VBE stays low enough for VCE3 at slow_cold
XQ4a coll2 vcas2 mid2 vss npn13G2 Nx=1
XQ4b coll2 vcas2 mid2 vss npn13G2 Nx=1
XQ4c coll2 vcas2 mid2 vss npn13G2 Nx=1
XQ4d coll2 vcas2 mid2 vss npn13G2 Nx=1
XQ4e coll2 vcas2 mid2 vss npn13G2 Nx=1
XQ4f coll2 vcas2 mid2 vss npn13G2 Nx=1
XQ4g coll2 vcas2 mid2 vss npn13G2 Nx=1
XQ4h coll2 vcas2 mid2 vss npn13G2 Nx=1

* output match, the same in both modes
* Rtank2 lowers the tank's Q so the gain holds across the band at the slow and
* fast corners, whose resonances sit 1 GHz apart. Rout2 widens S22.
XRtank2 coll2 vtank2 vss rppd w=1u l=3.98u b=0
XCout2 coll2 out2 cap_cmim w=6.39u l=6.39u
XRout2 out2 vss vss rppd w=1.3u l=1.51u b=0

* gain switch
* In the high-gain mode XMsw shorts LS2b at RF through Csw, which leaves LS2a
* and the switch's on-resistance as Q3's degeneration. Csw blocks DC, so Q3's
* bias and the replica's balance are the same in both modes. The switch's
* off-capacitance resonates with LS2b above the band, which is what keeps LS2b
* small. Rsw holds sw at VSS while the switch is off.
XCsw tap2 sw cap_cmim w=50u l=50u
XMsw sw hg vss vss sg13_hv_nmos w=569.4u l=0.45u ng=114
XRsw sw vss vss rppd w=0.5u l=3.6u b=0

* replica, one Q3 device, N = 8
XQR2 rcoll2 rbase2 rem2 vss npn13G2 Nx=1

* QR2 collector, brings its VCE near Q3's
XRcoll2 ref2 rcoll2 vss rppd w=0.5u l=1.6u b=0

* QR2 ballast, N times the DC resistance in a Q3 device's emitter path
XRbal2 rem2 vss vss rppd w=33u l=0.5u b=0

* Riso2 isolates Q3's base from the replica, Rrep2 = N Riso2 in eight units
XRiso2 ref2 base2 vss rppd w=0.5u l=3.12u b=0
XRrep1 ref2 rep1 vss rppd w=0.5u l=3.12u b=0
XRrep2 rep1 rep2 vss rppd w=0.5u l=3.12u b=0
XRrep3 rep2 rep3 vss rppd w=0.5u l=3.12u b=0
XRrep4 rep3 rep4 vss rppd w=0.5u l=3.12u b=0
XRrep5 rep4 rep5 vss rppd w=0.5u l=3.12u b=0
XRrep6 rep5 rep6 vss rppd w=0.5u l=3.12u b=0
XRrep7 rep6 rep7 vss rppd w=0.5u l=3.12u b=0
XRrep8 rep7 rbase2 vss rppd w=0.5u l=3.12u b=0

* bypass gates, as in the core, scaled to IREF2
XMisoN ref2 bypass base2 vss sg13_hv_nmos w=4u l=0.45u
XMisoP base2 bypass_b ref2 ref2 sg13_hv_pmos w=5u l=0.45u
XMrepN ref2 bypass rbase2 vss sg13_hv_nmos w=0.5u l=0.45u
XMrepP rbase2 bypass_b ref2 ref2 sg13_hv_pmos w=0.63u l=0.45u

* Cref2, charged from zero at each wake-up
XCref2 ref2 vss cap_cmim w=11u l=11u

* IREF2 series switch, open while pd is high
XMiref ref2 pd iref2 iref2 sg13_hv_pmos w=120u l=0.45u ng=12

* cascode divider, vcas2 near 0.98 VDDA for VCE3 of 0.45 V at slow_cold
XMhead top2 pd vdda vdda sg13_hv_pmos w=100u l=0.45u ng=10
XRtop top2 vcas2 vss rppd w=2u l=1.5u b=0
XRbot vcas2 vss vss rppd w=0.5u l=18.5u b=0

* Ccas2 2 pF, ac ground for Q4's base
XCcas2 vcas2 vss cap_cmim w=36.5u l=36.5u

* base ground switches, closed while pd is high
XMgnd3 base2 pd vss vss sg13_hv_nmos w=1u l=0.45u
XMgnd4 vcas2 pd vss vss sg13_hv_nmos w=2u l=0.45u

* tank node decoupling
* LD2's cold end lands on vtank2 over Ctank2, so the tank's RF current closes
* on the plane. The damping branch, about sqrt(Lfeed2 / Ctank2), takes the Q
* out of the feed coil's resonance with Ctank2 near 4 GHz.
XCtank2 vtank2 vss cap_cmim w=70u l=28.3u
XCdamp_tank2 vtank2 damp_tank2 cap_cmim w=70u l=57u
XRdamp_tank2 damp_tank2 vss vss rppd w=18u l=0.5u b=0

* estimated wire loads until stage 2 is drawn
Cwire_in in vss 6f
Cwire_base base2 vss 10f
Cwire_emit emit2 vss 8f
Cwire_mid mid2 vss 6f
Cwire_coll coll2 vss 12f
Cwire_out out2 vss 8f
.ends lna_stage2
