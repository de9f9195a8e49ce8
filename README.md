# moonrise-lna

moonrise-lna is a 23.5 to 26.5 GHz low-noise amplifier hard macro for the receive front end of a 24 GHz radar or radio chip on IHP SG13G2. Its first stage is a cascode of npn13G2 HBTs with inductive emitter degeneration, its input device sized at the noise-optimal current density that a replica mirror copies from a reference current. A second cascode stage follows, with a high-gain mode selected by the HG pin, which switches part of its emitter degeneration at RF. A small SystemVerilog sequencer brings the amplifier out of power-down in under 20 ns. The amplifier runs from 1.5 V (1.425 to 1.575 V) and the logic from 1.2 V, over -20 to 85 C.

The amplifier core (lna_core) and the level shifter (lna_shifter) are drawn from kit PCells by two short gdstk scripts and signed off with DRC and LVS, and every figure below simulates their extracted netlists (capacitance only). The second stage (lna_stage2) is not drawn yet, so every figure simulates its schematic with estimated wire loads.

## Block diagram

```
 VDDA --+-- Cdec 3 pF, Cdamp + Rdamp (pin side, in the core)
        |
        +-- Lfeed 600 pH -- vtank (Ctank 3 pF in the core, damping 6 pF + 11 ohm) -- LD 352 pH + 17.1 pH route
        |                                                                              |
        |                                                  coll o--+--||-- out --+-- 21.9 pH -- Li 513 pH --||-- Q3 base
        |                                                          |  Cout 45 fF |  Rout 330 ohm             Cc2
        |                                                     Q2 4 x Nx=3        |
        |                                                          |
 RFIN --LG 400 + 14.9 pH--||--+---- Q1 8 x Nx=3
   |                     Cin  |      |    Cex 6 fF
 Cpad 0.10 pF         0.51 pF |    emit -- 7.5 pH, 0.31 ohm -- LS 60 pH -- VSS
                              +-- Riso 2k (bypass gate) -- ref -- QR replica -- IREF switch -- IREF

        +-- Lfeed2 600 pH -- vtank2 (Ctank2 3 pF, damping 6 pF + 11 ohm) -- LD2 476 pH, Rtank2 1 kohm
                                                                              |
                                                   coll2 o--------------------+--||-- out2 -- 20 pH -- RFOUT
                                                                              |  Cout2, Rout2 to VSS
                                                                         Q4 8 x Nx=1 -- vcas2
                                                                              |
                                            Q3 base -- Q3 8 x Nx=1 -- emit2 -- LS2a 18 pH -- tap2 -- LS2b 203 pH -- VSS
                                               |                                          |
                                     Riso2 -- ref2 -- QR2                      Csw 3.8 pF -- Msw 570 um (HG) -- VSS
                                               |
                                     IREF2 switch -- IREF2

 CLK RST_N EN COUNT[3:0] -> lna_sequencer -> on, bypass (1.2 V) -> lna_shifter x2 -> pd, bypass, bypass_b (1.5 V)
 HG (1.2 V) -> lna_shifter -> gain switch gate (1.5 V)
```

Q1 is eight npn13G2 devices of three emitters each at 0.2 mA per emitter, 4.8 mA in all, which is the noise-optimal density from the device sweep (doc/device_sweep.md, `make sweep`), and IREF is 0.6 mA. Q3 and its cascode Q4 are eight single-emitter devices each at 0.25 mA, 2 mA in all, from IREF2 (0.25 mA) through the replica QR2. Q3's degeneration is reactive: LS2a and LS2b in series in the default mode, and in the high-gain mode an sg13_hv switch shorts LS2b at RF through Csw, so no DC flows in the switch and the bias is the same in both modes. The output network is the same in both modes, and all of Q3's current reaches the output tank. The inductors are lumped models with a Q of 10 at 25 GHz, a DC resistance of a fifth of their 25 GHz loss and a loss that rises with frequency, and they stay outside the drawn blocks with Cpad. Each tank hangs from its own supply node (vtank, vtank2) behind its own feed coil, with local decoupling and a damping branch on the VSS plane, so the tanks' RF current never crosses the VDDA pin and the macro is stable for any feed from stiff to 1 nH (doc/datasheet.md, Ground, supply and integration).

