* moonrise-lna model, one device of a group, its junction around the operating point
.include @HEADER@

.options method=gear reltol=1e-6

* The device is biased as in the three-port deck. Its self-heating is frozen at
* the operating point's temperature rise for the sweep, because the thermal time
* constant (about 5 ns) is far longer than a period of the tone spacing.
.param rise = 0
Vbase base 0 dc @BASE@
Iemit emit 0 dc @CURRENT@
Ecoll coll 0 value={v(emit) + @VCE@}
XQ0 coll base emit 0 npn13G2 Nx=@EMITTERS@

Vfrozen_base frozen_base 0 dc @BASE@
Ifrozen_emit frozen_emit 0 dc @CURRENT@
Efrozen_coll frozen_coll 0 value={v(frozen_emit) + @VCE@}
XQ1 frozen_coll frozen_base frozen_emit 0 npn13G2 Nx=@EMITTERS@ selft=0 dtemp={rise}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let rise = v(xq0.t)
echo "model_rise = $&rise"
alterparam rise = $&rise
reset

* series resistances of the device, for its internal base-emitter voltage
op
let re = @xq1:npn13g2_nx_vbic[re]
let rbx = @xq1:npn13g2_nx_vbic[rbx]
let rbi = @xq1:npn13g2_nx_vbic[rbi]
let ikf = @xq1:npn13g2_nx_vbic[ikf]
let xre = @xq1:npn13g2_nx_vbic[xre]
let xrb = @xq1:npn13g2_nx_vbic[xrb]
let tnom = @xq1:npn13g2_nx_vbic[tnom]
let ic = @q.xq1.qnpn13g2[ic]
let vbe = @q.xq1.qnpn13g2[vbe]
let gm = @q.xq1.qnpn13g2[gm]
echo "model_gm = $&gm"
echo "model_re = $&re"
echo "model_rbx = $&rbx"
echo "model_rbi = $&rbi"
echo "model_ikf = $&ikf"
echo "model_xre = $&xre"
echo "model_xrb = $&xrb"
echo "model_tnom = $&tnom"
echo "model_ic = $&ic"
echo "model_vbe = $&vbe"

save @q.xq1.qnpn13g2[vbe] @q.xq1.qnpn13g2[ic] @q.xq1.qnpn13g2[ib] @q.xq1.qnpn13g2[cbe]
dc Ifrozen_emit @SWEEP_START@ @SWEEP_STOP@ @SWEEP_STEP@
let vbe = @q.xq1.qnpn13g2[vbe]
let ic = @q.xq1.qnpn13g2[ic]
let ib = @q.xq1.qnpn13g2[ib]
let cbe = @q.xq1.qnpn13g2[cbe]
wrdata @FOLDER@/@NAME@.txt vbe ic ib cbe
.endc
.end
