# moonrise-lna

moonrise-lna is a 23.5 to 26.5 GHz low-noise amplifier hard macro for the receive front end of a 24 GHz radar or radio chip on IHP SG13G2. It is a cascode of npn13G2 HBTs with inductive emitter degeneration. The input device is sized at its noise-optimal current density, which a replica mirror copies from a reference current. A small SystemVerilog sequencer brings the amplifier out of power-down in under 20 ns. The amplifier runs from 1.5 V (1.425 to 1.575 V) and the logic from 1.2 V, over -20 to 85 C.

The amplifier core (lna_core) and the level shifter (lna_shifter) are drawn from kit PCells by two short gdstk scripts, signed off with DRC and LVS, and every figure below comes from benches that simulate their extracted netlists (capacitance only), unless it says otherwise.

## Block diagram

```
                                     VDDA (Cdec 3 pF, Cdamp 4.2 pF + Rdamp 17.8 ohm to VSS)
                                      |
                               LD 366 + 17.1 pH route
                                      |
                              coll o--+--||-------o RFOUT (21.9 pH route)
                                      |  Cout 45 fF, Rout 330 ohm to VSS
                                Q2 4 x Nx=3 ---- Vcas (rppd divider, pMOS header, Ccas)
                                      |
 RFIN --LG 405 + 14.9 pH--||--+---- Q1 8 x Nx=3
   |                     Cin  |      |    Cex 6 fF base to emitter
 Cpad 0.11 pF         0.51 pF |    emit -- 7.5 pH route, 0.31 ohm -- LS 60 pH -- VSS
                              +-- Riso 2k (bypass gate) -- ref -- QR 1 x Nx=3 replica
                                                             |
 IREF ------------------------------- series switch (pd) ----+-- Cref 0.76 pF

 CLK RST_N EN COUNT[3:0] -> lna_sequencer -> on, bypass (1.2 V) -> lna_shifter x2 -> pd, bypass, bypass_b (1.5 V)
                                 '-> READY
```

Q1 is eight npn13G2 devices of three emitters each at 0.2 mA per emitter, 4.8 mA in all, which is the noise-optimal density from the device sweep (doc/device_sweep.md, `make sweep`). The replica QR is one of those devices, so IREF is 0.6 mA. The inductors are lumped models with a Q of 10 at 25 GHz, a DC resistance of a fifth of their 25 GHz loss and a loss that rises with frequency, and they stay outside the drawn core with Cpad. Each route inside the core is estimated from its drawn shape over the core's VSS plane and modelled beside its coil, since the extraction carries no inductance (doc/layout.md). Q1's real input stays near 30 ohm whatever LS does, because its current gain has turned well past -90 degrees at 25 GHz, so Cpad and LG form an L section up to 50 ohm.

## Layout

The DRC, LVS and extraction figures come from CI's run of dc3389a (signoff/lna_core.toml and signoff/lna_shifter.toml on the drawn layouts).

| Block | Size | DRC | LVS | Extracted wiring | Own configuration |
|---|---|---|---|---|---|
| lna_core | 248 x 80 um | no violation | 43 devices, 10 ports match | 769 fF | signoff/lna_core.toml |
| lna_shifter | 38.6 x 20.8 um | no violation | 12 devices, 6 ports match | 60 fF | signoff/lna_shifter.toml |

![lna_core layout](doc/lna_core.png)

![lna_shifter layout](doc/lna_shifter.png)

Q1's eight devices and QR form one row with QR at the centre and a shorted dummy at each end, Q1's emitters meet through an H-tree on TopMetal1, and the RF ports sit on TopMetal2 at the core's edge. A Metal4 VSS plane runs under the devices and the RF routes, and every RF return (Ccas, Cref, Cdec and the ports' ground pads) lands on it beside its device. The layout script (`make layout`) computes from the drawn shapes each route's inductance over the plane, each return's resistance and inductance (all under 5 pH and 0.2 ohm), the resistances of the mirror balance and the DC current density of every path above 1 mA (the mid strap's Metal1 is the worst, at 57% of the kit's limit). QR's ballast is 8 x (0.188 + 0.312) ohm less QR's own route and return, 3.06 ohm. doc/layout.md has the floorplan, the plane and its returns, the route estimates, the balance, the current densities, the device probe and the parasitics.

