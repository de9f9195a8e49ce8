* moonrise-lna model, @GROUP@ as a three-port (base, collector, emitter) under ideal bias
.include @HEADER@

.options method=gear reltol=1e-4

* Ideal bias tees. The base sits at its voltage in the amplifier, a current
* sink sets the emitter current, and the collector follows the emitter at the
* amplifier's VCE, so the substrate junctions see about their real bias too.
Lbase base base_dc 1
Vbase base_dc 0 dc @BASE@
Lemit emit emit_dc 1
Iemit emit_dc 0 dc @CURRENT@
Lcoll coll coll_dc 1
Ecoll coll_dc 0 value={v(emit) + @VCE@}
Cbase port_base base 1
Ccoll port_coll coll 1
Cemit port_emit emit 1

V1 port_base 0 dc 0 ac 1 portnum 1 z0 50
V2 port_coll 0 dc 0 ac 0 portnum 2 z0 50
V3 port_emit 0 dc 0 ac 0 portnum 3 z0 50

@DEVICES@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vce = v(coll) - v(emit)
let ve = v(emit)
echo "model_vce = $&vce"
echo "model_emitter = $&ve"
sp lin @POINTS@ @START@ @STOP@
@SPLIT@
wrdata @FOLDER@/@GROUP@_s.txt @VECTORS@

* below and above the grid, for the distortion products at the tone spacing and near 2f
sp lin @LOW_POINTS@ @LOW_START@ @LOW_STOP@
@SPLIT@
wrdata @FOLDER@/@GROUP@_s_low.txt @VECTORS@
sp lin @HIGH_POINTS@ @HIGH_START@ @HIGH_STOP@
@SPLIT@
wrdata @FOLDER@/@GROUP@_s_high.txt @VECTORS@
.endc
.end
