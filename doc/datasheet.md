# moonrise-lna datasheet

moonrise-lna is a 23.5 to 26.5 GHz low-noise amplifier hard macro on IHP SG13G2 for the receive front end of a 24 GHz radar or radio chip. It is a cascode of npn13G2 HBTs with inductive emitter degeneration, its input device biased at the noise-optimal current density by a replica mirror from an external reference current. It delivers at least 10 dB of transducer gain into a 50 ohm load (the mixer's matched input) and leaves power-down within 20 ns of EN under the control of a small wake-up sequencer, which also raises READY when the amplifier may be used.

The macro contains the drawn amplifier core (lna_core, 248 x 80 um, with its own VDDA decoupling on a VSS plane), two drawn 1.2 V to 1.5 V level shifters (lna_shifter, 38.6 x 20.8 um each), the sequencer as kit standard cells, three lumped inductors (LG, LS, LD) that stay outside the drawn core and are supplied with the macro as models with a Q of 10 at 25 GHz, and the input's shunt capacitor Cpad at RFIN.

![lna_core layout](lna_core.png)

## Pins

| Pin | Direction | Domain | Function |
|---|---|---|---|
| RFIN | input | RF | amplifier input, 50 ohm, AC coupled inside (Cin), Cpad of 0.11 pF to VSS at the pin |
| RFOUT | output | RF | amplifier output, 50 ohm, AC coupled inside (Cout) |
| IREF | input | VDDA | reference current, 0.6 mA sourced into the pin from VDDA while EN is high |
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
| CLK frequency | | 250 | | MHz |
| Source and load impedance | | 50 | | ohm |

## Electrical characteristics

Every figure below comes from CI's run of `.ci/run` on a clean clone of commit dc3389a (`signoff run signoff/lna.toml`), and the last column says where it comes from. "Extracted" figures simulate the extracted netlists of lna_core and lna_shifter (capacitance only, with the inductance of the core's RF routes estimated from the drawn shapes and modelled beside the coils), "model" figures come from the scikit-rf model bench (doc/model.md), "routed" means the sequencer's routed netlist as kit cells at transistor level, and "RTL" the sequencer in Icarus. The worst case is taken over the five corners below and, where a row says so, over 20 fixed-seed mismatch samples.

| Parameter | Specification | Typical (tt) | Worst | Worst at | Source |
|---|---|---|---|---|---|
| Transducer gain \|S21\|^2, 23.5 to 26.5 GHz | >= 10 dB | 14.26 dB | 11.80 dB | slow_hot | extracted, sparam bench |
| Gain over 20 mismatch samples at tt | >= 10 dB | | 13.83 dB | tt, sample 9 | extracted, sparam bench |
| Gain over 20 mismatch samples at slow_hot | >= 10 dB | | 11.19 dB | slow_hot, sample 18 | extracted, sparam bench |
| Input match S11, in band | <= -10 dB | -15.30 dB | -11.81 dB | fast_cold | extracted, sparam bench |
| Input match over 20 mismatch samples at slow_hot | <= -10 dB | | -11.56 dB | slow_hot, sample 12 | extracted, sparam bench |
| Output match S22, in band | design target -10 dB at tt | -6.04 dB | -4.62 dB | fast_cold | extracted, sparam bench |
| Isolation S12, in band | <= -35 dB (goal) | -38.79 dB | -37.80 dB | slow_hot | extracted, sparam bench |
| Stability, lowest mu from 1 to 60 GHz | >= 1 | 1.321 | 1.289 | slow_hot | extracted, sparam bench |
| Stability in the integration network, 0.5 to 60 GHz | >= 1 | 1.321 | 1.289 | slow_hot | extracted, integration bench |
| Gain in the integration network | >= 10 dB | 13.31 dB | 11.74 dB | fast_hot | extracted, integration bench |
| Noise figure at 25 GHz, 290 K | <= 4.5 dB, goal 3.5 dB at tt | 2.66 dB | 3.73 dB | slow_hot | extracted, noise bench (.noise) |
| Input IP3, 25.0 and 25.4 GHz | >= -12 dBm | -2.24 dBm | -3.76 dBm | fast_hot | extracted, twotone bench |
| Input P1dB at 25 GHz | | -14.68 dBm | -15.04 dBm | fast_cold | model (transient sweep of the extracted amplifier) |
| Wake-up, gain within 1 dB of final after EN | <= 20 ns | 5.06 ns | 6.96 ns | slow_cold | extracted, wakeup bench |
| Wake-up with the first gated edge missed | <= 20 ns | 5.02 ns | 7.03 ns | slow_cold | extracted and routed, supply bench |
| Supply current with EN low | <= 2 uA | 0.009 uA | 0.419 uA | fast_hot | extracted and routed, supply bench |
| Power while on, IREF included, CLK running | <= 13 mW at tt | 8.18 mW | 8.75 mW | fast_hot | extracted and routed, supply bench |
| Power while on, CLK stopped after READY | | 8.11 mW | 8.66 mW | fast_hot | extracted and routed, supply bench |
| Model's in-band \|S21\| against the transistors | <= 1 dB | 0.29 dB | 0.37 dB | slow_hot | model |
| Sequencer testbench mismatches | 0 | 0 | | | RTL, logic bench |
| Unknown outputs after reset | 0 | 0 | | | RTL, logic bench |
| Routing violations, sequencer | 0 | 0 | | | routed, flow bench |
| Setup slack, 5% derate | >= 0 ns | | 2.21 ns | slow_1p08V_125C | routed, flow bench |
| Hold slack, 5% derate | >= 0 ns | | 0.124 ns | fast_1p32V_m40C | routed, flow bench |

