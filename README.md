# moonrise-lna

moonrise-lna is a 23.5 to 26.5 GHz low-noise amplifier hard macro for the receive front end of a 24 GHz radar or radio chip on IHP SG13G2. It is a cascode of npn13G2 HBTs with inductive emitter degeneration. The input device is sized at its noise-optimal current density, which a replica mirror copies from a reference current. A small SystemVerilog sequencer brings the amplifier out of power-down in under 20 ns. The amplifier runs from 1.5 V (1.425 to 1.575 V) and the logic from 1.2 V, over -20 to 85 C.

The amplifier core (lna_core) and the level shifter (lna_shifter) are drawn from kit PCells by two short gdstk scripts, signed off with DRC and LVS, and every figure below comes from benches that simulate their extracted netlists (capacitance only), unless it says otherwise.

## Block diagram

```
                                     VDDA
                                      |
                               LD 405 + 39 pH route
                                      |
                              coll o--+--||-------o RFOUT (60 pH route)
                                      |  Cout 41 fF, Rout 252 ohm to VSS
                                Q2 4 x Nx=3 ---- Vcas (rppd divider, pMOS header, Ccas)
                                      |
 RFIN --LG 295 + 51 pH--||--+---- Q1 8 x Nx=3
                       Cin  |      |    Cex 6 fF base to emitter
                    0.51 pF |    emit -- 32 pH route, 0.3 ohm -- LS 83 pH -- VSS
                            +-- Riso 2k (bypass gate) -- ref -- QR 1 x Nx=3 replica
                                                           |
 IREF ----------------------------- series switch (pd) ----+-- Cref 0.76 pF

 CLK RST_N EN COUNT[3:0] -> lna_sequencer -> on, bypass (1.2 V) -> lna_shifter x2 -> pd, bypass, bypass_b (1.5 V)
                                 '-> READY
```

Q1 is eight npn13G2 devices of three emitters each at 0.2 mA per emitter, 4.8 mA in all, which is the noise-optimal density from the device sweep (doc/device_sweep.md, `make sweep`). The replica QR is one of those devices, so IREF is 0.6 mA. The inductors are lumped models with a Q of 10 at 25 GHz and stay outside the drawn core. Each coil is drawn smaller than its tuned total by the estimated inductance of its route inside the core, and circuits/lna.spice models those routes beside the coils, since the extraction carries no inductance (doc/layout.md).

## Layout

| Block | Size | DRC | LVS | Extracted wiring | Own configuration |
|---|---|---|---|---|---|
| lna_core | 201 x 80 um | no violation | 40 devices, 10 ports match | 303 fF | signoff/lna_core.toml |
| lna_shifter | 38.6 x 20.8 um | no violation | 12 devices, 6 ports match | 60 fF | signoff/lna_shifter.toml |

![lna_core layout](doc/lna_core.png)

![lna_shifter layout](doc/lna_shifter.png)

Q1's eight devices and QR form one row with QR at the centre and a shorted dummy at each end, Q1's emitters meet through an H-tree on TopMetal1, and the RF ports sit on TopMetal2 at the core's edge. The shared emitter route is 0.305 ohm, so QR's ballast is 8 x (1.304 + 0.305) ohm less QR's own 0.92 ohm route, 11.96 ohm. The layout rule script (scripts/layout_rules.py) measures LU.b and the wide-metal spacing rules on the GDS. doc/layout.md has the floorplan, the route estimates, the ballast, the device probe and the parasitics.

## Results

RESULTS_PLACEHOLDER

## Blocks

| Block | File | Contents |
|---|---|---|
| lna_core | circuits/lna_core.spice | Q1, Q2, replica QR, Cin, Cex, Cout, Riso and Rrep with their bypass transmission gates, ballast, Cref, IREF series switch, cascode divider with its header, Ccas, base ground switches |
| lna_shifter | circuits/lna_shifter.spice | 1.2 V to 1.5 V cross-coupled level shifter, static in both states |
| inductor | circuits/inductor.spice | lumped L with a series R for Q = 10 at 25 GHz |
| lna | circuits/lna.spice | the core, two shifters, LG, LS, LD and the estimated inductance of the core's RF routes |
| lna_sequencer | rtl/lna_sequencer.sv | EN clock gate, two-stage synchroniser, 4-bit release counter |

## Wake-up

EN powers the amplifier up at once through `on` and `bypass`, and the bypass gates short Riso and Rrep so that IREF charges Cref and Q1's base quickly. The sequencer releases the bypass and raises READY on clock edge max(COUNT, 3) after the first gated edge that samples EN high. With COUNT = 3 and a 250 MHz clock the release comes 6 to 12 ns after EN, depending on EN's phase against CLK and on whether the first, possibly short, gated edge is caught. The wakeup bench runs the sequencer in Icarus through d_cosim and wakes the amplifier at two phases, the earliest release (6.4 ns at tt) and a release after CLK falls (10.1 ns). Icarus always catches the first gated edge, so the latest release, with that edge missed, is run in the supply bench, where the sequencer is synthesised kit cells at transistor level (READY at 12.3 ns at tt).

## Running it

The project needs the `signoff` command, ngspice 45 with d_cosim, Icarus Verilog, Yosys and the IHP SG13G2 kit under $PDK_ROOT, as on the project's machines, KLayout's Python module, and the Python packages in requirements.txt (numpy, scipy, scikit-rf, matplotlib, pytest, gdstk).

| Command | What it does |
|---|---|
| `make sim` | the main job: builds the sequencer and the layouts and runs every bench at tt on the extracted blocks (`CORNER=slow_hot` for another corner) |
| `make test` | the measurement and layout-rule tests (pytest) and `signoff run` on signoff/lna_core.toml, signoff/lna_shifter.toml and signoff/lna.toml, whole |
| `make layout` | build/gds/lna_core.gds and build/gds/lna_shifter.gds from layout/lna_core.py and layout/lna_shifter.py |
| `make probe` | the device probe (one device of each kind through DRC and extraction), outside CI |
| `make crossings` | the shortest bench of each block at the crossings of the specification's ranges, outside CI, writing doc/crossings.md |
| `make sweep` | the device sweep behind Q1's size, outside CI |

`.ci/run` installs the Python packages and calls `make test`. The sign-off is `signoff run` on each configuration in signoff/, and the last line of each run is its verdict. Only SIGNOFF PASS is signed off. While signoff/pending holds rows the verdict is SIGNOFF OPEN.

## Run time

Wall time of one bench at one corner in CI's run, one ngspice thread each, on this project's 8-core machine: sparam and noise about 1 s each (the 20 mismatch samples of sparam add a few seconds at tt), twotone 83 to 94 s, wakeup 134 to 154 s, supply 309 to 319 s. signoff runs the corners side by side, one ngspice thread each. In CI's run on the 8-core machine the spec check took 457 s and the whole `.ci/run`, with the package installs, the tests and the sequencer build, about 12 minutes.

## Documents

doc/device_sweep.md holds the device sweep, doc/layout.md the drawn blocks, doc/crossings.md the crossings run, doc/design_review.rst the review findings with the run that covers each, and doc/design_notes.md the design failures met along the way.
