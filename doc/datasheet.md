# moonrise-lna datasheet

moonrise-lna is a 23.5 to 26.5 GHz low-noise amplifier hard macro on IHP SG13G2 for the receive front end of a 24 GHz radar or radio chip. Two cascodes of npn13G2 HBTs follow each other. The first has inductive emitter degeneration and its input device biased at the noise-optimal current density by a replica mirror from an external reference current. The second adds gain, and in its high-gain mode (HG high) a switch shorts part of its emitter coil at RF. In the default mode the macro delivers at least 13 dB of transducer gain into a 50 ohm load (the mixer's matched input), and in the high-gain mode at least 22 dB. It leaves power-down within 20 ns of EN under the control of a small wake-up sequencer, which also raises READY when the amplifier may be used.

The macro contains the drawn amplifier core (lna_core, 279.5 x 79.6 um, with its own tank and VDDA decoupling on a VSS plane), three drawn 1.2 V to 1.5 V level shifters (lna_shifter, 38.6 x 20.8 um each), the second stage (lna_stage2, simulated from its schematic with estimated wire loads, not drawn yet), the sequencer as kit standard cells, and nine lumped inductors that stay outside the drawn blocks and are supplied with the macro as models with a Q of 10 at 25 GHz, with the input's shunt capacitor Cpad at RFIN and the damping branch of the core's tank node.

![lna_core layout](lna_core.png)

## Pins

| Pin | Direction | Domain | Function |
|---|---|---|---|
| RFIN | input | RF | amplifier input, 50 ohm, AC coupled inside (Cin), Cpad of 0.10 pF to VSS at the pin |
| RFOUT | output | RF | amplifier output, 50 ohm, AC coupled inside (Cout2) |
| IREF | input | VDDA | first stage's reference current, 0.6 mA sourced into the pin from VDDA while EN is high |
| IREF2 | input | VDDA | second stage's reference current, 0.25 mA sourced into the pin from VDDA while EN is high |
| HG | input | VDDD | high-gain mode while high, static or switched at any time |
| CLK | input | VDDD | sequencer clock, 250 MHz |
| EN | input | VDDD | enable, asynchronous, high powers the amplifier up |
| RST_N | input | VDDD | asynchronous reset, active low, powers the amplifier down like EN |
| COUNT[3:0] | input | VDDD | bypass release count in clock edges, values below 3 act as 3 (tie to 3) |
| READY | output | VDDD | high once the bypass is released and the amplifier is in its final state |
| VDDA | supply | | amplifier supply, 1.5 V |
| VDDD | supply | | logic supply, 1.2 V |
| VSS | ground | | common ground of both domains |

## Operating conditions

| Parameter | Min | Typical | Max | Unit |
|---|---|---|---|---|
| VDDA | 1.425 | 1.500 | 1.575 | V |
| VDDD | 1.08 | 1.20 | 1.32 | V |
| Ambient temperature | -20 | 27 | 85 | C |
| IREF | | 0.6 | | mA |
| IREF2 | | 0.25 | | mA |
| CLK frequency | | 250 | | MHz |
| Source and load impedance | | 50 | | ohm |
| VDDA feed inductance to the package ground | 0 (stiff) | | 1 nH with 1 ohm | |

## Electrical characteristics

Every figure below comes from CI's run of `.ci/run` on a clean clone of commit 1d136d0 (`signoff run signoff/lna.toml`), and the last column says where it comes from. "Extracted" figures simulate the extracted netlists of lna_core and lna_shifter (capacitance only, with the inductance of the core's RF routes estimated from the drawn shapes and modelled beside the coils) with the schematic of lna_stage2 and its estimated wire loads, "model" figures come from the scikit-rf model bench (doc/model.md), "routed" means the sequencer's routed netlist as kit cells at transistor level, and "RTL" the sequencer in Icarus. The worst case is taken over the five corners below and, where a row says so, over 20 fixed-seed mismatch samples or the four VDDA feeds of the integration network.

