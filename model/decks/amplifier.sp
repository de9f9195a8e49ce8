* moonrise-lna model, whole amplifier with hg = @HG@: operating point, S-parameters and noise parameters
.include @HEADER@
.include @NETLIST@
.include @ROOT@/circuits/lna.spice
.include @ROOT@/benches/reference.spice

.options method=gear reltol=1e-4

Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}

* on held high and bypass low by kit cells, as the sequencer drives them
Xtie_hi high vddd 0 sg13g2_tiehi
Xtie_lo low vddd 0 sg13g2_tielo
Xbuf_on on high vddd 0 sg13g2_buf_1
Xbuf_bypass bypass low vddd 0 sg13g2_buf_1

* reference currents as the sparam bench sets them
Xref iref vdda 0 bench_reference iref_nominal=@IREF@
Xref2 iref2 vdda 0 bench_reference iref_nominal=@IREF2@

* gain mode from a kit buffer
* The deck sets the mode itself, since the header's hg belongs to the benches.
Vhg hg_source 0 {@HG@ * vddd}
Xbuf_hg hg hg_source vddd 0 sg13g2_buf_1

Xlna rfin rfout vdda vddd 0 iref iref2 on bypass hg lna

V1 rfin 0 dc 0 ac 1 portnum 1 z0 50
V2 rfout 0 dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* operating point of the transistor groups
op
let vce1 = v(xlna.xcore.mid) - v(xlna.emit)
let vce2 = v(xlna.coll) - v(xlna.xcore.mid)
let base1 = v(xlna.xcore.base)
let base2 = v(xlna.xcore.vcas)
let ref1 = v(xlna.xcore.ref)
let ic1 = l.xlna.xoffcore.xls.l1#branch
let vce3 = v(xlna.xstage2.mid2) - v(xlna.emit2)
let vce4 = v(xlna.coll2) - v(xlna.xstage2.mid2)
let base3 = v(xlna.xstage2.base2)
let base4 = v(xlna.xstage2.vcas2)
let ref3 = v(xlna.xstage2.ref2)
let sw = v(xlna.xstage2.sw)
let ic3 = l.xlna.xoffcore2.xls2b.l1#branch
echo "model_vce1 = $&vce1"
echo "model_vce2 = $&vce2"
echo "model_base1 = $&base1"
echo "model_base2 = $&base2"
echo "model_ref1 = $&ref1"
echo "model_ic1 = $&ic1"
echo "model_vce3 = $&vce3"
echo "model_vce4 = $&vce4"
echo "model_base3 = $&base3"
echo "model_base4 = $&base4"
echo "model_ref3 = $&ref3"
echo "model_sw = $&sw"
echo "model_ic3 = $&ic3"

sp lin @POINTS@ @START@ @STOP@
@SPLIT@
wrdata @FOLDER@/@NAME@_s.txt @VECTORS@
destroy all

* noise parameters at each temperature, at the corner's process and supply
if @NOISE@
  foreach celsius @TEMPS@
    option temp=$celsius
    sp lin @NOISE_POINTS@ @NOISE_START@ @NOISE_STOP@ 1
    let nf = real(NF)
    let nfmin = real(NFmin)
    let rn = real(Rn)
    let gopt_re = real(SOpt)
    let gopt_im = imag(SOpt)
    wrdata @FOLDER@/@NAME@_noise_{$celsius}.txt nf nfmin rn gopt_re gopt_im
    destroy all
  end
end
.endc
.end