## Pins

| Pin | Domain | Function |
|---|---|---|
| RFIN, RFOUT | RF | 50 ohm input and output |
| IREF, IREF2 | VDDA | reference currents, 0.6 and 0.25 mA sourced into the pins, blocked while EN is low |
| HG | VDDD | high-gain mode while high |
| CLK, EN, RST_N, COUNT[3:0], READY | VDDD | sequencer clock, enable, reset, release count (tie to 3) and ready flag |
| VDDA, VDDD, VSS | | 1.5 V amplifier supply, 1.2 V logic supply, common ground |

## Layout

The DRC, LVS and extraction figures come from CI's run of 1d136d0 (signoff/lna_core.toml and signoff/lna_shifter.toml on the drawn layouts).

| Block | Size | DRC | LVS | Extracted wiring | Own configuration |
|---|---|---|---|---|---|
| lna_core | 279.5 x 79.6 um | no violation | 44 devices, 11 ports match | 786 fF | signoff/lna_core.toml |
| lna_shifter | 38.6 x 20.8 um | no violation | 12 devices, 6 ports match | 60 fF | signoff/lna_shifter.toml |
| lna_stage2 | not drawn | | | estimated wire loads, 50 fF on its RF nets | none yet |

![lna_core layout](doc/lna_core.png)

![lna_shifter layout](doc/lna_shifter.png)

Q1's eight devices and QR form one row with QR at the centre and a shorted dummy at each end, Q1's emitters meet through an H-tree on TopMetal1, and the RF ports sit on TopMetal2 at the core's edge. A Metal4 VSS plane runs under the devices and the RF routes, and every RF return (Ccas, Cref, Ctank, Cdec and the ports' ground pads) lands on it beside its device. LD's cold end lands on the vtank pad over Ctank, and VDDA has its own pad over Cdec. The layout script (`make layout`) computes from the drawn shapes each route's inductance over the plane, each return's resistance and inductance (all under 5 pH and 0.2 ohm, which the script enforces), the resistances of the mirror balance and the DC current density of every path above 1 mA (the mid strap's Metal1 is the worst, at 57% of the kit's limit). doc/layout.md has the floorplan, the plane and its returns, the route estimates, the balance, the current densities, the device probe and the parasitics.

## Results

All figures below come from CI's run of `.ci/run` on a clean clone of commit 1d136d0 (`signoff run` on signoff/lna_core.toml, signoff/lna_shifter.toml and signoff/lna.toml). Later commits change documents and plots only. Every bench simulates the extracted netlists of lna_core and lna_shifter and the schematic of lna_stage2. The kit's standard cells around them stay SPICE netlists: tie cells and buffers in the benches, and in the supply bench the sequencer's routed netlist from the OpenROAD flow, with each net's extracted wiring capacitance. The wakeup bench runs the sequencer in Icarus. signoff's own table says "met on the schematic" for signoff/lna.toml, since a configuration of kind models runs no LVS. The table holds the worst figure over the five corners of the locked limits and over the 20 fixed-seed mismatch samples where a row asks for them, and for the integration rows over the four VDDA feeds (stiff, 20 pH, 50 pH, and 1 nH with 1 ohm). doc/datasheet.md gives the same run's figures for the integrator.