## Results

All figures below come from CI's run of `.ci/run` on a clean clone of commit dc3389a (`signoff run` on signoff/lna_core.toml, signoff/lna_shifter.toml and signoff/lna.toml). Later commits change documents and plots only. Every bench simulates the extracted netlists of lna_core and lna_shifter. The kit's standard cells around them stay SPICE netlists: tie cells and buffers in the benches, and in the supply bench the sequencer's routed netlist from the OpenROAD flow, with each net's extracted wiring capacitance. The wakeup bench runs the sequencer in Icarus. signoff's own table says "met on the schematic" for signoff/lna.toml, since a configuration of kind models runs no LVS. The extracted netlists it simulates are the ones that signoff/lna_core.toml and signoff/lna_shifter.toml sign off with DRC and LVS. The table holds the worst figure over the five corners of the locked limits and over the 20 fixed-seed mismatch samples where a row asks for them. doc/datasheet.md gives the same run's figures for the integrator.

| Row | Limit | Worst | Where | Bench | Source |
|---|---|---|---|---|---|
| gain, \|S21\|^2 in band | >= 10 dB | 11.80 dB | slow_hot | sparam | extracted |
| gain_mismatch, 20 samples at tt | >= 10 dB | 13.83 dB | tt, sample 9 | sparam | extracted |
| gain_mismatch_slow_hot (project row), 20 samples | >= 10 dB | 11.19 dB | slow_hot, sample 18 | sparam | extracted |
| input_match, S11 in band | <= -10 dB | -11.81 dB | fast_cold | sparam | extracted |
| input_match_mismatch (project row), 20 samples at slow_hot | <= -10 dB | -11.56 dB | slow_hot, sample 12 | sparam | extracted |
| isolation, S12 in band (stretch) | <= -35 dB | -37.80 dB | slow_hot | sparam | extracted |
| stability, mu 1 to 60 GHz | >= 1 | 1.289 | slow_hot | sparam | extracted |
| integration_stability (project row), mu 0.5 to 60 GHz | >= 1 | 1.289 | slow_hot | integration | extracted |
| integration_gain (project row) | >= 10 dB | 11.74 dB | fast_hot | integration | extracted |
| noise_figure at 25 GHz | <= 4.5 dB | 3.73 dB | slow_hot | noise | extracted |
| noise_figure_typical (stretch) | <= 3.5 dB | 2.66 dB | tt | noise | extracted |
| iip3 | >= -12 dBm | -3.76 dBm | fast_hot | twotone | extracted |
| wakeup, settle after EN | <= 20 ns | 6.96 ns | slow_cold | wakeup | extracted, sequencer in Icarus |
| function_typical, gain after wake-up | >= 10 dB | 15.19 dB | tt | wakeup | extracted, sequencer in Icarus |
| function, gain after wake-up | >= 10 dB | 13.30 dB | slow_hot | wakeup | extracted, sequencer in Icarus |
| off_current | <= 2 uA | 0.419 uA | fast_hot | supply | extracted, routed sequencer |
| power | <= 13 mW | 8.18 mW | tt | supply | extracted, routed sequencer |
| wakeup_missed_edge (project row) | <= 20 ns | 7.03 ns | slow_cold | supply | extracted, routed sequencer |
| model_agreement | <= 1 dB | 0.37 dB | slow_hot | model | model against extracted |
| logic_bench | 0 | 0 | no corner | logic | RTL in Icarus |
| logic_reset | 0 | 0 | no corner | logic | RTL in Icarus |
| logic_routing | 0 | 0 | no corner | flow | routed |
| logic_setup, 5% derate | >= 0 ns | 2.21 ns | slow_1p08V_125C | flow | routed |
| logic_hold, 5% derate | >= 0 ns | 0.124 ns | fast_1p32V_m40C | flow | routed |
| core_gain, core alone (signoff/lna_core.toml) | >= 10 dB | 11.81 dB | slow_hot | core | extracted |
| latchup_tie_distance, LU.b on lna_core | <= 20 um | 12.10 um | layout | rules | layout |
| wide_metal_spacing on lna_core | >= 0 um | 0.16 um | layout | rules | layout |
| shifter_function (signoff/lna_shifter.toml) | >= 90 % | 99.86 % | slow_hot | shifter | extracted |

