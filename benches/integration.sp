* moonrise-lna S-parameters from 0.5 to 60 GHz in the integration network of the datasheet
.include circuits/lna.spice
.include benches/reference.spice

.options method=gear reltol=1e-4

* supply and ground network
* The macro's VSS reaches the package ground (node 0) through 20 pH, and the RF
* input's return shares that inductance.
Lground vss 0 20p

* VDDA feed of `feed` henry with 1 ohm per nH, 1 nH unless a row sets it
* A stiff feed is written as 0, which becomes 1 fH and 1 uohm, because ngspice
* refuses a zero inductor.
.param feed = 1n
.param feed_inductance = {max(feed, 1f)}
Vdda vdda_supply 0 {vdd}
Rfeed vdda_supply vdda_feed {feed_inductance * 1e9}
Lfeed vdda_feed vdda {feed_inductance}

* The digital supply, the control cells and the reference mirror sit beside the
* macro on its own VSS, so they add no path around the 20 pH.
Vddd vddd vss {vddd}
Xtie_hi high vddd vss sg13g2_tiehi
Xtie_lo low vddd vss sg13g2_tielo
Xbuf_on on high vddd vss sg13g2_buf_1
Xbuf_bypass bypass low vddd vss sg13g2_buf_1
Xref iref vdda vss bench_reference
Xref2 iref2 vdda vss bench_reference iref_nominal=0.25m

* gain mode from a kit buffer, 0 from circuits/mode.spice unless a row sets it
Vhg hg_source 0 {hg * vddd}
Xbuf_hg hg hg_source vddd vss sg13g2_buf_1

Xlna rfin rfout vdda vddd vss iref iref2 on bypass hg lna

* The source returns on the package ground and the load on the macro's VSS,
* as the on-chip mixer that the output feeds would be.
V1 rfin 0 dc 0 ac 1 portnum 1 z0 50
V2 rfout vss dc 0 ac 0 portnum 2 z0 50

.csparam Rbase=50

.control
set num_threads=1
op
sp lin 596 0.5e9 60e9
wrs2p integration.s2p
.endc
.end