| Row | Limit | Worst | Where | Bench | Source |
|---|---|---|---|---|---|
| gain | >= 10 dB | 13.70 dB | fast_hot | sparam | extracted core, stage 2 schematic |
| input_match | <= -10 dB | -11.21 dB | fast_cold | sparam | extracted core, stage 2 schematic |
| noise_figure | <= 4.5 dB | 3.95 dB | slow_hot | noise | extracted core, stage 2 schematic |
| iip3 | >= -12 dBm | -9.72 dBm | slow_cold | twotone | extracted core, stage 2 schematic |
| wakeup | <= 20 ns | 7.81 ns | slow_cold | wakeup | extracted, sequencer in Icarus |
| off_current | <= 2 uA | 0.463 uA | fast_hot | supply | extracted, routed sequencer |
| power | <= 13 mW | 11.76 mW | tt | supply | extracted, routed sequencer |
| isolation (stretch) | <= -35 dB | -80.19 dB | slow_hot | sparam | extracted core, stage 2 schematic |
| noise_figure_typical (stretch) | <= 3.5 dB | 2.86 dB | tt | noise | extracted core, stage 2 schematic |
| function_typical | >= 10 dB | 16.96 dB | tt | wakeup | extracted, sequencer in Icarus |
| function | >= 10 dB | 15.15 dB | fast_hot | wakeup | extracted, sequencer in Icarus |
| stability | >= 1 | 1.298 | slow_hot | sparam | extracted core, stage 2 schematic |
| gain_mismatch | >= 10 dB | 15.11 dB | tt sample 11 | sparam | extracted core, stage 2 schematic |
| model_agreement | <= 1 dB | 0.31 dB | slow_hot | model | model against the amplifier |
| logic_bench | <= 0 | 0.000 | tt | logic | RTL in Icarus |
| logic_reset | <= 0 | 0.000 | tt | logic | RTL in Icarus |
| logic_routing | <= 0 | 0.000 | tt | flow | routed |
| logic_setup | >= 0 ns | 2.21 ns | tt | flow | routed |
| logic_hold | >= 0 ns | 0.12 ns | tt | flow | routed |
| integration_stability | >= 1 | 1.295 | slow_cold feed=5e-11 hg=0 | integration | extracted core, stage 2 schematic |
| integration_gain | >= 10 dB | 13.11 dB | fast_hot feed=0 | integration | extracted core, stage 2 schematic |
| integration_gain_high_gain | >= 22 dB | 22.89 dB | slow_hot feed=0 hg=1 | integration | extracted core, stage 2 schematic |
| integration_input_match | <= -10 dB | -10.70 dB | fast_cold feed=2e-11 hg=1 | integration | extracted core, stage 2 schematic |
| input_match_mismatch | <= -11 dB | -11.22 dB | slow_hot sample 6 | sparam | extracted core, stage 2 schematic |
| gain_mismatch_slow_hot | >= 13 dB | 14.49 dB | slow_hot sample 15 | sparam | extracted core, stage 2 schematic |
| wakeup_missed_edge | <= 20 ns | 7.55 ns | slow_cold | supply | extracted, routed sequencer |
| gain_cascade | >= 13 dB | 13.70 dB | fast_hot | sparam | extracted core, stage 2 schematic |
| noise_figure_cascade | <= 4.2 dB | 3.95 dB | slow_hot | noise | extracted core, stage 2 schematic |
| noise_figure_cascade_typical | <= 3 dB | 2.86 dB | tt | noise | extracted core, stage 2 schematic |
| iip3_cascade | >= -10 dBm | -9.72 dBm | slow_cold | twotone | extracted core, stage 2 schematic |
| headroom_q3 | >= 0.45 V | 0.504 V | slow_cold | sparam | extracted core, stage 2 schematic |
| output_match | <= -10 dB | -10.51 dB | tt hg=1 | sparam | extracted core, stage 2 schematic |
| power_cascade | <= 12.5 mW | 11.76 mW | tt | supply | extracted, routed sequencer |
| power_cascade_high_gain | <= 12.5 mW | 12.03 mW | tt hg=1 | supply | extracted, routed sequencer |
| gain_high_gain | >= 22 dB | 22.93 dB | slow_hot hg=1 | sparam | extracted core, stage 2 schematic |
| input_match_high_gain | <= -10 dB | -11.10 dB | fast_cold hg=1 | sparam | extracted core, stage 2 schematic |
| stability_high_gain | >= 1 | 1.298 | slow_hot hg=1 | sparam | extracted core, stage 2 schematic |
| mode_change | <= 20 ns | 3.26 ns | slow_hot | mode | extracted core, stage 2 schematic |
| core_gain | >= 10 dB | 10.68 dB | fast_hot | core | extracted core |
| latchup_tie_distance | <= 20 um | 12.10 um | tt | rules | layout |
| wide_metal_spacing | >= 0 um | 0.16 um | tt | rules | layout |
| shifter_function | >= 90 % | 99.86 % | slow_hot | shifter | extracted shifter |

