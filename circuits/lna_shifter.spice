* 1.2 V to 1.5 V level shifter
.subckt lna_shifter in out out_b vddd vdda vss

* input inverters on VDDD
* XNI and XPI are twice the kit inv_1, enough for XN2, XN3 and the second stage.
* XNB and XPB give in_buf, so the 64 um of nMOS gate on it does not load the
* kit buffer that drives in.
XNI in_b in vss vss sg13_lv_nmos w=2u l=0.13u ng=2
XPI in_b in vddd vddd sg13_lv_pmos w=4u l=0.13u ng=2
XNB in_buf in_b vss vss sg13_lv_nmos w=4u l=0.13u ng=4
XPB in_buf in_b vddd vddd sg13_lv_pmos w=8u l=0.13u ng=4

* pull-downs
* hv nMOS gates see only VDDD (1.08 V at slow), so they are at least 4x the latch
* pMOS to win the fight. XN1 is twice XN2 because latch_b falling starts the
* power-up edge at out.
XN1 latch_b in_buf vss vss sg13_hv_nmos w=16u l=0.45u ng=4
XN2 latch in_b vss vss sg13_hv_nmos w=8u l=0.45u ng=2

* latch
* restores the high side in about 0.3 ns and still loses to XN1 and XN2 at slow with VDDA high
XP1 latch_b latch vdda vdda sg13_hv_pmos w=2u l=0.4u ng=1
XP2 latch latch_b vdda vdda sg13_hv_pmos w=2u l=0.4u ng=1

* output drivers
* Each nMOS takes its gate from the 1.2 V side, so an output falls without
* waiting for the latch. The power-up edges (out rising, out_b falling) are the
* fast ones. XP3 charges the bypass gates in about 0.4 ns and XN3 is sized to
* match it on the release. XN4 is three times XP4 because it must win against
* XP4 until the latch flips, with about 0.7 pF of switch gates on pd.
XN3 out in_b vss vss sg13_hv_nmos w=16u l=0.45u ng=4
XP3 out latch_b vdda vdda sg13_hv_pmos w=24u l=0.4u ng=8
XN4 out_b in_buf vss vss sg13_hv_nmos w=48u l=0.45u ng=12
XP4 out_b latch vdda vdda sg13_hv_pmos w=16u l=0.4u ng=4
.ends
