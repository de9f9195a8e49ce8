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

The DRC, LVS and extraction figures come from CI's run of a094ea6 (signoff/lna_core.toml and signoff/lna_shifter.toml on the drawn layouts).

| Block | Size | DRC | LVS | Extracted wiring | Own configuration |
|---|---|---|---|---|---|
| lna_core | 201 x 80 um | no violation | 40 devices, 10 ports match | 303 fF | signoff/lna_core.toml |
| lna_shifter | 38.6 x 20.8 um | no violation | 12 devices, 6 ports match | 60 fF | signoff/lna_shifter.toml |

![lna_core layout](doc/lna_core.png)

![lna_shifter layout](doc/lna_shifter.png)

Q1's eight devices and QR form one row with QR at the centre and a shorted dummy at each end, Q1's emitters meet through an H-tree on TopMetal1, and the RF ports sit on TopMetal2 at the core's edge. The layout script (`make layout`) computes the shared emitter route as 0.305 ohm, so QR's ballast is 8 x (1.304 + 0.305) ohm less QR's own 0.92 ohm route, 11.96 ohm. The layout rule script (scripts/layout_rules.py) measures LU.b and the wide-metal spacing rules on the GDS. doc/layout.md has the floorplan, the route estimates, the ballast, the device probe and the parasitics.

## Results

All figures below come from CI's run of `.ci/run` on a clean clone of commit a094ea6 (`signoff run` on signoff/lna_core.toml, signoff/lna_shifter.toml and signoff/lna.toml). Every bench simulates the extracted netlists of lna_core and lna_shifter. The kit's standard cells around them stay SPICE netlists: tie cells and buffers in the benches, and in the supply bench the sequencer's routed netlist from the OpenROAD flow, with each net's extracted wiring capacitance. The wakeup bench runs the sequencer in Icarus. signoff's own table says "met on the schematic" for signoff/lna.toml, since a configuration of kind models runs no LVS. The extracted netlists it simulates are the ones that signoff/lna_core.toml and signoff/lna_shifter.toml sign off with DRC and LVS. The table holds the worst figure over the five corners of the locked limits and over the 20 fixed-seed mismatch samples where a row asks for them. doc/datasheet.md gives the same run's figures for the integrator.

| Row | Limit | Worst | Where | Bench | Source |
|---|---|---|---|---|---|
| gain, \|S21\|^2 in band | >= 10 dB | 10.83 dB | slow_hot | sparam | extracted |
| gain_mismatch, 20 samples | >= 10 dB | 13.19 dB | tt, sample 7 | sparam | extracted |
| input_match, S11 in band | <= -10 dB | -10.51 dB | slow_hot | sparam | extracted |
| isolation, S12 in band (stretch) | <= -35 dB | -35.58 dB | slow_hot | sparam | extracted |
| stability, mu 1 to 60 GHz | >= 1 | 1.449 | slow_cold | sparam | extracted |
| noise_figure at 25 GHz | <= 4.5 dB | 3.32 dB | slow_hot | noise | extracted |
| noise_figure_typical (stretch) | <= 3.5 dB | 2.28 dB | tt | noise | extracted |
| iip3 | >= -12 dBm | -5.42 dBm | fast_hot | twotone | extracted |
| wakeup, settle after EN | <= 20 ns | 6.90 ns | slow_cold | wakeup | extracted, sequencer in Icarus |
| function_typical, gain after wake-up | >= 10 dB | 14.49 dB | tt | wakeup | extracted, sequencer in Icarus |
| function, gain after wake-up | >= 10 dB | 12.42 dB | slow_hot | wakeup | extracted, sequencer in Icarus |
| off_current | <= 2 uA | 0.421 uA | fast_hot | supply | extracted, routed sequencer |
| power | <= 13 mW | 8.19 mW | tt | supply | extracted, routed sequencer |
| wakeup_missed_edge (project row) | <= 20 ns | 6.78 ns | slow_cold | supply | extracted, routed sequencer |
| model_agreement | <= 1 dB | 2.76 dB, missed | slow_hot | model | model against extracted |
| logic_bench | 0 | 0 | no corner | logic | RTL in Icarus |
| logic_reset | 0 | 0 | no corner | logic | RTL in Icarus |
| logic_routing | 0 | 0 | no corner | flow | routed |
| logic_setup, 5% derate | >= 0 ns | 2.21 ns | slow_1p08V_125C | flow | routed |
| logic_hold, 5% derate | >= 0 ns | 0.124 ns | fast_1p32V_m40C | flow | routed |
| core_gain, core alone (signoff/lna_core.toml) | >= 10 dB | 10.83 dB | slow_hot | core | extracted |
| latchup_tie_distance, LU.b on lna_core | <= 20 um | 12.10 um | layout | rules | layout |
| wide_metal_spacing on lna_core | >= 0 um | 0.56 um | layout | rules | layout |
| shifter_function (signoff/lna_shifter.toml) | >= 90 % | 99.86 % | slow_hot | shifter | extracted |