| Parameter | Limit | Typical (tt) | Worst | Worst at | Source |
|---|---|---|---|---|---|
| Transducer gain \|S21\|^2, 23.5 to 26.5 GHz, default mode | >= 10 dB | 15.87 dB | 13.70 dB | fast_hot | extracted core, stage 2 schematic, sparam bench |
| Input match S11, in band, default mode | <= -10 dB | -14.13 dB | -11.21 dB | fast_cold | extracted core, stage 2 schematic, sparam bench |
| Noise figure at 25 GHz, 290 K, default mode | <= 4.5 dB | 2.86 dB | 3.95 dB | slow_hot | extracted core, stage 2 schematic, noise bench |
| Input IP3, 25.0 and 25.4 GHz, default mode | >= -12 dBm | -7.15 dBm | -9.72 dBm | slow_cold | extracted core, stage 2 schematic, twotone bench |
| Wake-up, gain within 1 dB of final after EN | <= 20 ns | 5.44 ns | 7.81 ns | slow_cold | extracted, sequencer in Icarus, wakeup bench |
| Supply current with EN low | <= 2 uA | 0.010 uA | 0.463 uA | fast_hot | extracted, routed sequencer, supply bench |
| Power while on, references included, CLK running, default mode | <= 13 mW | 11.76 mW | 11.76 mW | tt | extracted, routed sequencer, supply bench |
| Isolation S12, in band (goal) | <= -35 dB | -84.53 dB | -80.19 dB | slow_hot | extracted core, stage 2 schematic, sparam bench |
| Noise figure at tt (goal) | <= 3.5 dB | 2.86 dB | 2.86 dB | tt | extracted core, stage 2 schematic, noise bench |
| Gain after wake-up at tt | >= 10 dB | 16.96 dB | 16.96 dB | tt | extracted, sequencer in Icarus, wakeup bench |
| Gain after wake-up | >= 10 dB | 16.96 dB | 15.15 dB | fast_hot | extracted, sequencer in Icarus, wakeup bench |
| Stability, lowest mu from 1 to 60 GHz, default mode | >= 1 | 1.328 | 1.298 | slow_hot | extracted core, stage 2 schematic, sparam bench |
| Gain over 20 mismatch samples at tt | >= 10 dB |  | 15.11 dB | tt sample 11 | extracted core, stage 2 schematic, sparam bench |
| Model's in-band \|S21\| against the transistors, default mode | <= 1 dB | 0.20 dB | 0.31 dB | slow_hot | model against the amplifier, model bench |
| Sequencer testbench mismatches | <= 0 | 0.000 | 0.000 | tt | RTL in Icarus, logic bench |
| Unknown outputs after reset | <= 0 | 0.000 | 0.000 | tt | RTL in Icarus, logic bench |
| Routing violations, sequencer | <= 0 | 0.000 | 0.000 | tt | routed, flow bench |
| Setup slack, 5% derate | >= 0 ns | 2.21 ns | 2.21 ns | tt | routed, flow bench |
| Hold slack, 5% derate | >= 0 ns | 0.12 ns | 0.12 ns | tt | routed, flow bench |
| Stability in the integration network, 0.5 to 60 GHz, four feeds, both modes | >= 1 |  | 1.295 | slow_cold feed=5e-11 hg=0 | extracted core, stage 2 schematic, integration bench |
| Gain in the integration network, four feeds, default mode | >= 10 dB |  | 13.11 dB | fast_hot feed=0 | extracted core, stage 2 schematic, integration bench |
| Gain in the integration network, four feeds, high-gain mode | >= 22 dB |  | 22.89 dB | slow_hot feed=0 hg=1 | extracted core, stage 2 schematic, integration bench |
| S11 in the integration network, four feeds, both modes | <= -10 dB |  | -10.70 dB | fast_cold feed=2e-11 hg=1 | extracted core, stage 2 schematic, integration bench |
| Input match over 20 mismatch samples at slow_hot | <= -11 dB |  | -11.22 dB | slow_hot sample 6 | extracted core, stage 2 schematic, sparam bench |
| Gain over 20 mismatch samples at slow_hot | >= 13 dB |  | 14.49 dB | slow_hot sample 15 | extracted core, stage 2 schematic, sparam bench |
| Wake-up with the first gated edge missed | <= 20 ns | 5.43 ns | 7.55 ns | slow_cold | extracted, routed sequencer, supply bench |
| Gain, default mode, two-stage target | >= 13 dB | 15.87 dB | 13.70 dB | fast_hot | extracted core, stage 2 schematic, sparam bench |
| Noise figure, two-stage target | <= 4.2 dB | 2.86 dB | 3.95 dB | slow_hot | extracted core, stage 2 schematic, noise bench |
| Noise figure at tt, two-stage target | <= 3 dB | 2.86 dB | 2.86 dB | tt | extracted core, stage 2 schematic, noise bench |
| Input IP3, two-stage target | >= -10 dBm | -7.15 dBm | -9.72 dBm | slow_cold | extracted core, stage 2 schematic, twotone bench |
| Q3's VCE at slow_cold | >= 0.45 V |  | 0.504 V | slow_cold | extracted core, stage 2 schematic, sparam bench |
| Output match S22, in band, at tt, both modes | <= -10 dB |  | -10.51 dB | tt hg=1 | extracted core, stage 2 schematic, sparam bench |
| Power, default mode, two-stage budget | <= 12.5 mW | 11.76 mW | 11.76 mW | tt | extracted, routed sequencer, supply bench |
| Power, high-gain mode, two-stage budget | <= 12.5 mW | 12.03 mW | 12.03 mW | tt hg=1 | extracted, routed sequencer, supply bench |
| Gain, high-gain mode | >= 22 dB | 26.40 dB | 22.93 dB | slow_hot hg=1 | extracted core, stage 2 schematic, sparam bench |
| Input match S11, high-gain mode | <= -10 dB | -13.85 dB | -11.10 dB | fast_cold hg=1 | extracted core, stage 2 schematic, sparam bench |
| Stability, lowest mu from 1 to 60 GHz, high-gain mode | >= 1 | 1.328 | 1.298 | slow_hot hg=1 | extracted core, stage 2 schematic, sparam bench |
| Gain within 1 dB of its new value after HG changes, both ways | <= 20 ns | 1.78 ns | 3.26 ns | slow_hot | extracted core, stage 2 schematic, mode bench |
| Core alone with its coils, in-band gain | >= 10 dB | 12.33 dB | 10.68 dB | fast_hot | extracted core, core bench |
| Largest distance to a substrate tie (LU.b), lna_core | <= 20 um | 12.10 um | 12.10 um | tt | layout, rules bench |
| Least margin on the wide-metal spacing rules, lna_core | >= 0 um | 0.16 um | 0.16 um | tt | layout, rules bench |
| Level shifter swing into the core's gates | >= 90 % | 100.00 % | 99.86 % | slow_hot | extracted shifter, shifter bench |

