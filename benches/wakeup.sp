* moonrise-lna wake-up from power-down with the sequencer in Icarus
.include circuits/lna.spice
.include benches/reference.spice

.options method=gear reltol=1e-4

Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}

Xref iref vdda 0 bench_reference
Xref2 iref2 vdda 0 bench_reference iref_nominal=0.25m
* gain mode from a kit buffer, 0 from circuits/mode.spice unless a row sets it
Vhg hg_source 0 {hg * vddd}
Xbuf_hg hg hg_source vddd 0 sg13g2_buf_1

Xlna rfin rfout vdda vddd 0 iref iref2 on bypass hg lna

* -40 dBm available at 25 GHz, EMF sqrt(8 Rs P)
* The tone is switched on 1.5 ns before each EN edge and off 31.5 ns after it,
* because the carrier sets the time step. The record needs 20 ns for the row and
* 10 ns more for the final level.
Vtone_gate tone_gate 0 pwl(0 0
+ 16.3n 0 16.8n 1 49.3n 1 49.8n 0
+ 100.6n 0 101.1n 1 133.5n 1)
Btone source 0 v = 6.3246m * sin(2 * pi * 25e9 * time) * v(tone_gate)
Rsource source rfin 50
Rload rfout 0 50

* 250 MHz clock, rising edges at 0, 4, 8 ns
Vclk clk_source 0 pulse(0 {vddd} 0 40p 40p 1.96n 4n)
Rclk clk_source clk 50
Cclk clk 0 5f

* Two wake-ups at the extremes of the EN phase. EN rises 1.8 ns after a CLK
* rising edge, while CLK is still high, so the clock gate passes an edge at once
* and the release comes earliest. Then EN rises 2.1 ns after the edge, just after
* CLK falls, and the first edge comes a whole period later, so the release is
* the latest that Icarus gives. EN stays low 45 ns between them, after which the
* ref node is down to 1 mV at tt and 17 mV at slow_hot (ref_residue).
Ven en_source 0 pwl(0 0
+ 17.8n 0 17.84n {vddd} 51.8n {vddd} 51.84n 0
+ 102.1n 0 102.14n {vddd} 133.5n {vddd})
Ren en_source en 50
Cen en 0 5f

* sequencer, COUNT = 3 and RST_N high
* A single threshold on every bridge into d_cosim, because Icarus takes a pass
* through X as a second clock edge.
Ato_digital [clk vddd en 0 0 vddd vddd] [clk_d rst_n_d en_d count_3_d count_2_d count_1_d count_0_d] to_digital
.model to_digital adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p
* d_cosim's delay stands for the cells between the flip-flops and the outputs
Asequencer [clk_d rst_n_d en_d count_3_d count_2_d count_1_d count_0_d] [on_d bypass_d ready_d] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer/lna_sequencer.vvp"] delay=100p
Ato_analog [on_d bypass_d ready_d] [on_logic bypass_logic ready_logic] to_analog
.model to_analog dac_bridge out_low=0 out_high={vddd} t_rise=30p t_fall=30p

* output buffers
Xbuf_on on on_logic vddd 0 sg13g2_buf_1
Xbuf_bypass bypass bypass_logic vddd 0 sg13g2_buf_1
Xbuf_ready ready ready_logic vddd 0 sg13g2_buf_1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rfout) v(en) v(ready) v(xlna.xcore.base) v(xlna.bypass_hv) v(xlna.xcore.ref) v(vdda) v(vddd)

* The step limit is 20 ps, since with the tone gated off a fixed 2 ps limit spent
* most of the run on the power-down stretches. While the carrier runs, the
* truncation error control holds the step under 5 ps, which measure.wakeup checks.
tran 2p 133.5n 0 20p
let half_vddd = v(vddd)[0] / 2
let half_vdda = v(vdda)[0] / 2
set run = $curplot
let points = length(time)
let count = 1

foreach tag phase1p8 phase2p1
  setplot $run

  * EN, READY and the bypass release
  meas tran enable when v(en)=$&half_vddd rise=$&count
  meas tran ready_rise when v(ready)=$&half_vddd rise=$&count
  meas tran release when v(xlna.bypass_hv)=$&half_vdda fall=$&count
  let ready_delay = (ready_rise - enable) * 1e9
  echo "ready_{$tag}_ns = $&ready_delay"

  * step at Q1's base across the release
  * Windows of ten carrier periods sit clear of the gate edges themselves.
  let before_start = release - 1.0n
  let before_end = release - 0.6n
  let after_start = release + 0.6n
  let after_end = release + 1.0n
  meas tran base_before avg v(xlna.xcore.base) from=$&before_start to=$&before_end
  meas tran base_after avg v(xlna.xcore.base) from=$&after_start to=$&after_end
  let release_step = abs(base_after - base_before) * 1e3
  echo "release_step_{$tag}_mv = $&release_step"

  * ref node left over from the power-down before
  let probe_time = enable - 0.1n
  meas tran ref_before find v(xlna.xcore.ref) at=$&probe_time
  let ref_residue = ref_before * 1e3
  echo "ref_residue_{$tag}_mv = $&ref_residue"

  * record from 1 ns before EN rises to 31.3 ns after it
  let first = floor(mean(time lt enable - 1n) * points + 0.5)
  let last = floor(mean(time lt enable + 31.3n) * points + 0.5) - 1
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
  wrdata wakeup_{$tag}.txt v(rfout) v(en) v(ready)

  setplot $run
  unlet enable ready_rise release base_before base_after ref_before
  let count = count + 1
end

* At the early release the base is still charging, so its step mixes with the
* settling. The late release, with the base settled, gives the figure.
echo "release_step_mv = $&release_step"
.endc
.end
