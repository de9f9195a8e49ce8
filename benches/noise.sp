* moonrise-lna noise figure against a 50 ohm source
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

Xref iref vdda 0 bench_reference
Xref2 iref2 vdda 0 bench_reference iref_nominal=0.25m
* gain mode from a kit buffer, 0 from circuits/mode.spice unless a row sets it
Vhg hg_source 0 {hg * vddd}
Xbuf_hg hg hg_source vddd 0 sg13g2_buf_1

Xlna rfin rfout vdda vddd 0 iref iref2 on bypass hg lna

* source and load
Vin source 0 dc 0 ac 1
Rsource source rfin 50

* The load stands for the next stage, whose noise belongs to that stage, so it is kept silent.
Rload rfout 0 50 noisy=0

.control
set num_threads=1
noise v(rfout) vin lin 21 24e9 26e9
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.txt inoise_spectrum
.endc
.end