Every row above is met. The output match is held at tt only, where it reaches -10 dB across the band in both modes, and at the other corners S22 rises to -8.50 dB (slow_hot). The thinnest margins are the high-gain mode's S11 in the integration network at fast_cold, S11 over mismatch at slow_hot and IIP3 at slow_cold.

### Per corner

| Corner | MOS | res, cap, hbt | VDDA | VDDD | Temperature |
|---|---|---|---|---|---|
| tt | tt | typical | 1.500 V | 1.20 V | 27 C |
| slow_cold | ss | wcs | 1.425 V | 1.08 V | -20 C |
| slow_hot | ss | wcs | 1.425 V | 1.08 V | 85 C |
| fast_cold | ff | bcs | 1.575 V | 1.32 V | -20 C |
| fast_hot | ff | bcs | 1.575 V | 1.32 V | 85 C |

| Corner | S21 min | S21 at 25 GHz | S11 max | S22 max | NF | IIP3 | settle | settle, missed edge | off current | power | power, CLK stopped | model S21 error |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 15.87 dB | 16.96 dB | -14.13 dB | -10.63 dB | 2.86 dB | -7.15 dBm | 5.44 ns | 5.43 ns | 0.010 uA | 11.76 mW | 11.69 mW | 0.20 dB |
| slow_cold | 17.38 dB | 18.16 dB | -14.04 dB | -8.62 dB | 2.75 dB | -9.72 dBm | 7.81 ns | 7.55 ns | 0.001 uA | 10.99 mW | 10.94 mW | 0.25 dB |
| slow_hot | 14.86 dB | 16.09 dB | -11.78 dB | -8.50 dB | 3.95 dB | -8.77 dBm | 6.96 ns | 6.77 ns | 0.009 uA | 10.94 mW | 10.88 mW | 0.31 dB |
| fast_cold | 15.33 dB | 16.78 dB | -11.21 dB | -9.45 dB | 2.12 dB | -5.43 dBm | 4.31 ns | 4.24 ns | 0.023 uA | 12.49 mW | 12.40 mW | 0.16 dB |
| fast_hot | 13.70 dB | 15.12 dB | -12.22 dB | -9.74 dB | 3.12 dB | -4.21 dBm | 3.80 ns | 3.74 ns | 0.463 uA | 12.58 mW | 12.50 mW | 0.14 dB |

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