signoff/lna.toml ends SIGNOFF OPEN, with 17 of its 18 rows met and model_agreement on the pending list. signoff/lna_core.toml and signoff/lna_shifter.toml end SIGNOFF PASS. All four planted faults are caught: riso_via_missing (a Via1 left out of the drawn core, by LVS), routes_counted_twice (the coils left at their tuned totals while the routes are modelled, by the gain row, 8.77 dB at slow_hot), cex_four_times (Cex drawn four times its side, by the input_match row, -8.47 dB at slow_hot, and it moves the model's S21 and NF) and count_compared_late (READY one gated edge late, by logic_bench, 902 mismatches).

Per corner, from the same run:

| Corner | S21 min | S21 at 25 GHz | S11 max | S22 max | NF | NF, model | IIP3 | P1dB, model | settle | settle, missed edge | gain after wake-up | off current | power | power, CLK stopped | model S21 error |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 13.52 dB | 14.54 dB | -11.78 dB | -8.23 dB | 2.28 dB | 2.28 dB | -3.00 dBm | -15.27 dBm | 4.88 ns | 4.86 ns | 14.49 dB | 0.009 uA | 8.19 mW | 8.12 mW | 1.81 dB |
| slow_cold | 12.39 dB | 13.99 dB | -11.70 dB | -7.86 dB | 2.24 dB | 2.24 dB | -0.83 dBm | -13.57 dBm | 6.90 ns | 6.78 ns | 13.87 dB | 0.001 uA | 7.72 mW | 7.66 mW | 2.61 dB |
| slow_hot | 10.83 dB | 12.56 dB | -10.51 dB | -7.49 dB | 3.32 dB | 3.32 dB | -2.56 dBm | -13.44 dBm | 5.82 ns | 5.90 ns | 12.42 dB | 0.008 uA | 7.65 mW | 7.60 mW | 2.76 dB |
| fast_cold | 12.92 dB | 15.12 dB | -10.61 dB | -6.29 dB | 1.60 dB | 1.60 dB | -2.79 dBm | -15.79 dBm | 3.95 ns | 3.87 ns | 15.20 dB | 0.022 uA | 8.62 mW | 8.53 mW | 2.28 dB |
| fast_hot | 12.08 dB | 14.22 dB | -11.63 dB | -6.50 dB | 2.40 dB | 2.40 dB | -5.42 dBm | -16.07 dBm | 3.36 ns | 3.26 ns | 14.28 dB | 0.421 uA | 8.69 mW | 8.60 mW | 2.32 dB |

| Corner | mirror error Ic1 / (8 IREF) | VCE1 | IM3 slope | release step at Q1's base | READY after EN (wakeup, supply) | model S21 error with wiring |
|---|---|---|---|---|---|---|
| tt | -2.01% | 0.590 V | 3.03 | 0.89 mV | 10.08 ns, 12.42 ns | 0.36 dB |
| slow_cold | -1.73% | 0.468 V | 3.06 | 0.48 mV | 10.10 ns, 12.74 ns | 0.38 dB |
| slow_hot | -2.60% | 0.550 V | 3.04 | 1.47 mV | 10.10 ns, 12.73 ns | 0.41 dB |
| fast_cold | -2.89% | 0.635 V | 3.02 | 0.72 mV | 10.06 ns, 12.25 ns | 0.36 dB |
| fast_hot | -1.99% | 0.724 V | 3.04 | 0.68 mV | 10.06 ns, 12.27 ns | 0.35 dB |

![S-parameters at three corners](doc/datasheet_sparam.png)

The plot is drawn by `make plots` from the sparam runs at tt, slow_hot and fast_cold of CI's run on the extracted core.

The model (doc/model.md) rebuilds the amplifier from separately simulated blocks: Q1 and Q2 as three-ports under ideal bias at their nominal currents, the kit capacitors and resistors at their drawn sizes read from the extraction, and the coils and route models by their equations. It leaves out the drawn wiring, the switches and the rest of the bias network, so its row bounds what they cost, and that is 1.81 to 2.76 dB, over the 1 dB limit. The wiring is most of it: with the extracted capacitance at the model's nodes added, the same blocks agree within 0.35 to 0.41 dB. LG and LD were tuned on the extracted core with that wiring in place, so the model without it peaks about 2 GHz high. The row is listed in signoff/pending with its three attempts. The model's NF, from the amplifier's .sp noise parameters referred to 290 K, agrees with the noise bench's .noise to the printed digit at every corner. `make model-check` found the P1dB scaling law within 0.9 dB at both band edges and the IIP3 law 1.9 dB off at 23.5 GHz, which is listed too.

The sequencer's self-checking testbench runs every COUNT, EN at many phases against CLK (within 50 ps of either edge too), EN falling mid-count and before READY, RST_N low mid-count, glitches, and a stopped clock, against a reference model in Icarus, and the reset test drives every input through X and Z first. The OpenROAD flow routes it on a 100 x 100 um die with 46 cells besides fillers, the clock gate as CLK's only load (`clk_loads = 1`), and EN and RST_N constrained as asynchronous in flow/lna_sequencer.sdc. On the routed netlist the supply bench's missed-edge wake-up still misses the first gated edge at every corner (READY 12.25 to 12.74 ns after EN, and the bench fails at 11 ns or less), and stopping CLK after READY saves 0.06 to 0.09 mW.

Over the 20 mismatch samples at tt the mirror error spreads from -12.5% to +20.3% (sigma 8.0%), S22 from -9.2 to -7.5 dB, and the in-band gain stays between 13.19 and 13.92 dB. The spread comes from HBT mismatch between the single replica and Q1. A two-device replica, simulated on the schematic, would remove about 15% of it for 0.9 mW more and leaves the worst sample's gain where it is, so the replica stays single (doc/design_notes.md). The mirror error reads about 2% low at every corner because QR's own 0.92 ohm emitter route is not in any simulation (extraction is capacitance only), while the drawn ballast allows for it (doc/layout.md).

The output match misses its -10 dB design target: S22 is -8.2 dB at tt, because on the extracted core a full match leaves no room for the gain row at slow_hot (10.83 dB). S11 keeps 0.5 dB of margin at slow_hot, since the drawn base wiring pulls the input's real part to about 29 ohm (extracted core, doc/design_notes.md). The other typical targets are 15 dB at 25 GHz (14.54 dB, missed), 13.5 dB at both band edges (13.52 dB), S11 under -12 dB (-11.78 dB, missed), NF under 3 dB (2.28 dB) and IIP3 above -9 dBm (-3.00 dBm). The release step stays under 2 mV at every corner. The off current is printed as it is (`as_printed`), since a true figure of a few nA looks to signoff like a missing unit prefix.

The crossings of the specification's ranges (slow and cold at both supply ends, fast and hot at the low supply, and passives against transistors) were run once outside CI on the extracted netlists, the sequencer in the supply bench on its routed netlist, and every row holds there (doc/crossings.md).

What is still open is listed in signoff/pending, which CI prints: model_agreement, the model's IIP3 scaling law at 23.5 GHz, and the output match target.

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

EN powers the amplifier up at once through `on` and `bypass`, and the bypass gates short Riso and Rrep so that IREF charges Cref and Q1's base quickly. The sequencer releases the bypass and raises READY on clock edge max(COUNT, 3) after the first gated edge that samples EN high. With COUNT = 3 and a 250 MHz clock the release comes 6 to 12 ns after EN, depending on EN's phase against CLK and on whether the first, possibly short, gated edge is caught. The wakeup bench runs the sequencer in Icarus through d_cosim and wakes the amplifier at two phases, the earliest release (READY 6.4 ns after EN at tt) and a release after CLK falls (10.1 ns), both from CI's run of a094ea6 on the extracted netlists. Icarus always catches the first gated edge, so the latest release, with that edge missed, is run in the supply bench, where the sequencer is the routed netlist from the OpenROAD flow, kit cells at transistor level with each net's extracted wiring capacitance. EN rises there 0.1 ns after a CLK edge, and the bench fails unless READY comes more than 11 ns after EN, so a netlist in which routing buffers let the first edge be caught cannot pass unnoticed.

## Running it

The project needs the `signoff` command, ngspice 45 with d_cosim, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under $FLOW_HOME and the IHP SG13G2 kit under $PDK_ROOT, as on the project's machines, KLayout's Python module, and the Python packages in requirements.txt (numpy, scipy, scikit-rf, matplotlib, pytest, gdstk).

| Command | What it does |
|---|---|
| `make sim` | the main job: builds the sequencer, its routed netlist and the layouts, runs every bench at tt on the extracted blocks in one `signoff sim`, four at a time, and prints the table of rows from build/signoff/lna.sim.tt even when a row is missed (`CORNER=slow_hot` for another corner, `JOBS=2` for fewer cores; logic and flow have no corner) |
| `make test` | the measurement and layout-rule tests (pytest) and `signoff run` on signoff/lna_core.toml, signoff/lna_shifter.toml and signoff/lna.toml, whole |
| `make layout` | build/gds/lna_core.gds and build/gds/lna_shifter.gds from layout/lna_core.py and layout/lna_shifter.py |
| `make flow` | the sequencer through the kit's OpenROAD flow into build/flow, with its routed netlist as SPICE for the supply bench |
| `make logic` | the sequencer's self-checking testbench and reset test in Icarus |
| `make model-check` | the model's P1dB and IIP3 scaling laws against power sweeps and two-tones at 23.5, 25.0 and 26.5 GHz at tt, outside CI, recorded in doc/model.md |
| `make plots LABEL="..."` | the datasheet's plots from a finished `signoff run signoff/lna.toml` in build/signoff/lna, labelled with the run that made them |
| `make probe` | the device probe (one device of each kind through DRC and extraction), outside CI |
| `make crossings` | the shortest bench of each block at the crossings of the specification's ranges, outside CI, writing doc/crossings.md |
| `make sweep` | the device sweep behind Q1's size, outside CI |

`.ci/run` installs the Python packages and calls `make test`. The sign-off is `signoff run` on each configuration in signoff/, and the last line of each run is its verdict. Only SIGNOFF PASS is signed off. While signoff/pending holds rows the verdict is SIGNOFF OPEN.

## Run time

Wall time of one bench at one corner in CI's run above, one ngspice thread each, with signoff running the five corners of every bench side by side on the 8-core machine: sparam and noise 1 to 3 s (the 20 mismatch samples of sparam add a few seconds at tt), model 44 to 71 s, twotone 321 to 342 s, wakeup 289 to 325 s and supply 500 to 536 s. The logic bench takes under a second and the flow bench 58 s (the OpenROAD flow itself 57 s, with two threads). The spec check of signoff/lna.toml took 876 s and its three faults 11 s, the core's and the shifter's configurations about 20 s each, and the whole `.ci/run`, with the package installs, the tests, the sequencer build, the flow run of `make flow` (60 s) and the layouts, 1009 s.

Alone at tt on the idle machine (`signoff sim ... --corner tt`, timed while the core was drawn, before the routed sequencer), the extracted netlists take 3 s for sparam and noise (1 s on the schematic), 70 s for the model (timed on a094ea6, extraction included), 270 s for twotone (93 s) and 223 s for wakeup (87 s). signoff simulates each extracted MOS finger by finger, about 150 devices where the schematic has about 30, so the transients cost more per step. The wakeup bench's step limit and carrier window were cut first (from 313 s), and its remaining excess over twice the schematic time is that per-step cost (doc/design_notes.md). The supply bench took 370 s alone (252 s on the schematic) with the synthesised sequencer. With the routed one, which adds the clock tree and the port buffers, it took 450 to 510 s on a machine shared with other runs and has not been timed alone.

## Documents

doc/datasheet.md is the macro's datasheet, doc/model.md describes the model and its check, doc/device_sweep.md holds the device sweep, doc/layout.md the drawn blocks, doc/crossings.md the crossings run, doc/design_review.rst the review findings with the run that covers each, and doc/design_notes.md the design failures met along the way.
