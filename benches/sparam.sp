* moonrise-lna S-parameters from 1 to 60 GHz, 50 ohm ports
.include circuits/lna.spice
.include benches/reference.spice

.options method=gear reltol=1e-4

Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}

* on held high and bypass low by kit cells, as the sequencer drives them
Xtie_hi high vddd 0 sg13g2_tiehi
Xtie_lo low vddd 0 sg13g2_tielo
Xbuf_on on high vddd 0 sg13g2_buf_1
Xbuf_bypass bypass low vddd 0 sg13g2_buf_1

* reference currents, with ammeters for the mirror errors
Xref iref_source vdda 0 bench_reference
Vsense iref_source iref 0
Xref2 iref2_source vdda 0 bench_reference iref_nominal=0.25m
Vsense2 iref2_source iref2 0

* gain mode from a kit buffer, 0 from circuits/mode.spice unless a row sets it
Vhg hg_source 0 {hg * vddd}
Xbuf_hg hg hg_source vddd 0 sg13g2_buf_1

Xlna rfin rfout vdda vddd 0 iref iref2 on bypass hg lna

V1 rfin 0 dc 0 ac 1 portnum 1 z0 50
V2 rfout 0 dc 0 ac 0 portnum 2 z0 50

* reference impedance that wrs2p writes
.csparam Rbase=50

.control
set num_threads=1
op

* operating point of Q1 and the mirror
* Ic1 is read as the emitter current in LS, which stays outside the drawn core
* where device names survive extraction. It includes Q1's base current (0.13%).
let ic1 = l.xlna.xoffcore.xls.l1#branch
let iref_in = i(vsense)
let mirror_error = 100 * (ic1 / (8 * iref_in) - 1)
let vce1 = v(xlna.xcore.mid) - v(xlna.emit)
let ic1_ma = ic1 * 1e3
let iref_ma = iref_in * 1e3
echo "ic1_ma = $&ic1_ma"
echo "iref_ma = $&iref_ma"
echo "mirror_error_pct = $&mirror_error"
echo "vce1_v = $&vce1"
let vddd_volts = v(vddd)
set vddd_level = $&vddd_volts

* stage 2 and the cascodes' headroom
* Ic3 is read in LS2b, which carries Q3's emitter current at DC.
let ic3 = l.xlna.xoffcore2.xls2b.l1#branch
let iref2_in = i(vsense2)
let mirror2_error = 100 * (ic3 / (8 * iref2_in) - 1)
let vce3 = v(xlna.xstage2.mid2) - v(xlna.emit2)
let vcb2 = v(xlna.coll) - v(xlna.xcore.vcas)
let vcb4 = v(xlna.coll2) - v(xlna.xstage2.vcas2)
let ic3_ma = ic3 * 1e3
echo "ic3_ma = $&ic3_ma"
echo "mirror2_error_pct = $&mirror2_error"
echo "vce3_v = $&vce3"
echo "vcb2_v = $&vcb2"
echo "vcb4_v = $&vcb4"

sp lin 591 1e9 60e9
wrs2p sparam.s2p

* both modes again, for the step and the S11 shift between them
alter @vhg[dc] = 0
op
sp lin 591 1e9 60e9
wrs2p sparam_default.s2p
alter @vhg[dc] = $vddd_level
op
sp lin 591 1e9 60e9
wrs2p sparam_high.s2p
.endc
.end
