# moonrise-lna datasheet

moonrise-lna is a 23.5 to 26.5 GHz low-noise amplifier hard macro on IHP SG13G2 for the receive front end of a 24 GHz radar or radio chip. It is a cascode of npn13G2 HBTs with inductive emitter degeneration, its input device biased at the noise-optimal current density by a replica mirror from an external reference current. It delivers at least 10 dB of transducer gain into a 50 ohm load (the mixer's matched input) and leaves power-down within 20 ns of EN under the control of a small wake-up sequencer, which also raises READY when the amplifier may be used.

The macro contains the drawn amplifier core (lna_core, 201 x 80 um), two drawn 1.2 V to 1.5 V level shifters (lna_shifter, 38.6 x 20.8 um each), the sequencer as kit standard cells, and three lumped inductors (LG, LS, LD) that stay outside the drawn core and are supplied with the macro as models with a Q of 10 at 25 GHz.

![lna_core layout](lna_core.png)

## Pins

| Pin | Direction | Domain | Function |
|---|---|---|---|
| RFIN | input | RF | amplifier input, 50 ohm, AC coupled inside (Cin) |
| RFOUT | output | RF | amplifier output, 50 ohm, AC coupled inside (Cout) |
| IREF | input | VDDA | reference current, 0.6 mA sourced into the pin from VDDA while EN is high |
| CLK | input | VDDD | sequencer clock, 250 MHz |
| EN | input | VDDD | enable, asynchronous, high powers the amplifier up |
| RST_N | input | VDDD | asynchronous reset, active low, powers the amplifier down like EN |
| COUNT[3:0] | input | VDDD | bypass release count in clock edges, values below 3 act as 3 (tie to 3) |
| READY | output | VDDD | high once the bypass is released and the gain is within about 1 dB of final |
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

RESULTS

## Wake-up sequence

EN rising powers the amplifier up at once. The shifters pull pd low, which turns on the cascode's header and closes IREF's series switch, and the bypass gates short Riso and Rrep so that IREF charges Cref and Q1's base within a few nanoseconds. The sequencer synchronises EN in two flip-flops on the gated clock and counts COUNT edges from the first edge that samples EN high. On clock edge max(COUNT, 3) it releases the bypass and raises READY. Since EN is asynchronous, the release comes 6 to 12 ns after EN depending on EN's phase against CLK and on whether the first, possibly short, gated edge is caught.

WAKEUP

EN falling, or RST_N low, powers the amplifier down at once and clears the sequencer. A new wake-up then counts from the start.

## Integration notes

IREF must be a current sourced into the pin from VDDA (0.6 mA, for example from a pMOS mirror on the chip's bandgap reference). The mirror copies it eight times into Q1, so the gain and noise follow its accuracy. The macro blocks IREF while EN is low, so the reference may keep running.

COUNT should be tied to 3, the value every figure in this datasheet was simulated with. A larger count holds the bypass longer and delays READY by 4 ns a count.

CLK may stop once READY is high, since the sequencer then holds its state until EN falls. We recommend stopping it. The gated clock runs at 250 MHz for as long as EN is high, and its 100th harmonic lies at 25.0 GHz in the band. CLK's only load inside the macro is the clock gate, so a stopped or running CLK costs nothing while EN is low.

The RF ports face the inductors at the core's edge on TopMetal2. LG, LS and LD must be drawn with the values of circuits/lna.spice, which already allow for the estimated inductance of the routes inside the core.

PLOTS