The model's NF comes from the amplifier's two-port noise parameters (.sp), referred to 290 K, and agrees with the noise bench's .noise figure. Over temperature at the typical process and supply, the model gives 2.39 dB at -20 C, 2.86 dB at 27 C and 3.46 dB at 85 C. Over the 20 mismatch samples at tt the first mirror's error Ic1 / (8 IREF) spreads as before (about -15% to +16%), from HBT mismatch between the single replica and Q1.

![S-parameters at three corners](datasheet_sparam.png)

![Noise figure over frequency and temperature](datasheet_noise.png)

![Compression at 25 GHz, P1dB and IIP3 over frequency](datasheet_compression.png)

The P1dB over frequency is the 25 GHz sweep scaled by the transfer from the source to Q4's collector (coll2), where compression starts in the cascade, and the IIP3 over frequency comes from the third-order Volterra kernels of Q1 to Q4 in the model's wired network, with each group's inner voltages following VBIC's split of the base current. On the single-stage circuit that IIP3 agreed with two-tones at 23.5, 25.0 and 26.5 GHz within 0.16 dB (`make model-check`, doc/model.md), while the P1dB law read 1.1 to 2.0 dB low at 23.5 GHz. On the cascade the check has been run at tt only, where both held within 0.4 dB. The high-gain mode's linearity is not modelled. The iip3 rows come from the twotone bench at 25 GHz in the default mode.

## Wake-up sequence

EN rising powers the amplifier up at once. The shifters pull pd low, which turns on both cascodes' headers and closes the series switches of IREF and IREF2, and the bypass gates short Riso, Rrep, Riso2 and Rrep2 so that the reference currents charge Cref, Cref2 and both input bases within a few nanoseconds. The sequencer synchronises EN in two flip-flops on the gated clock and counts COUNT edges from the first edge that samples EN high. On clock edge max(COUNT, 3) it releases the bypass and raises READY. Since EN is asynchronous, the release comes 6.4 to 12.7 ns after EN depending on EN's phase against CLK and on whether the first, possibly short, gated edge is caught.

| Time after EN rises | Event |
|---|---|
| 0 to 0.5 ns | shifters switch, headers and reference switches on, bypass gates closed |
| 0 to about 5 ns | IREF and IREF2 charge Cref, Cref2 and the bases through the bypass |
| 3.8 to 7.8 ns | gain within 1 dB of its final value, over the corners, default mode |
| 6.4 to 12.7 ns | bypass released and READY raised on clock edge max(COUNT, 3) |

With COUNT = 3, READY rises 6.4 ns after EN when EN comes while CLK is high (the gated clock passes an edge at once), 10.1 ns when EN comes just after CLK falls, and 12.2 to 12.7 ns when EN comes 0.1 ns after a CLK edge, so that the first gated edge falls in the flip-flops' recovery window and is missed. In the high-gain mode the gain settles after the release of the bypass, since the less degenerated Q3 feels the release step at its base more: 12.75 ns after EN at tt with the first gated edge missed (supply bench, CI's run), still inside 20 ns.

![Wake-up envelope at tt](datasheet_wakeup.png)

EN falling, or RST_N low, powers the amplifier down at once and clears the sequencer. A new wake-up then counts from the start.

## Gain mode

HG selects the mode through its own level shifter and may change at any time, with the amplifier on or off. The gain switch is coupled by a capacitor and carries no DC, so the bias, the replicas and the power stay the same, and the gain settles within 1 dB of its new value 1.1 to 3.3 ns after HG changes, both ways, at every corner (mode bench, -40 dBm at 25 GHz, from the operating point). The step at 25 GHz is 10.0 to 14.0 dB over the corners, and S11 moves by at most 1.17 dB between the modes. The high-gain mode's IIP3 is printed, not held (doc/high_gain.md).

## Integration notes