signoff/lna.toml ends SIGNOFF OPEN: all 36 of its rows are met, the locked ones in the default mode, and one planted fault, routes_counted_twice, is not caught and stands in signoff/pending. With both stages the gain margin is larger still, and counting the stage 1 routes twice leaves 14.39 dB of gain at fast_hot. signoff/lna_core.toml and signoff/lna_shifter.toml end SIGNOFF PASS. The other planted faults are caught: riso_via_missing (a Via1 left out of the drawn core, by LVS), cex_four_times (Cex drawn four times its side, by the input_match row, and it moves the model's S21, S11 and NF), count_compared_late (READY one gated edge late, by logic_bench) and, new with stage 2, gain_switch_inverted (the gain switch on the HG shifter's inverted output, by gain_high_gain).

Per corner in the default mode, from the same run:

| Corner | S21 min | S21 at 25 GHz | S11 max | S22 max | NF | IIP3 | settle | settle, missed edge | off current | power | power, CLK stopped | model S21 error |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 15.87 dB | 16.96 dB | -14.13 dB | -10.63 dB | 2.86 dB | -7.15 dBm | 5.44 ns | 5.43 ns | 0.010 uA | 11.76 mW | 11.69 mW | 0.20 dB |
| slow_cold | 17.38 dB | 18.16 dB | -14.04 dB | -8.62 dB | 2.75 dB | -9.72 dBm | 7.81 ns | 7.55 ns | 0.001 uA | 10.99 mW | 10.94 mW | 0.25 dB |
| slow_hot | 14.86 dB | 16.09 dB | -11.78 dB | -8.50 dB | 3.95 dB | -8.77 dBm | 6.96 ns | 6.77 ns | 0.009 uA | 10.94 mW | 10.88 mW | 0.31 dB |
| fast_cold | 15.33 dB | 16.78 dB | -11.21 dB | -9.45 dB | 2.12 dB | -5.43 dBm | 4.31 ns | 4.24 ns | 0.023 uA | 12.49 mW | 12.40 mW | 0.16 dB |
| fast_hot | 13.70 dB | 15.12 dB | -12.22 dB | -9.74 dB | 3.12 dB | -4.21 dBm | 3.80 ns | 3.74 ns | 0.463 uA | 12.58 mW | 12.50 mW | 0.14 dB |

Per corner in the high-gain mode, and the mode change:

| Corner | S21 min | S21 at 25 GHz | S11 max | S22 max | step at 25 GHz | S11 shift | mode change, rise and fall | power, default and high (mode bench) | model S21 error |
|---|---|---|---|---|---|---|---|---|---|
| tt | 26.40 dB | 29.68 dB | -13.85 dB | -10.51 dB | 12.71 dB | 0.54 dB | 1.78 ns, 1.73 ns | 11.69 mW, 11.95 mW | 0.24 dB |
| slow_cold | 27.41 dB | 30.38 dB | -15.21 dB | -8.62 dB | 12.21 dB | 1.17 dB | 2.26 ns, 2.69 ns | 10.94 mW, 11.19 mW | 0.38 dB |
| slow_hot | 22.93 dB | 26.11 dB | -12.62 dB | -8.50 dB | 10.02 dB | 0.90 dB | 2.34 ns, 3.26 ns | 10.88 mW, 10.98 mW | 0.45 dB |
| fast_cold | 26.93 dB | 30.78 dB | -11.10 dB | -9.50 dB | 14.00 dB | 0.74 dB | 1.27 ns, 1.10 ns | 12.40 mW, 12.80 mW | 0.18 dB |
| fast_hot | 23.16 dB | 27.00 dB | -12.05 dB | -9.78 dB | 11.87 dB | 0.41 dB | 1.46 ns, 1.51 ns | 12.50 mW, 12.67 mW | 0.12 dB |