signoff/lna.toml ends SIGNOFF OPEN: all 22 of its rows are met, and one planted fault, routes_counted_twice, is no longer caught and stands in signoff/pending. With the route estimates taken from the drawn shapes, counting them twice adds only 15, 7.5 and 17 pH to LG, LS and LD, and the rows' margins hold (10.96 dB of gain at slow_hot). signoff/lna_core.toml and signoff/lna_shifter.toml end SIGNOFF PASS. The other three planted faults are caught: riso_via_missing (a Via1 left out of the drawn core, by LVS), cex_four_times (Cex drawn four times its side, by the input_match row, and it moves the model's S21, S11 and NF) and count_compared_late (READY one gated edge late, by logic_bench).

Per corner, from the same run:

| Corner | S21 min | S21 at 25 GHz | S11 max | S22 max | NF | NF, model | IIP3 | P1dB, model | settle | settle, missed edge | gain after wake-up | off current | power | power, CLK stopped | model S21 error |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 14.26 dB | 15.25 dB | -15.30 dB | -6.04 dB | 2.66 dB | 2.66 dB | -2.24 dBm | -14.68 dBm | 5.06 ns | 5.02 ns | 15.19 dB | 0.009 uA | 8.18 mW | 8.11 mW | 0.29 dB |
| slow_cold | 13.52 dB | 15.02 dB | -14.70 dB | -8.18 dB | 2.62 dB | 2.62 dB | -0.95 dBm | -13.54 dBm | 6.96 ns | 7.03 ns | 14.87 dB | 0.001 uA | 7.66 mW | 7.60 mW | 0.32 dB |
| slow_hot | 11.80 dB | 13.48 dB | -12.17 dB | -8.74 dB | 3.73 dB | 3.73 dB | -2.19 dBm | -13.22 dBm | 5.96 ns | 5.98 ns | 13.30 dB | 0.008 uA | 7.62 mW | 7.57 mW | 0.37 dB |
| fast_cold | 13.90 dB | 15.82 dB | -11.81 dB | -4.62 dB | 1.93 dB | 1.93 dB | -1.78 dBm | -15.04 dBm | 4.04 ns | 3.96 ns | 15.89 dB | 0.021 uA | 8.66 mW | 8.58 mW | 0.29 dB |
| fast_hot | 12.80 dB | 14.69 dB | -12.74 dB | -4.73 dB | 2.80 dB | 2.80 dB | -3.76 dBm | -14.96 dBm | 3.38 ns | 3.28 ns | 14.75 dB | 0.419 uA | 8.75 mW | 8.66 mW | 0.28 dB |

