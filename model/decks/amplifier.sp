* moonrise-lna model, whole amplifier: operating point, S-parameters and noise parameters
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

Xref iref vdda 0 bench_reference
Xlna rfin rfout vdda vddd 0 iref on bypass lna

V1 rfin 0 dc 0 ac 1 portnum 1 z0 50
V2 rfout 0 dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* operating point of Q1 and Q2
op
let vce1 = v(xlna.xcore.mid) - v(xlna.emit)
let vce2 = v(xlna.coll) - v(xlna.xcore.mid)
let ic1 = l.xlna.xoffcore.xls.l1#branch
echo "model_vce1 = $&vce1"
echo "model_vce2 = $&vce2"
let base1 = v(xlna.xcore.base)
let base2 = v(xlna.xcore.vcas)
echo "model_ic1 = $&ic1"
echo "model_base1 = $&base1"
echo "model_base2 = $&base2"

sp lin @POINTS@ @START@ @STOP@
@SPLIT@
wrdata @FOLDER@/amplifier_s.txt @VECTORS@
destroy all

* noise parameters at each temperature, at the corner's process and supply
foreach celsius @TEMPS@
  option temp=$celsius
  sp lin @NOISE_POINTS@ @NOISE_START@ @NOISE_STOP@ 1
  let nf = real(NF)
  let nfmin = real(NFmin)
  let rn = real(Rn)
  let gopt_re = real(SOpt)
  let gopt_im = imag(SOpt)
  wrdata @FOLDER@/noise_{$celsius}.txt nf nfmin rn gopt_re gopt_im
  destroy all
end
.endc
.end