One figure misses. The output match reaches -6.04 dB at tt against its -10 dB design target, because LD, Cout and Rout are set for the lowest in-band gain over the corners and under mismatch at slow_hot, with S11's margin kept; the second gain stage will take over the output. It is listed in signoff/pending.

### Per corner

| Corner | MOS | res, cap, hbt | VDDA | VDDD | Temperature |
|---|---|---|---|---|---|
| tt | tt | typical | 1.500 V | 1.20 V | 27 C |
| slow_cold | ss | wcs | 1.425 V | 1.08 V | -20 C |
| slow_hot | ss | wcs | 1.425 V | 1.08 V | 85 C |
| fast_cold | ff | bcs | 1.575 V | 1.32 V | -20 C |
| fast_hot | ff | bcs | 1.575 V | 1.32 V | 85 C |

| Corner | S21 min | S21 at 25 GHz | S11 max | S22 max | NF, noise bench | NF, model | IIP3 | P1dB, model | Settle | Settle, missed edge | Off current | Power | Power, CLK stopped | mu, integration | S21 min, integration |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 14.26 dB | 15.25 dB | -15.30 dB | -6.04 dB | 2.66 dB | 2.66 dB | -2.24 dBm | -14.68 dBm | 5.06 ns | 5.02 ns | 0.009 uA | 8.18 mW | 8.11 mW | 1.321 | 13.31 dB |
| slow_cold | 13.52 dB | 15.02 dB | -14.70 dB | -8.18 dB | 2.62 dB | 2.62 dB | -0.95 dBm | -13.54 dBm | 6.96 ns | 7.03 ns | 0.001 uA | 7.66 mW | 7.60 mW | 1.291 | 13.55 dB |
| slow_hot | 11.80 dB | 13.48 dB | -12.17 dB | -8.74 dB | 3.73 dB | 3.73 dB | -2.19 dBm | -13.22 dBm | 5.96 ns | 5.98 ns | 0.008 uA | 7.62 mW | 7.57 mW | 1.289 | 11.87 dB |
| fast_cold | 13.90 dB | 15.82 dB | -11.81 dB | -4.62 dB | 1.93 dB | 1.93 dB | -1.78 dBm | -15.04 dBm | 4.04 ns | 3.96 ns | 0.021 uA | 8.66 mW | 8.58 mW | 1.362 | 12.87 dB |
| fast_hot | 12.80 dB | 14.69 dB | -12.74 dB | -4.73 dB | 2.80 dB | 2.80 dB | -3.76 dBm | -14.96 dBm | 3.38 ns | 3.28 ns | 0.419 uA | 8.75 mW | 8.66 mW | 1.359 | 11.74 dB |

The model's NF comes from the amplifier's two-port noise parameters (.sp), referred to 290 K, and agrees with the noise bench's .noise figure to the printed digit at every corner. Over temperature at the typical process and supply, the model gives 2.23 dB at -20 C, 2.66 dB at 27 C and 3.21 dB at 85 C. Over the 20 mismatch samples at tt the mirror's error Ic1 / (8 IREF) spreads from -15.2% to +15.8% (sigma 6.8%), and S22 from -7.18 to -5.34 dB.

![S-parameters at three corners](datasheet_sparam.png)

![Noise figure over frequency and temperature](datasheet_noise.png)

![Compression at 25 GHz, P1dB and IIP3 over frequency](datasheet_compression.png)

The P1dB over frequency is the 25 GHz sweep scaled by the transfer from the source to Q2's collector, where compression starts, and the IIP3 over frequency comes from the third-order Volterra kernels of Q1 and Q2 in the model's wired network. Against power sweeps and two-tones at the band edges (`make model-check`, doc/model.md) the IIP3 holds within 1 dB at 26.5 GHz and, but for 1.02 dB at slow_cold, at 25.0 GHz, while at 23.5 GHz it reads 2.5 to 3.2 dB low, and the P1dB law reads 1.1 to 2.0 dB low there at tt and fast_hot. Both curves are therefore pessimistic at the low band edge. The iip3 row comes from the twotone bench at 25 GHz.

## Wake-up sequence