| Corner | mirror error Ic1 / (8 IREF) | VCE1 | IM3 slope | release step at Q1's base, earliest and later release | READY after EN (wakeup, supply) | model S21 error without wiring | integration: mu min, S21 min, S11 max | model IIP3 at 25 GHz |
|---|---|---|---|---|---|---|---|---|
| tt | -2.11% | 0.596 V | 3.04 | 0.50 mV, 0.90 mV | 10.07 ns, 12.42 ns | 2.64 dB | 1.321, 13.31 dB, -14.32 dB | -3.22 dBm |
| slow_cold | -2.62% | 0.473 V | 3.10 | 7.85 mV, 0.41 mV | 10.10 ns, 12.74 ns | 2.13 dB | 1.291, 13.55 dB, -14.72 dB | -1.97 dBm |
| slow_hot | -3.03% | 0.556 V | 3.05 | 0.67 mV, 1.44 mV | 10.10 ns, 12.73 ns | 1.99 dB | 1.289, 11.87 dB, -12.20 dB | -2.69 dBm |
| fast_cold | -2.26% | 0.640 V | 3.04 | 0.49 mV, 0.67 mV | 10.06 ns, 12.25 ns | 3.06 dB | 1.362, 12.87 dB, -11.58 dB | -3.74 dBm |
| fast_hot | -1.24% | 0.729 V | 3.03 | 0.81 mV, 0.66 mV | 10.06 ns, 12.27 ns | 3.03 dB | 1.359, 11.74 dB, -12.25 dB | -4.46 dBm |

![S-parameters at three corners](doc/datasheet_sparam.png)

The plot is drawn by `make plots` from the sparam runs at tt, slow_hot and fast_cold of CI's run on the extracted core.

The model (doc/model.md) rebuilds the amplifier from separately simulated blocks: Q1 and Q2 as three-ports under ideal bias at their nominal currents, the kit capacitors and resistors at their drawn sizes read from the extraction (Cpad from circuits/lna.spice), the extracted wiring capacitance at the model's nodes, and the coils and route models by their equations. It leaves out the switches, the rest of the bias network and the mirror error, and its row bounds what they cost: 0.28 to 0.37 dB. Without the wiring the same blocks miss by 1.99 to 3.06 dB, which is the wiring's cost. The model's NF, from the amplifier's .sp noise parameters referred to 290 K, agrees with the noise bench's .noise to the printed digit at every corner. Its IIP3 now comes from the third-order Volterra kernels of Q1 and Q2 in the wired network. `make model-check` (run outside CI at commit bece76a, whose circuit is that of dc3389a) holds that IIP3 within 1 dB of the two-tones at 26.5 GHz and at 25.0 GHz except slow_cold (1.02 dB), but misses by 2.48 to 3.16 dB at 23.5 GHz, and the P1dB law misses at 23.5 GHz by 1.06 dB at tt and 1.95 dB at fast_hot; both are listed in signoff/pending.

The sequencer's self-checking testbench runs every COUNT, EN at many phases against CLK (within 50 ps of either edge too), EN falling mid-count and before READY, RST_N low mid-count, glitches, and a stopped clock, against a reference model in Icarus, and the reset test drives every input through X and Z first. The OpenROAD flow routes it on a 100 x 100 um die with 46 cells besides fillers, the clock gate as CLK's only load (`clk_loads = 1`), and EN and RST_N constrained as asynchronous in flow/lna_sequencer.sdc. On the routed netlist the supply bench's missed-edge wake-up still misses the first gated edge at every corner (READY 12.25 to 12.74 ns after EN, and the bench fails at 11 ns or less), and stopping CLK after READY saves 0.06 to 0.09 mW.

Over the 20 mismatch samples at tt the mirror error spreads from -15.2% to +15.8% (sigma 6.8%), S22 from -7.2 to -5.3 dB, and the in-band gain stays between 13.83 and 14.59 dB. At slow_hot the worst sample keeps 11.19 dB of gain and -11.56 dB of S11 (sigma 0.31 and 0.40 dB). The spread comes from HBT mismatch between the single replica and Q1. The mirror error reads about 2% low at every corner because QR's own 0.94 ohm emitter route and return are not in any simulation (extraction is capacitance only), while the drawn ballast allows for them (doc/layout.md).