| Corner | mirror error, Q1 and Q3 | VCE1 | VCE3 | VCB of Q2 and Q4 | integration: mu min, S21 min default and high, S11 max (four feeds, both modes) | model IIP3 at 25 GHz | model NF |
|---|---|---|---|---|---|---|---|
| tt | -2.11%, -0.47% | 0.596 V | 0.627 V | 54 mV, 46 mV | 1.326, 15.46 dB, 26.30 dB, -13.17 dB | -6.62 dBm | 2.86 dB |
| slow_cold | -2.62%, -1.29% | 0.473 V | 0.504 V | 53 mV, 45 mV | 1.295, 17.16 dB, 27.33 dB, -13.72 dB | -9.24 dBm | 2.75 dB |
| slow_hot | -3.03%, -1.93% | 0.555 V | 0.593 V | 59 mV, 48 mV | 1.296, 14.84 dB, 22.89 dB, -11.65 dB | -8.60 dBm | 3.95 dB |
| fast_cold | -2.26%, 0.03% | 0.640 V | 0.668 V | 53 mV, 46 mV | 1.361, 14.70 dB, 26.90 dB, -10.70 dB | -4.60 dBm | 2.12 dB |
| fast_hot | -1.24%, 0.65% | 0.729 V | 0.762 V | 56 mV, 49 mV | 1.362, 13.11 dB, 22.99 dB, -11.68 dB | -3.80 dBm | 3.12 dB |

![S-parameters at three corners](doc/datasheet_sparam.png)

The plot is drawn by `make plots` from the sparam runs at tt, slow_hot and fast_cold of CI's run.

In the default mode the macro keeps every locked row of the specification, now with two stages. The lowest in-band gain is 13.70 dB (fast_hot), where the stage-1 amplifier alone gave 11.80 dB, and the margins that matter most are those of S11 (-11.21 dB at fast_cold nominal, -11.22 dB over 20 samples at slow_hot against the project's -11 dB) and of IIP3 at slow_cold (-9.72 dBm against the two-stage target of -10 dBm), where the gain is highest. The NF rises by about 0.2 dB over stage 1 alone (2.86 dB at tt, 3.95 dB at slow_hot). The output match meets -10 dB across the band at tt in both modes, but not at the other corners (S22 up to -8.50 dB at slow_hot), which is the target as set. The high-gain mode adds 10.0 to 14.0 dB at 25 GHz and keeps at least 22.93 dB (slow_hot) in band, and S11 moves by at most 1.17 dB between the modes, more than the 0.5 dB of the plan at the cold and slow corners.

The integration bench puts the macro in the datasheet's network (VSS to the package ground through 20 pH shared by the input's return, the output returned on VSS) and feeds VDDA stiff, through 20 pH, through 50 pH and through 1 nH with 1 ohm. mu stays at 1.295 or more in both modes, and S11 at -10.70 dB or less, the worst being fast_cold in the high-gain mode. With the tanks on their own damped nodes behind their feed coils, the feed barely shows in the in-band figures.

The model (doc/model.md) rebuilds the amplifier from separately simulated blocks: Q1 to Q4 as three-ports under ideal bias at their nominal currents, the kit capacitors, resistors and switches at their drawn or schematic sizes, the extracted wiring capacitance of the core and stage 2's estimated wire loads at the model's nodes, and the coils and route models by their equations. Its in-band S21 agrees with the sparam bench within 0.14 to 0.31 dB in the default mode (the row) and 0.12 to 0.45 dB in the high-gain mode. Without the core's wiring the same blocks miss by 2.59 to 2.95 dB. Its NF from the amplifier's .sp noise parameters agrees with the noise bench's .noise, and its IIP3 from the Volterra kernels of all four groups, with the inner voltages split as VBIC carries the base current, lies within 0.17 to 0.83 dB of the twotone bench at 25 GHz. `make model-check` was last recorded on the single-stage circuit, where the IIP3 came within 0.16 dB of the two-tones at 23.5, 25.0 and 26.5 GHz and the P1dB law still missed at 23.5 GHz (listed in signoff/pending).

