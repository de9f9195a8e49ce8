* moonrise-lna model check, two tones at @LOW@ and @HIGH@ Hz, @LEVEL@ dBm per tone
.include @HEADER@
.include @NETLIST@
.include @ROOT@/circuits/lna.spice
.include @ROOT@/benches/reference.spice

* same solver settings, step and window as the twotone bench
.options method=trap reltol=1e-6 vntol=1e-9 abstol=1e-14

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

Vtone_low source middle dc 0 sin(0 @AMPLITUDE@ @LOW@)
Vtone_high middle 0 dc 0 sin(0 @AMPLITUDE@ @HIGH@)
Rsource source rfin 50
Rload rfout 0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rfout)
tran 0.25p 13.1n 3n 0.25p
wrdata @FOLDER@/@NAME@.txt v(rfout)
.endc
.end