IREF and IREF2 must be currents sourced into the pins from VDDA (0.6 and 0.25 mA, for example from pMOS mirrors on the chip's bandgap reference). The mirrors copy them eight times into Q1 and Q3, so the gain and noise follow their accuracy. The macro blocks both while EN is low, so the references may keep running.

COUNT should be tied to 3, the value every figure in this datasheet was simulated with. A larger count holds the bypass longer and delays READY by 4 ns a count.

CLK may stop once READY is high, since the sequencer then holds its state until EN falls. We recommend stopping it. The gated clock runs at 250 MHz for as long as EN is high, and its 100th harmonic lies at 25.0 GHz in the band. CLK's only load inside the macro is the clock gate, and the off current above is taken with CLK running.

The RF ports face the inductors at the blocks' edges on TopMetal2. Every coil must be drawn with the value of circuits/lna.spice, which already allows for the estimated inductance of the core's routes (circuits/lna_routes.spice) and of stage 2's output route (20 pH, an estimate until stage 2 is drawn).

| Coil | Value | Between |
|---|---|---|
| LG | 400 pH | RFIN and the core's in port |
| LS | 60 pH | the core's emit port and VSS |
| LD | 352 pH | vtank and the core's coll port |
| Lfeed | 600 pH | VDDA and vtank |
| Li | 513 pH | the core's out port and stage 2's in port |
| LS2a | 18 pH | emit2 and tap2 |
| LS2b | 203 pH | tap2 and VSS |
| LD2 | 476 pH | vtank2 and coll2 |
| Lfeed2 | 600 pH | VDDA and vtank2 |

Cpad (cap_cmim 8.25 by 8.25 um, 0.10 pF) sits at RFIN on the pad side of LG and forms the input's L section with it. The RFIN pad's own capacitance adds to Cpad, so Cpad must be drawn smaller by that amount.

LS's DC resistance is an interface value, because the replica's ballast balances it. The coil model gives 0.188 ohm for LS (60 pH), and the ballast is set for that value together with the core's shared emitter route (0.312 ohm). Every 0.1 ohm of extra DC resistance in LS and its route lowers Ic1 by about 2%, so LS must be drawn with a DC resistance within 0.1 ohm of 0.188 ohm. The same holds for LS2a and LS2b together against QR2's ballast.

## Ground, supply and integration

Each tank hangs from its own supply node behind its own feed coil. LD's cold end lands on the core's vtank pad over Ctank (3 pF), and LD2's on vtank2 over Ctank2 (3 pF) in stage 2. A damping branch (6 pF with 11 ohm of rppd) sits across each tank node's decoupling, because the feed coil and the decoupling resonate near 4 GHz and a stiff feed would leave that resonance undamped. The tanks' RF current therefore closes on the VSS plane, and the feed coils and the VDDA pin carry only DC. The pin's own side is decoupled by Cdec (3 pF) with Cdamp (4.2 pF) and Rdamp (17.8 ohm) for long feeds.

The figures of this datasheet hold in the following network, which the integration bench (benches/integration.sp) simulates at every corner in both modes:

| Connection | Network |
|---|---|
| VSS | to the package ground through 20 pH, shared by the RF input's return |
| RFIN | 50 ohm source returned on the package ground |
| RFOUT | 50 ohm load returned on the macro's own VSS, as the on-chip mixer that it feeds is |
| VDDA | from the supply through any feed from stiff against the package ground to 1 nH with 1 ohm (stiff, 20 pH, 50 pH and 1 nH with 1 ohm are simulated) |
| VDDD, IREF, IREF2 and the control pins | referred to the macro's VSS |

In this network mu stays at 1.295 or more from 0.5 to 60 GHz at every corner, for every feed and in both modes, the gain at 13.11 dB or more in the default mode and 22.89 dB or more in the high-gain mode, and S11 at -10.70 dB or less. The 3 nH end of a bond-wire feed was not simulated.

No inductance may be shared by the RF input's and the RF output's returns. Current from the output flowing in an inductance that the input's return also crosses closes a loop round the amplifier, which with two stages' gain oscillates. The output must therefore be returned on the macro's VSS (or the mixer's, joined to it on chip), never through the package ground. Any further decoupling on VDDA that the chip adds must return on the macro's VSS.

## Sources

The plots are drawn by `make plots` (scripts/plot_datasheet.py) from the output folder of CI's run named on each plot. The layout plot is drawn by layout/plot.py from the GDS that `make layout` writes. The sequencer is routed by `make flow` on a 100 x 100 um die with 46 cells besides fillers, and CLK's only load there is the clock gate.
