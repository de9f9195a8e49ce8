* moonrise-lna model, transfers to the collectors and the power sweep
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

* One tone whose EMF steps through the levels, sqrt(8 Rs P) for P available.
* The .ac source sits in series and is zero in the transient.
Venvelope envelope 0 pwl(@ENVELOPE@)
Btone tone 0 v = v(envelope) * sin(2 * 3.14159265358979 * @FREQUENCY@ * time)
Vac emf tone dc 0 ac 1
Rsource emf rfin 50
Rload rfout 0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op

* transfers from the EMF
ac lin @AC_POINTS@ @AC_START@ @AC_STOP@
let coll_re = real(v(xlna.coll))
let coll_im = imag(v(xlna.coll))
let coll2_re = real(v(xlna.coll2))
let coll2_im = imag(v(xlna.coll2))
let out_re = real(v(rfout))
let out_im = imag(v(rfout))
wrdata @FOLDER@/transfer.txt coll_re coll_im coll2_re coll2_im out_re out_im
destroy all

* Each level is held @HOLD@ s and measured over its last @WINDOW@ s, after the
* base bias has settled from the step (under 0.4 ns at tt).
save v(rfout)
tran @STEP@ @STOP@ 0 @STEP@
wrdata @FOLDER@/sweep.txt v(rfout)
.endc
.end