The input is an L section. Q1's real input stays near 30 ohm at every corner, since its current gain has turned well past -90 degrees at 25 GHz and more LS only adds negative reactance, so Cpad at RFIN with LG lifts it to 50 ohm. LS was cut to 60 pH for gain, and LD, Cout and Rout were set for the lowest in-band gain over the corners and under mismatch at slow_hot. The output match pays for it and misses its -10 dB design target (-6.04 dB at tt, -4.62 dB at fast_cold), which is listed in signoff/pending; the second gain stage will take over the output. The other typical targets are 15 dB at 25 GHz (15.25 dB), 13.5 dB at both band edges (met, 14.26 dB lowest in band), S11 under -12 dB (-15.30 dB), NF under 3 dB (2.66 dB) and IIP3 above -9 dBm (-2.24 dBm). The release of the bypass steps Q1's base by at most 1.44 mV at the later release, and by 7.85 mV at slow_cold when it comes earliest (6.4 ns after EN), before the base has settled; the gain still settles within 6.96 ns there. The off current is printed as it is (`as_printed`), since a true figure of a few nA looks to signoff like a missing unit prefix.

The crossings of the specification's ranges (slow and cold at both supply ends, fast and hot at the low supply, passives against transistors, and every route estimate at 0.7 and 1.3 times its value) were run once outside CI at commit 0f9d9c9, whose circuit is that of dc3389a, on the extracted netlists, the sequencer in the supply bench on its routed netlist, and every row holds there (doc/crossings.md).

What is still open is listed in signoff/pending, which CI prints: the uncaught routes_counted_twice fault, the output match target, the model check's IIP3 and P1dB misses at 23.5 GHz, and the second gain stage, which is not built yet.

## Blocks

| Block | File | Contents |
|---|---|---|
| lna_core | circuits/lna_core.spice | Q1, Q2, replica QR, Cin, Cex, Cout, Riso and Rrep with their bypass transmission gates, ballast, Cref, IREF series switch, cascode divider with its header, Ccas, base ground switches, VDDA decoupling (Cdec, Cdamp, Rdamp) |
| lna_shifter | circuits/lna_shifter.spice | 1.2 V to 1.5 V cross-coupled level shifter, static in both states |
| inductor | circuits/inductor.spice | lumped L with a DC resistance and a loss rising with frequency, Q = 10 at 25 GHz |
| lna | circuits/lna.spice | the core, two shifters, LG, LS, LD, Cpad and the core's RF routes (circuits/lna_routes.spice, written by layout/lna_core.py) |
| lna_sequencer | rtl/lna_sequencer.sv | EN clock gate, two-stage synchroniser, 4-bit release counter |
| sequencer testbenches | tb/lna_sequencer_tb.sv, tb/lna_sequencer_reset_tb.sv | self-checking bench against a reference model, and the reset test (Icarus) |
| sequencer flow | flow/ | the kit's stock OpenROAD flow with the sequencer's own SDC, and its routed netlist as SPICE |
| model | model/ | scikit-rf model of the amplifier from separately simulated blocks (doc/model.md) |

## Wake-up

EN powers the amplifier up at once through `on` and `bypass`, and the bypass gates short Riso and Rrep so that IREF charges Cref and Q1's base quickly. The sequencer releases the bypass and raises READY on clock edge max(COUNT, 3) after the first gated edge that samples EN high. With COUNT = 3 and a 250 MHz clock the release comes 6 to 12 ns after EN, depending on EN's phase against CLK and on whether the first, possibly short, gated edge is caught. The wakeup bench runs the sequencer in Icarus through d_cosim and wakes the amplifier at two phases, the earliest release (READY 6.4 ns after EN at tt) and a release after CLK falls (10.1 ns), both from CI's run of dc3389a on the extracted netlists. Icarus always catches the first gated edge, so the latest release, with that edge missed, is run in the supply bench, where the sequencer is the routed netlist from the OpenROAD flow, kit cells at transistor level with each net's extracted wiring capacitance. EN rises there 0.1 ns after a CLK edge, and the bench fails unless READY comes more than 11 ns after EN, so a netlist in which routing buffers let the first edge be caught cannot pass unnoticed.

## Running it

