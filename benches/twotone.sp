* moonrise-lna two-tone intermodulation at 25.0 and 25.4 GHz
.include circuits/lna.spice
.include benches/reference.spice

* IM3 sits 70 to 85 dB below the tones, so the solver runs tight. Gear with a
* free step and reltol 1e-4 left a numerical floor near -82 dBm.
.options method=trap reltol=1e-6 vntol=1e-9 abstol=1e-14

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
* The IM3 lines rise 3.0 dB/dB from -55 to -35 dBm per tone and bend upward
* above -30 dBm, where the swing at coll starts to forward-bias Q2's
* base-collector junction, so both levels sit well inside the cubic range.
foreach level -45.0 -40.0
  let amplitude = sqrt(8 * 50 * 1e-3 * 10 ^ ($level / 10))
  alter @vtone_low[sin] = [ 0 $&amplitude 25.0e9 ]
  alter @vtone_high[sin] = [ 0 $&amplitude 25.4e9 ]

  * Halving the 0.25 ps step and doubling the 10 ns window moves IIP3 by under
  * 0.01 dB at tt, while a 0.5 ps step leaves a numerical floor over the IM3
  * lines. The tones barely shift the base bias at these levels, so 3 ns of
  * lead-in is enough (10 ns moves IIP3 by 0.01 dB).
  tran 0.25p 13.1n 3n 0.25p
  wrdata twotone_pin{$level}.txt v(rfout)
  destroy
end
.endc
.end
