* moonrise-lna model, one device of a group, its junction around the operating point
.include @HEADER@

.options method=gear reltol=1e-6

* The device is biased as in the three-port deck. Its self-heating is frozen at
* the operating point's temperature rise for the sweep, because the thermal time
* constant (about 5 ns) is far longer than a period of the tone spacing.
.param rise = 0 base_bias = 0 collector_bias = 0
Vbase base 0 dc @BASE@
Iemit emit 0 dc @CURRENT@
Ecoll coll 0 value={v(emit) + @VCE@}
XQ0 coll base emit 0 npn13G2 Nx=@EMITTERS@

Vfrozen_base frozen_base 0 dc {base_bias}
Vfrozen_coll frozen_coll 0 dc {collector_bias}
XQ1 frozen_coll frozen_base 0 0 npn13G2 Nx=@EMITTERS@ selft=0 dtemp={rise}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let rise = v(xq0.t)
let base_bias = v(base) - v(emit)
let collector_bias = v(coll) - v(emit)
echo "model_rise = $&rise"
alterparam rise = $&rise
alterparam base_bias = $&base_bias
alterparam collector_bias = $&collector_bias
reset

* series resistances and overlap capacitances of the device, for its inner voltages
op
let re = @xq1:npn13g2_nx_vbic[re]
let rbx = @xq1:npn13g2_nx_vbic[rbx]
let rbi = @xq1:npn13g2_nx_vbic[rbi]
let rcx = @xq1:npn13g2_nx_vbic[rcx]
let rci = @xq1:npn13g2_nx_vbic[rci]
let ikf = @xq1:npn13g2_nx_vbic[ikf]
let xre = @xq1:npn13g2_nx_vbic[xre]
let xrb = @xq1:npn13g2_nx_vbic[xrb]
let xrc = @xq1:npn13g2_nx_vbic[xrc]
let tnom = @xq1:npn13g2_nx_vbic[tnom]
let cbeo = @xq1:npn13g2_nx_vbic[cbeo]
let cbco = @xq1:npn13g2_nx_vbic[cbco]
let ic = @q.xq1.qnpn13g2[ic]
let vbe = @q.xq1.qnpn13g2[vbe]
let vbc = @q.xq1.qnpn13g2[vbc]
let gm = @q.xq1.qnpn13g2[gm]
echo "model_re = $&re"
echo "model_rbx = $&rbx"
echo "model_rbi = $&rbi"
echo "model_rcx = $&rcx"
echo "model_rci = $&rci"
echo "model_ikf = $&ikf"
echo "model_xre = $&xre"
echo "model_xrb = $&xrb"
echo "model_xrc = $&xrc"
echo "model_tnom = $&tnom"
echo "model_cbeo = $&cbeo"
echo "model_cbco = $&cbco"
echo "model_ic = $&ic"
echo "model_vbe = $&vbe"
echo "model_vbc = $&vbc"
echo "model_gm = $&gm"

* a grid of base and collector voltage around the operating point
let base_low = v(frozen_base) - @BASE_SPAN@
let base_high = v(frozen_base) + @BASE_SPAN@ + 1e-6
let base_step = @BASE_SPAN@ / 6
let collector_low = v(frozen_coll) - @COLLECTOR_SPAN@
let collector_high = v(frozen_coll) + @COLLECTOR_SPAN@ + 1e-6
let collector_step = @COLLECTOR_SPAN@ / 4
save @q.xq1.qnpn13g2[vbe] @q.xq1.qnpn13g2[vbc] @q.xq1.qnpn13g2[ic] @q.xq1.qnpn13g2[ib] @q.xq1.qnpn13g2[cbe] @q.xq1.qnpn13g2[cbc] @q.xq1.qnpn13g2[cbep]
dc Vfrozen_base $&base_low $&base_high $&base_step Vfrozen_coll $&collector_low $&collector_high $&collector_step
let vbe = @q.xq1.qnpn13g2[vbe]
let vbc = @q.xq1.qnpn13g2[vbc]
let ic = @q.xq1.qnpn13g2[ic]
let ib = @q.xq1.qnpn13g2[ib]
let cbe = @q.xq1.qnpn13g2[cbe]
let cbc = @q.xq1.qnpn13g2[cbc]
let cbep = @q.xq1.qnpn13g2[cbep]
wrdata @FOLDER@/@NAME@.txt vbe vbc ic ib cbe cbc cbep
.endc
.end