The sequencer's self-checking testbench runs every COUNT, EN at many phases against CLK (within 50 ps of either edge too), EN falling mid-count and before READY, RST_N low mid-count, glitches, and a stopped clock, against a reference model in Icarus, and the reset test drives every input through X and Z first. The OpenROAD flow routes it on a 100 x 100 um die with 46 cells besides fillers, the clock gate as CLK's only load (`clk_loads = 1`), and EN and RST_N constrained as asynchronous in flow/lna_sequencer.sdc. On the routed netlist the supply bench's missed-edge wake-up still misses the first gated edge at every corner (READY 12.25 to 12.74 ns after EN, and the bench fails at 11 ns or less). In the high-gain mode the same wake-up settles within 12.75 ns at tt, after the release of the bypass, because the less degenerated Q3 feels the release step more.

The crossings of the specification's ranges (slow and cold at both supply ends, fast and hot at the low supply, passives against transistors, and every route estimate at 0.7 and 1.3 times its value) were run once outside CI at commit 3b712c8 on the cascade in both modes, and every row held (doc/crossings.md). The coils were retuned after that run (LD from 330 to 352 pH for the core bench, Li, LD2, LS2b, LG, Cc2, Rtank2 and both feed coils), and the crossings have not been run again. The high-gain two-tones (`make twotone-high-gain`, doc/high_gain.md) ran at commit 328faf3, before the same retune, and the bench's -45 and -40 dBm are too strong for the high-gain mode at three corners.

What is still open is listed in signoff/pending, which CI prints: the uncaught routes_counted_twice fault, stage 2's layout, the model check on the cascade and the high-gain two-tones' levels.

## Blocks

| Block | File | Contents |
|---|---|---|
| lna_core | circuits/lna_core.spice | Q1, Q2, replica QR, Cin, Cex, Cout, Rout, Riso and Rrep with their bypass transmission gates, ballast, Cref, IREF series switch, cascode divider with its header, Ccas, base ground switches, tank decoupling Ctank on vtank, VDDA decoupling (Cdec, Cdamp, Rdamp) |
| lna_stage2 | circuits/lna_stage2.spice | Cc2, Q3, cascode Q4, Rtank2, Cout2, Rout2, the gain switch (Csw, Msw, Rsw), replica QR2 with Riso2, Rrep2, their bypass gates and ballast, Cref2, IREF2 series switch, vcas2 divider with its header, Ccas2, base ground switches, Ctank2 with its damping branch, estimated wire loads |
| lna_shifter | circuits/lna_shifter.spice | 1.2 V to 1.5 V cross-coupled level shifter, static in both states |
| inductor | circuits/inductor.spice | lumped L with a DC resistance and a loss rising with frequency, Q = 10 at 25 GHz |
| lna | circuits/lna.spice | the core, stage 2, three shifters, and the off-core parts of each stage: LG, LS, LD, Cpad, Lfeed with vtank's damping branch and the core's RF routes (circuits/lna_routes.spice, written by layout/lna_core.py); Li, LS2a, LS2b, LD2, Lfeed2 and stage 2's estimated output route |
| lna_sequencer | rtl/lna_sequencer.sv | EN clock gate, two-stage synchroniser, 4-bit release counter |
| sequencer testbenches | tb/lna_sequencer_tb.sv, tb/lna_sequencer_reset_tb.sv | self-checking bench against a reference model, and the reset test (Icarus) |
| sequencer flow | flow/ | the kit's stock OpenROAD flow with the sequencer's own SDC, and its routed netlist as SPICE |
| model | model/ | scikit-rf model of the amplifier from separately simulated blocks (doc/model.md) |

## Wake-up

EN powers the amplifier up at once through `on` and `bypass`, and the bypass gates short Riso, Rrep, Riso2 and Rrep2 so that IREF and IREF2 charge Cref, Cref2 and the bases quickly. The sequencer releases the bypass and raises READY on clock edge max(COUNT, 3) after the first gated edge that samples EN high. With COUNT = 3 and a 250 MHz clock the release comes 6 to 12 ns after EN, depending on EN's phase against CLK and on whether the first, possibly short, gated edge is caught. The wakeup bench runs the sequencer in Icarus through d_cosim and wakes the amplifier at two phases, the earliest release (READY 6.4 ns after EN at tt) and a release after CLK falls (10.1 ns). Icarus always catches the first gated edge, so the latest release, with that edge missed, is run in the supply bench, where the sequencer is the routed netlist from the OpenROAD flow, kit cells at transistor level with each net's extracted wiring capacitance. EN rises there 0.1 ns after a CLK edge, and the bench fails unless READY comes more than 11 ns after EN, so a netlist in which routing buffers let the first edge be caught cannot pass unnoticed.

