* moonrise-lna supply current off and power on, routed sequencer
.include circuits/lna.spice
.include benches/reference.spice
.include build/flow/lna_sequencer_routed.spice

.options method=gear reltol=1e-4

Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}

* The mirror has its own supply so that only the current it delivers into the
* iref and iref2 pins (Viref, Viref2) is counted with VDDA, not the reference generator behind it.
Vreference reference_supply 0 {vdd}
Xref iref_source reference_supply 0 bench_reference
Viref iref_source iref 0
Xref2 iref2_source reference_supply 0 bench_reference iref_nominal=0.25m
Viref2 iref2_source iref2 0

* gain mode from a kit buffer, 0 from circuits/mode.spice unless a row sets it
Vhg hg_source 0 {hg * vddd}
Xbuf_hg hg hg_source vddd 0 sg13g2_buf_1

Xlna rfin rfout vdda vddd 0 iref iref2 on bypass hg lna
Rload rfout 0 50

* -40 dBm available at 25 GHz from 1 ns before EN, for the wake-up with the
* first gated edge missed
* The tone stays off through the off-current window, where its time steps
* would only cost run time.
Vtone_gate tone_gate 0 pwl(0 0 58.6n 0 59.1n 1)
Btone source 0 v = 6.3246m * sin(2 * pi * 25e9 * time) * v(tone_gate)
Rsource source rfin 50

* off-current integrator
* Averaging the sampled supply currents leaves a residue of about -8 nA from the
* clock edges, which swamps the leakage at tt. The capacitor's charge is kept by
* the same integration as the circuit's, so the clock's share cancels over whole
* periods. Rcharge gives the node a DC path and its current is added back.
Fcharge_iref 0 charge Viref 1
Fcharge_iref2 0 charge Viref2 1
Fcharge_vdda charge 0 Vdda 1
Fcharge_vddd charge 0 Vddd 1
Ccharge charge 0 1p
Rcharge charge 0 1g

* 250 MHz clock, stopped low after READY
* CLK may stop once READY is high, so the last 8 ns give the power without it.
Vclk clk_free 0 pulse(0 {vddd} 0 40p 40p 1.96n 4n)
Vclk_run clk_run 0 pwl(0 1 91n 1 91.04n 0)
Bclk clk_source 0 v = v(clk_free) * v(clk_run)
Rclk clk_source clk 50

* EN low for the off current, then high for the power
* EN rises 0.1 ns after the CLK edge at 60 ns. CLK is still high, so EN itself
* launches the first gated edge, and in the routed macro that edge reaches the
* flops through two clock-tree buffers while the clears are released through
* one buffer. It lands inside the recovery window and is missed at every
* corner, so READY comes at the latest, about 12.4 ns after EN. With EN 0.2 ns
* ahead of the CLK edge the edge is caught (READY near 8.7 ns at tt), and a
* later EN only brings READY earlier. measure.wakeup fails the run unless READY
* comes more than 11 ns after EN, because a netlist that catches the edge
* would leave the latest wake-up untested.
Ven en_source 0 pwl(0 0 60.1n 0 60.14n {vddd})
Ren en_source en 50

* COUNT = 3 and RST_N high from kit tie cells
Xtie_rst rst_n vddd 0 sg13g2_tiehi
Xtie_count1 count_1 vddd 0 sg13g2_tiehi
Xtie_count0 count_0 vddd 0 sg13g2_tiehi
Xtie_count3 count_3 vddd 0 sg13g2_tielo
Xtie_count2 count_2 vddd 0 sg13g2_tielo

* The routed macro has its own buffers on every output.
Xsequencer clk rst_n en count_3 count_2 count_1 count_0 on bypass ready vddd 0 lna_sequencer

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(charge) v(en) v(ready) v(rfout) v(vdda) v(vddd) i(vdda) i(vddd) i(viref) i(viref2)

tran 2p 100n 0 20p
let vdda_volts = v(vdda)[0]
let vddd_volts = v(vddd)[0]
let half_vddd = vddd_volts / 2

* whole clock periods, off after 20 ns of settling and on from 20 ns after EN
meas tran charge_start find v(charge) at=20n
meas tran charge_end find v(charge) at=60n
meas tran charge_mean avg v(charge) from=20n to=60n
let idd_off_ua = ((charge_end - charge_start) * 1p / 40n + charge_mean / 1g) * 1e6
let power = vdda_volts * (i(viref) + i(viref2) - i(vdda)) - vddd_volts * i(vddd)
meas tran power_on avg power from=80n to=88n
meas tran power_stopped avg power from=92n to=100n
let power_mw = power_on * 1e3
let power_clk_stopped_mw = power_stopped * 1e3
echo "idd_off_ua = $&idd_off_ua"
echo "power_mw = $&power_mw"
echo "power_clk_stopped_mw = $&power_clk_stopped_mw"

* wake-up record from 1 ns before EN to the end
* The off stretch ran at coarse steps, which the envelope can't use, so only
* the tail is written. measure.wakeup takes READY's delay from it.
meas tran enable when v(en)=$&half_vddd rise=1
set run = $curplot
let points = length(time)
let first = floor(mean(time lt enable - 1n) * points + 0.5)
let last = points - 1
let window_time = time[first,last]
let window_rfout = v(rfout)[first,last]
let window_en = v(en)[first,last]
let window_ready = v(ready)[first,last]
set curplot = new
let time = {$run}.window_time
let rfout = {$run}.window_rfout
let en = {$run}.window_en
let ready = {$run}.window_ready
setscale time
wrdata wakeup_missed_edge.txt v(rfout) v(en) v(ready)
.endc
.end
