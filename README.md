# moonrise-lna

moonrise-lna is a 23.5 to 26.5 GHz low-noise amplifier hard macro for the receive front end of a 24 GHz radar or radio chip on IHP SG13G2. It is a cascode of npn13G2 HBTs with inductive emitter degeneration. The input device is sized at its noise-optimal current density, which a replica mirror copies from a reference current. A small SystemVerilog sequencer brings the amplifier out of power-down in under 20 ns. The amplifier runs from 1.5 V (1.425 to 1.575 V) and the logic from 1.2 V, over -20 to 85 C.

Every figure below comes from the schematic with estimated wire loads. The core is not drawn yet, so no figure comes from an extracted layout.

## Block diagram

```
                                     VDDA
                                      |
                                  LD 450 pH
                                      |
                              coll o--+--||-------o RFOUT
                                      |  Cout
                                Q2 4 x Nx=3 ---- Vcas (rppd divider, pMOS header, Ccas)
                                      |
 RFIN --LG 280 pH--||--+------ Q1 8 x Nx=3
                  Cin  |        |    Cex base to emitter
                       |      emit -- LS 115 pH -- VSS
                       +-- Riso 2k (bypass gate) -- ref -- QR 1 x Nx=3 replica
                                                     |
 IREF ----------------------- series switch (pd) ----+-- Cref

 CLK RST_N EN COUNT[3:0] -> lna_sequencer -> on, bypass (1.2 V) -> lna_shifter x2 -> pd, bypass, bypass_b (1.5 V)
                                 '-> READY
```

Q1 is eight npn13G2 devices of three emitters each at 0.2 mA per emitter, 4.8 mA in all, which is the noise-optimal density from the device sweep (doc/device_sweep.md, `make sweep`). The replica QR is one of those devices, so IREF is 0.6 mA. The inductors are lumped models with a Q of 10 at 25 GHz and stay outside the drawn core.

## Results

All figures below come from one `signoff run signoff/lna.toml` in CI's run on a clean clone (`.ci/run`), on the schematic with estimated wire loads. The table holds the worst figure over the five corners of the locked limits (tt, slow_cold, slow_hot, fast_cold, fast_hot) and over the 20 fixed-seed mismatch samples where a row asks for them.

| Row | Limit | Worst | Where | Bench |
|---|---|---|---|---|
| gain, \|S21\|^2 in band | >= 10 dB | 12.15 dB | slow_hot | sparam |
| gain_mismatch, 20 samples | >= 10 dB | 12.81 dB | tt, sample 6 | sparam |
| input_match, S11 in band | <= -10 dB | -11.51 dB | slow_hot | sparam |
| isolation, S12 in band (stretch) | <= -35 dB | -38.12 dB | slow_hot | sparam |
| stability, mu 1 to 60 GHz | >= 1 | 1.047 | slow_hot | sparam |
| noise_figure at 25 GHz | <= 4.5 dB | 3.35 dB | slow_hot | noise |
| noise_figure_typical (stretch) | <= 3.5 dB | 2.32 dB | tt | noise |
| iip3 | >= -12 dBm | -3.62 dBm | fast_hot | twotone |
| wakeup, settle after EN | <= 20 ns | 11.74 ns | slow_cold | wakeup |
| function_typical, gain after wake-up | >= 10 dB | 14.73 dB | tt | wakeup |
| function, gain after wake-up | >= 10 dB | 13.02 dB | slow_hot | wakeup |
| off_current | <= 2 uA | 0.352 uA | fast_hot | supply |
| power | <= 13 mW | 8.25 mW | tt | supply |
| wakeup_missed_edge (project row) | <= 20 ns | 12.50 ns | fast_cold | supply |
| model_agreement | <= 1 dB | not built | | model |
| logic_bench, logic_reset | 0 | not built | | logic |
| logic_routing, logic_setup, logic_hold | 0, >= 0 ns | not built | | flow |

Per corner, from the same run:

| Corner | S21 min | S21 at 25 GHz | S11 max | NF | IIP3 | settle | settle, missed edge | gain after wake-up | off current | power |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 13.52 dB | 14.75 dB | -13.90 dB | 2.32 dB | -1.73 dBm | 8.43 ns | 8.61 ns | 14.73 dB | 0.008 uA | 8.25 mW |
| slow_cold | 13.70 dB | 14.58 dB | -13.45 dB | 2.29 dB | -0.15 dBm | 11.74 ns | 11.32 ns | 14.45 dB | 0.002 uA | 7.79 mW |
| slow_hot | 12.15 dB | 13.17 dB | -11.51 dB | 3.35 dB | -1.71 dBm | 9.68 ns | 9.88 ns | 13.02 dB | 0.007 uA | 7.69 mW |
| fast_cold | 13.18 dB | 15.16 dB | -12.49 dB | 1.63 dB | -0.92 dBm | 10.28 ns | 12.50 ns | 15.28 dB | 0.019 uA | 8.67 mW |
| fast_hot | 12.22 dB | 14.16 dB | -13.73 dB | 2.43 dB | -3.62 dBm | 10.28 ns | 12.49 ns | 14.27 dB | 0.352 uA | 8.73 mW |

