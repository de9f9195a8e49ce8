* moonrise-lna gain-mode change both ways, from the operating point without the sequencer
.include circuits/lna.spice
.include benches/reference.spice

.options method=trap reltol=1e-4

Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}

* The mirror has its own supply so that only the current it delivers into the
* iref and iref2 pins (Viref, Viref2) is counted with VDDA, not the reference generator behind it.
Vreference reference_supply 0 {vdd}
Xref iref_source reference_supply 0 bench_reference
Viref iref_source iref 0
Xref2 iref2_source reference_supply 0 bench_reference iref_nominal=0.25m
Viref2 iref2_source iref2 0

* on held high and bypass low by kit cells, as the sequencer drives them
Xtie_hi high vddd 0 sg13g2_tiehi
Xtie_lo low vddd 0 sg13g2_tielo
Xbuf_on on high vddd 0 sg13g2_buf_1
Xbuf_bypass bypass low vddd 0 sg13g2_buf_1

* HG through a kit buffer, high from 3 ns to 33.5 ns
* The bench switches the mode itself, so it ignores the hg parameter. Each
* record runs 30.5 ns, 20 ns for the row and 10 ns for the final level with
* some spare, since measure.mode refuses a record shorter than 30 ns.
Vhg hg_source 0 pwl(0 0 3n 0 3.04n {vddd} 33.5n {vddd} 33.54n 0)
Rhg hg_source hg_input 50
Chg hg_input 0 5f
Xbuf_hg hg hg_input vddd 0 sg13g2_buf_1

Xlna rfin rfout vdda vddd 0 iref iref2 on bypass hg lna

* -40 dBm available at 25 GHz, EMF sqrt(8 Rs P)
Vtone source 0 sin(0 6.3246m 25e9)
Rsource source rfin 50
Rload rfout 0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rfout) v(hg) v(vdda) v(vddd) i(vdda) i(vddd) i(viref) i(viref2)

* Trapezoidal integration with the step held at 1 ps, since gear at its own
* step of about 1.2 ps read the high-gain mode 0.37 dB above the S-parameter
* gain at tt. This reads it 0.07 dB high (0.7 ps matched it, at 1.35 times the
* run time), and the step stays well under the 5 ps that the envelope allows.
tran 1p 64n 0 1p

* macro power with the reference currents it takes, not the generator's
let power = v(vdda) * (i(viref) + i(viref2) - i(vdda)) - v(vddd) * i(vddd)
wrdata mode.txt v(rfout) v(hg) power
.endc
.end