The project needs the `signoff` command, ngspice 45 with d_cosim, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under $FLOW_HOME and the IHP SG13G2 kit under $PDK_ROOT, as on the project's machines, KLayout's Python module, and the Python packages in requirements.txt (numpy, scipy, scikit-rf, matplotlib, pytest, gdstk).

| Command | What it does |
|---|---|
| `make sim` | the main job: builds the sequencer, its routed netlist and the layouts, runs every bench at tt on the extracted blocks in one `signoff sim`, four at a time, and prints the table of rows from build/signoff/lna.sim.tt even when a row is missed (`CORNER=slow_hot` for another corner, `JOBS=2` for fewer cores; logic and flow have no corner) |
| `make test` | the measurement and layout-rule tests (pytest) and `signoff run` on signoff/lna_core.toml, signoff/lna_shifter.toml and signoff/lna.toml, whole |
| `make layout` | build/gds/lna_core.gds and build/gds/lna_shifter.gds from layout/lna_core.py and layout/lna_shifter.py |
| `make flow` | the sequencer through the kit's OpenROAD flow into build/flow, with its routed netlist as SPICE for the supply bench |
| `make logic` | the sequencer's self-checking testbench and reset test in Icarus |
| `make model-check` | the model's Volterra IIP3 and its P1dB law against two-tones and power sweeps at 23.5, 25.0 and 26.5 GHz at tt, slow_cold and fast_hot, outside CI (about 34 minutes), recorded in doc/model.md |
| `make plots LABEL="..."` | the datasheet's plots from a finished `signoff run signoff/lna.toml` in build/signoff/lna, labelled with the run that made them |
| `make probe` | the device probe (one device of each kind through DRC and extraction), outside CI |
| `make crossings` | the shortest bench of each block at the crossings of the specification's ranges and with every route estimate at 0.7 and 1.3 times, outside CI (about 26 minutes), writing doc/crossings.md |
| `make sweep` | the device sweeps behind Q1's size and Q3's unit, outside CI |

`.ci/run` installs the Python packages and calls `make test`. The sign-off is `signoff run` on each configuration in signoff/, and the last line of each run is its verdict. Only SIGNOFF PASS is signed off. While signoff/pending holds rows the verdict is SIGNOFF OPEN.

## Run time

CI's run of dc3389a took 15 min 32 s of wall time on the 8-core machine for the whole `.ci/run`: the package installs, the tests (32 s), the sequencer build, the flow run of `make flow` and the layouts, then `signoff run` on the three configurations. The spec check of signoff/lna.toml took 799 s and its three faults 11 s, and the core's and the shifter's configurations about 25 and 17 s. signoff runs the five corners of every bench side by side, one ngspice thread each. One bench at one corner took: sparam 2 s (the 40 mismatch samples of the two mismatch rows a few seconds more), noise and integration 1 to 2 s, model 49 to 65 s, twotone 322 to 329 s, supply 440 to 477 s and wakeup 370 to 646 s. The logic bench takes under a second and the flow bench 56 s.

Alone at tt on the idle machine (`signoff sim ... --corner tt`, timed while the core was first drawn, before the routed sequencer), the extracted netlists took 3 s for sparam and noise (1 s on the schematic), 270 s for twotone (93 s) and 223 s for wakeup (87 s). signoff simulates each extracted MOS finger by finger, about 150 devices where the schematic has about 30, so the transients cost more per step. The wakeup bench's step limit and carrier window were cut first (from 313 s), and its remaining excess over twice the schematic time is that per-step cost (doc/design_notes.md). The supply bench took 370 s alone (252 s on the schematic) with the synthesised sequencer, and has not been timed alone with the routed one.

## Documents

doc/datasheet.md is the macro's datasheet, doc/model.md describes the model and its check, doc/device_sweep.md holds the device sweep, doc/layout.md the drawn blocks, doc/crossings.md the crossings run, doc/design_review.rst the review findings with the run that covers each, and doc/design_notes.md the design failures met along the way.