| Corner | mirror error Ic1 / (8 IREF) | VCE1 | release step at Q1's base | READY after EN (wakeup, supply) |
|---|---|---|---|---|
| tt | -0.90% | 0.589 V | 0.21 mV | 10.08 ns, 12.30 ns |
| slow_cold | -0.40% | 0.466 V | 5.23 mV | 10.10 ns, 12.55 ns |
| slow_hot | -1.71% | 0.549 V | 2.19 mV | 10.10 ns, 12.53 ns |
| fast_cold | -1.74% | 0.634 V | 0.16 mV | 10.06 ns, 12.17 ns |
| fast_hot | -1.12% | 0.723 V | 0.67 mV | 10.07 ns, 12.18 ns |

![S-parameters at tt](doc/sparam_tt.png)

The plot is drawn by `python3 -m scripts.plot_sparam` from the sparam run at tt.

The typical design targets (15 dB at 25 GHz and 13.5 dB at both band edges, S11 below -12 dB, NF below 3 dB, IIP3 above -9 dBm) are met except S21 at 25 GHz, which is 14.75 dB. The bypass release steps Q1's base by 5.2 mV at slow_cold, above the 2 mV design target, although settling still holds. The second wake-up of the wakeup bench starts with 20 mV (tt) to 95 mV (slow_hot) left on the ref node after 45 ns off, so it starts slightly charged. The first wake-up and the missed-edge wake-up start from a fully discharged ref node. In the mismatch run the mirror error spreads from -12% to +15%, because QR is a single three-emitter device, while the in-band gain stays above 12.8 dB. The off current is printed as it is (`as_printed`), since a true figure of a few nA looks to signoff like a missing unit prefix.

What is not built yet is listed in signoff/pending, which CI prints: the layout of the core and the shifter, the scikit-rf model, the sequencer's own bench, reset test and OpenROAD flow, the planted faults that go with those parts, and the datasheet.

## Blocks

| Block | File | Contents |
|---|---|---|
| lna_core | circuits/lna_core.spice | Q1, Q2, replica QR, Cin, Cex, Cout, Riso and Rrep with their bypass transmission gates, ballast, Cref, IREF series switch, cascode divider with its header, Ccas, base ground switches |
| lna_shifter | circuits/lna_shifter.spice | 1.2 V to 1.5 V cross-coupled level shifter, static in both states |
| inductor | circuits/inductor.spice | lumped L with a series R for Q = 10 at 25 GHz |
| lna | circuits/lna.spice | the core, two shifters and LG, LS, LD |
| lna_sequencer | rtl/lna_sequencer.sv | EN clock gate, two-stage synchroniser, 4-bit release counter |

## Wake-up

EN powers the amplifier up at once through `on` and `bypass`, and the bypass gates short Riso and Rrep so that IREF charges Cref and Q1's base quickly. The sequencer releases the bypass and raises READY on clock edge max(COUNT, 3) after the first gated edge that samples EN high. With COUNT = 3 and a 250 MHz clock the release comes 6 to 12 ns after EN, depending on EN's phase against CLK and on whether the first, possibly short, gated edge is caught. The wakeup bench runs the sequencer in Icarus through d_cosim and wakes the amplifier at two phases, the earliest release (6.4 ns at tt) and a release after CLK falls (10.1 ns). Icarus always catches the first gated edge, so the latest release, with that edge missed, is run in the supply bench, where the sequencer is synthesised kit cells at transistor level (READY at 12.3 ns at tt).

## Running it

The project needs the `signoff` command, ngspice 45 with d_cosim, Icarus Verilog, Yosys and the IHP SG13G2 kit under $PDK_ROOT, as on the project's machines, and the Python packages in requirements.txt (numpy, scipy, scikit-rf, matplotlib, pytest).

| Command | What it does |
|---|---|
| `make sim` | the main job: builds the sequencer and runs every bench at tt (`CORNER=slow_hot` for another corner) |
| `make test` | the measurement tests (pytest) and `signoff run signoff/lna.toml`, whole |
| `make sweep` | the device sweep behind Q1's size, outside CI |

`.ci/run` installs the Python packages and calls `make test`. The sign-off is `signoff run signoff/lna.toml`, and its last line is the verdict. Only SIGNOFF PASS is signed off. While signoff/pending holds rows the verdict is SIGNOFF OPEN.

## Run time

Wall time of one bench at one corner in CI's run, one ngspice thread each, on this project's 8-core machine: sparam and noise about 1 s each (the 20 mismatch samples of sparam add a few seconds at tt), twotone 83 to 94 s, wakeup 134 to 154 s, supply 309 to 319 s. signoff runs the corners side by side, one ngspice thread each. In CI's run on the 8-core machine the spec check took 457 s and the whole `.ci/run`, with the package installs, the tests and the sequencer build, about 12 minutes.

## Documents

doc/device_sweep.md holds the device sweep, doc/design_review.rst the review findings with the run that covers each, and doc/design_notes.md the design failures met along the way.
