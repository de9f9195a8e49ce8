* moonrise-lna two-tone intermodulation at 25.0 and 25.4 GHz
.include circuits/lna.spice
.include benches/reference.spice

* IM3 sits 60 to 90 dB below the tones, so the solver runs tight. Gear with a
* free step and reltol 1e-4 left a numerical floor near -82 dBm. With
* trapezoidal steps held at 0.5 ps and reltol 1e-6 the IM3 lines at -35 and
* -30 dBm agree within 1 dB with a 0.25 ps run.
.options method=trap reltol=1e-6 vntol=1e-9 abstol=1e-14

Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}

* on held high and bypass low by kit cells, as the sequencer drives them
Xtie_hi high vddd 0 sg13g2_tiehi
Xtie_lo low vddd 0 sg13g2_tielo
Xbuf_on on high vddd 0 sg13g2_buf_1
Xbuf_bypass bypass low vddd 0 sg13g2_buf_1

Xref iref vdda 0 bench_reference
Xlna rfin rfout vdda vddd 0 iref on bypass lna

* two tones behind 50 ohm, amplitudes set per level below
Vtone_low source middle dc 0 sin(0 1m 25.0e9)
Vtone_high middle 0 dc 0 sin(0 1m 25.4e9)
Rsource source rfin 50
Rload rfout 0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rfout)

* EMF of a tone is sqrt(8 Rs P) for P available per tone
* Below -35 dBm the cubic terms nearly cancel and the IM3 slope is near 4, and
* above -30 dBm the swing at coll starts to forward-bias Q2's base-collector
* junction, so the two levels sit between.
foreach level -35.0 -30.0
  let amplitude = sqrt(8 * 50 * 1e-3 * 10 ^ ($level / 10))
  alter @vtone_low[sin] = [ 0 $&amplitude 25.0e9 ]
  alter @vtone_high[sin] = [ 0 $&amplitude 25.4e9 ]

  * 10 ns for the base bias (Riso with the base capacitance) to settle
  tran 0.5p 15n 9.9n 0.5p
  wrdata twotone_pin{$level}.txt v(rfout)
  destroy
end
.endc
.end
