* moonrise-lna second gain stage (tuning draft)
.subckt lna_stage2 in coll2 out2 emit2 tap2 iref2 pd bypass bypass_b hg vtank2 vdda vss

XCc2 in base2 cap_cmim w=12u l=12u

XQ3a mid2 base2 emit2 vss npn13G2 Nx=1
XQ3b mid2 base2 emit2 vss npn13G2 Nx=1
XQ3c mid2 base2 emit2 vss npn13G2 Nx=1
XQ3d mid2 base2 emit2 vss npn13G2 Nx=1
XQ3e mid2 base2 emit2 vss npn13G2 Nx=1
XQ3f mid2 base2 emit2 vss npn13G2 Nx=1
XQ3g mid2 base2 emit2 vss npn13G2 Nx=1
XQ3h mid2 base2 emit2 vss npn13G2 Nx=1

XQ4a coll2 vcas2 mid2 vss npn13G2 Nx=1
XQ4b coll2 vcas2 mid2 vss npn13G2 Nx=1
XQ4c coll2 vcas2 mid2 vss npn13G2 Nx=1
XQ4d coll2 vcas2 mid2 vss npn13G2 Nx=1
XQ4e coll2 vcas2 mid2 vss npn13G2 Nx=1
XQ4f coll2 vcas2 mid2 vss npn13G2 Nx=1
XQ4g coll2 vcas2 mid2 vss npn13G2 Nx=1
XQ4h coll2 vcas2 mid2 vss npn13G2 Nx=1

XCout2 coll2 out2 cap_cmim w=5u l=5u
XRout2 out2 vss vss rppd w=1.3u l=1.4u b=0

* gain switch
XCsw tap2 sw cap_cmim w=50u l=50u
XMsw sw hg vss vss sg13_hv_nmos w=400u l=0.45u ng=80
XRsw sw vss vss rppd w=0.5u l=3.6u b=0

* replica
XQR2 rcoll2 rbase2 rem2 vss npn13G2 Nx=1
XRcoll2 ref2 rcoll2 vss rppd w=0.5u l=1.6u b=0
XRbal2 rem2 vss vss rppd w=14.3u l=0.5u b=0
XRiso2 ref2 base2 vss rppd w=0.5u l=7.4u b=0
XRrep1 ref2 rep1 vss rppd w=0.5u l=7.4u b=0
XRrep2 rep1 rep2 vss rppd w=0.5u l=7.4u b=0
XRrep3 rep2 rep3 vss rppd w=0.5u l=7.4u b=0
XRrep4 rep3 rep4 vss rppd w=0.5u l=7.4u b=0
XRrep5 rep4 rep5 vss rppd w=0.5u l=7.4u b=0
XRrep6 rep5 rep6 vss rppd w=0.5u l=7.4u b=0
XRrep7 rep6 rep7 vss rppd w=0.5u l=7.4u b=0
XRrep8 rep7 rbase2 vss rppd w=0.5u l=7.4u b=0
XMisoN ref2 bypass base2 vss sg13_hv_nmos w=4u l=0.45u
XMisoP base2 bypass_b ref2 ref2 sg13_hv_pmos w=5u l=0.45u
XMrepN ref2 bypass rbase2 vss sg13_hv_nmos w=0.5u l=0.45u
XMrepP rbase2 bypass_b ref2 ref2 sg13_hv_pmos w=0.63u l=0.45u
XCref2 ref2 vss cap_cmim w=13u l=13u
XMiref ref2 pd iref2 iref2 sg13_hv_pmos w=120u l=0.45u ng=12

* cascode divider
XMhead top2 pd vdda vdda sg13_hv_pmos w=100u l=0.45u ng=10
XRtop top2 vcas2 vss rppd w=2u l=1.5u b=0
XRbot vcas2 vss vss rppd w=0.5u l=18.5u b=0
XCcas2 vcas2 vss cap_cmim w=36.5u l=36.5u
XMgnd3 base2 pd vss vss sg13_hv_nmos w=1u l=0.45u
XMgnd4 vcas2 pd vss vss sg13_hv_nmos w=2u l=0.45u

* tank supply decoupling
XCtank2 vtank2 vss cap_cmim w=70u l=28.3u
XCdamp_tank2 vtank2 damp_tank2 cap_cmim w=70u l=57u
XRdamp_tank2 damp_tank2 vss vss rppd w=18u l=0.5u b=0

* estimated wire loads
Cwire_in in vss 6f
Cwire_base base2 vss 10f
Cwire_emit emit2 vss 8f
Cwire_mid mid2 vss 6f
Cwire_coll coll2 vss 12f
Cwire_out out2 vss 8f
.ends lna_stage2