HG needs no sequencing. The gain switch carries no DC, so a mode change only moves the RF degeneration, and the mode bench shows the gain within 1 dB of its new value 1.1 to 3.3 ns after HG changes, both ways, at every corner.

## Running it

The project needs the `signoff` command, ngspice 45 with d_cosim, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under $FLOW_HOME and the IHP SG13G2 kit under $PDK_ROOT, as on the project's machines, KLayout's Python module, and the Python packages in requirements.txt (numpy, scipy, scikit-rf, matplotlib, pytest, gdstk).

| Command | What it does |
|---|---|
| `make sim` | the main job: builds the sequencer, its routed netlist and the layouts, runs every bench at tt on the extracted blocks in one `signoff sim`, four at a time, and prints the table of rows from build/signoff/lna.sim.tt even when a row is missed (`CORNER=slow_hot` for another corner, `JOBS=2` for fewer cores; logic and flow have no corner) |
| `make test` | the measurement and layout-rule tests (pytest) and `signoff run` on signoff/lna_core.toml, signoff/lna_shifter.toml and signoff/lna.toml, whole |
| `make layout` | build/gds/lna_core.gds and build/gds/lna_shifter.gds from layout/lna_core.py and layout/lna_shifter.py (lna_stage2 is not drawn yet) |
| `make flow` | the sequencer through the kit's OpenROAD flow into build/flow, with its routed netlist as SPICE for the supply bench |
| `make logic` | the sequencer's self-checking testbench and reset test in Icarus |
| `make twotone-high-gain` | the twotone bench in the high-gain mode at the five corners, printed rather than held, outside CI (about 15 minutes on five cores), recorded in doc/high_gain.md |
| `make model-check` | the model's Volterra IIP3 and its P1dB law against two-tones and power sweeps at 23.5, 25.0 and 26.5 GHz at tt, slow_cold and fast_hot on both stages, outside CI (about 50 minutes), recorded in doc/model.md |
| `make plots LABEL="..."` | the datasheet's plots from a finished `signoff run signoff/lna.toml` in build/signoff/lna, labelled with the run that made them |
| `make probe` | the device probe (one device of each kind through DRC and extraction), outside CI |
| `make crossings` | the shortest bench of each block at the crossings of the specification's ranges and with every route estimate at 0.7 and 1.3 times, outside CI (about 26 minutes), writing doc/crossings.md |
| `make sweep` | the device sweeps behind Q1's size and Q3's unit, outside CI |

`.ci/run` installs the Python packages and calls `make test`. The sign-off is `signoff run` on each configuration in signoff/, and the last line of each run is its verdict. Only SIGNOFF PASS is signed off. While signoff/pending holds rows the verdict is SIGNOFF OPEN.

## Run time

The clean-clone `.ci/run` of 1d136d0 took 30 min 1 s of wall time on the 8-core machine with nothing else running: the package installs, the tests (29 s), the sequencer build, the flow run of `make flow` and the layouts, then `signoff run` on the three configurations. The spec check of signoff/lna.toml took 1686 s and its four faults 21 s, and the core's and the shifter's configurations about 25 and 17 s. signoff runs the benches' corners side by side, one ngspice thread each. One run took: sparam 4 to 8 s (it sweeps both modes as well as its own), noise 1 to 2 s, integration 2 to 6 s at each of its 40 feeds and modes a corner, model 113 to 145 s, mode 252 to 267 s, twotone 394 to 409 s, wakeup 433 to 456 s and supply 544 to 647 s. The supply run of the high-gain power row started last and ended the check, so the run sits at the 30 minutes that CI aims at.


## Documents

doc/datasheet.md is the macro's datasheet, doc/model.md describes the model and its check, doc/device_sweep.md holds the device sweeps, doc/layout.md the drawn blocks, doc/crossings.md the crossings run, doc/high_gain.md the high-gain two-tones, doc/design_review.rst the review findings with the run that covers each, and doc/design_notes.md the design failures met along the way.