EN rising powers the amplifier up at once. The shifters pull pd low, which turns on the cascode's header and closes IREF's series switch, and the bypass gates short Riso and Rrep so that IREF charges Cref and Q1's base within a few nanoseconds. The sequencer synchronises EN in two flip-flops on the gated clock and counts COUNT edges from the first edge that samples EN high. On clock edge max(COUNT, 3) it releases the bypass and raises READY. Since EN is asynchronous, the release comes 6.4 to 12.7 ns after EN depending on EN's phase against CLK and on whether the first, possibly short, gated edge is caught.

| Time after EN rises | Event |
|---|---|
| 0 to 0.5 ns | shifters switch, header and IREF switch on, bypass gates closed |
| 0 to about 5 ns | IREF charges Cref and Q1's base through the bypass |
| 3.4 to 7.0 ns | gain within 1 dB of its final value, over the corners |
| 6.4 to 12.7 ns | bypass released and READY raised on clock edge max(COUNT, 3) |

With COUNT = 3, READY rises 6.4 ns after EN when EN comes while CLK is high (the gated clock passes an edge at once), 10.1 ns when EN comes just after CLK falls, and 12.2 to 12.7 ns when EN comes 0.1 ns after a CLK edge, so that the first gated edge falls in the flip-flops' recovery window and is missed. The release itself disturbs the gain little, since it steps Q1's base by at most 1.44 mV once the base has settled (wakeup bench, later release). When the release comes earliest, at slow_cold, the base has not quite settled and steps by 7.85 mV, and the gain is still within 1 dB of final 6.96 ns after EN.

![Wake-up envelope at tt](datasheet_wakeup.png)

EN falling, or RST_N low, powers the amplifier down at once and clears the sequencer. A new wake-up then counts from the start.

## Integration notes

IREF must be a current sourced into the pin from VDDA (0.6 mA, for example from a pMOS mirror on the chip's bandgap reference). The mirror copies it eight times into Q1, so the gain and noise follow its accuracy. The macro blocks IREF while EN is low, so the reference may keep running.

COUNT should be tied to 3, the value every figure in this datasheet was simulated with. A larger count holds the bypass longer and delays READY by 4 ns a count.

CLK may stop once READY is high, since the sequencer then holds its state until EN falls. We recommend stopping it. The gated clock runs at 250 MHz for as long as EN is high, and its 100th harmonic lies at 25.0 GHz in the band. CLK's only load inside the macro is the clock gate, and the off current above is taken with CLK running.

The RF ports face the inductors at the core's edge on TopMetal2. LG, LS and LD must be drawn with the values of circuits/lna.spice, which already allow for the estimated inductance of the routes inside the core (circuits/lna_routes.spice). Cpad (cap_cmim 8.4 by 8.4 um, 0.11 pF) sits at RFIN on the pad side of LG and forms the input's L section with it. The RFIN pad's own capacitance adds to Cpad, so Cpad must be drawn smaller by that amount.

## Ground, supply and integration

The macro carries its own VDDA decoupling, returned on its VSS plane beside LD's cold end: Cdec (3 pF, undamped) under the vdda pad, and Cdamp (4.2 pF) in series with Rdamp (17.8 ohm) across it, which damps Cdec against the supply's inductance. The tank's RF current therefore closes within the core, and the supply feed only carries DC.

The figures of this datasheet hold in the following network, which the integration bench (benches/integration.sp) simulates at every corner:

| Connection | Network |
|---|---|
| VSS | to the package ground through 20 pH, shared by the RF input's return |
| RFIN | 50 ohm source returned on the package ground |
| RFOUT | 50 ohm load returned on the macro's own VSS, as the on-chip mixer that it feeds is |
| VDDA | from the supply through 1 nH and 1 ohm in series |
| VDDD, IREF and the control pins | referred to the macro's VSS |

No inductance may be shared by the RF input's and the RF output's returns. Current from the output flowing in an inductance that the input's return also crosses closes a loop round the amplifier, which the review of the second stage's plan showed to oscillate once a second stage is added. The output must therefore be returned on the macro's VSS (or the mixer's, joined to it on chip), never through the package ground.

The VDDA feed must not be stiff against the package ground. With an ideal supply there, LD's RF current returns through the 20 pH that the input shares and mu falls below zero near 18 GHz. A feed of at least 1 nH or at least 1 ohm keeps mu above 1.3 at every corner, while 0.1 nH with 0.1 ohm gives 0.62 at fast_cold (integration deck with its feed changed, runs not kept in CI). Any further decoupling on VDDA that the chip adds must return on the macro's VSS.

LS's DC resistance is an interface value, because the replica's ballast balances it. The coil model gives 0.188 ohm for LS (60 pH), and the ballast is set for that value together with the core's shared emitter route (0.312 ohm). Every 0.1 ohm of extra DC resistance in LS and its route lowers Ic1 by about 2%, so LS must be drawn with a DC resistance within 0.1 ohm of 0.188 ohm.


## Sources

The plots are drawn by `make plots` (scripts/plot_datasheet.py) from the output folder of CI's run named on each plot. The layout plot is drawn by layout/plot.py from the GDS that `make layout` writes. The sequencer is routed by `make flow` on a 100 x 100 um die with 46 cells besides fillers, and CLK's only load there is the clock gate.
