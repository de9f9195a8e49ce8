# Device sweep

Q1 is sized from an ngspice sweep of the kit's npn13G2 at 25 GHz, run by `make sweep` (scripts/device_sweep.py, about six minutes on two workers, most of it the Q3 unit's two-tones below). Its table is doc/device_sweep.csv and its plot doc/device_sweep.png, and the Q3 unit's table below is doc/device_sweep_q3.csv. The script writes both tables, so they are not edited by hand. Everything for Q1 is at the typical corner, 27 C and VCE = 0.6 V, which is where Q1 sits in the amplifier.

## How it is measured

The emitter current is forced and the emitter is an ac ground, so every point lands on its intended current. An `.sp` analysis with the noise flag gives NFmin and SOpt, from which we take Zopt = Ropt + j Xopt. fT is 25 GHz times |h21| at 25 GHz, with h21 = Y21 / Y11, so it is the single-pole extrapolation from the band itself. The input capacitance is Im(Y11) / w.

Two sets of points are simulated:

| Set | Devices | Nx | Cex | Current per emitter |
|---|---|---|---|---|
| single device | 1 | 1 to 10 | none | 0.1 to 2 mA |
| Q1 candidates | 8 in parallel | 1 to 4 | 0, 30, 60, 90, 120 fF | 0.1 to 2 mA |

Q1 candidates are always eight separate kit devices, because the replica QR is one of them and the mirror ratio N = 8 comes from that.

Two derived figures are printed for each point. NF50 is the noise figure from a source whose real part is 50 ohm, with its reactance tuned to Xopt, F = Fmin + Rn / Gs |Ys - Yopt|^2. This is what the input match can reach, since LS fixes the real part at 50 ohm and LG only moves the reactance. The IIP3 estimate is the available power at which the matched input drives 2 sqrt(2) n VT across the base-emitter junction, P = (2 sqrt(2) n VT 2 Rs w0 Cin)^2 / (8 Rs), without the up to 1.6 dB that LS feedback returns.

## Choice

NFmin has a broad minimum at 0.25 mA per emitter for every emitter count (left of the plot), so that is J_opt. We then keep the eight-device candidates within 25% of J_opt and inside the 4 to 6 mA budget. The IIP3 estimate must reach -10.6 dBm, which is the -9 dBm target at tt less the 1.6 dB that LS feedback returns. Among those we take the least current within 0.1 dB of the lowest NF50.

| Quantity | Chosen | Plan's starting point |
|---|---|---|
| Q1 | 8 x npn13G2 Nx = 3 (24 emitters) | 8 groups, 5 mA |
| Current per emitter | 0.20 mA | J_opt |
| Ic1 | 4.8 mA | 5 mA |
| IREF = Ic1 / 8 | 0.6 mA | 0.6 mA |
| Cex | 30 fF | about 120 fF |
| fT with Cex | 127 GHz | |
| NFmin | 0.76 dB | |
| Zopt with Cex | 25.1 + j45.7 ohm | near 50 ohm |
| NF50 | 0.93 dB | |
| Input capacitance | 176 fF | |
| IIP3 estimate | -9.7 dBm | -10 dBm at slow_cold |

The larger device is what lets Cex shrink. With 24 emitters Q1's own input capacitance is already 146 fF at 4.8 mA, so 30 fF of Cex reaches the IIP3 floor. More Cex buys estimate but costs noise, because it pulls Ropt away from 50 ohm:

| Cex, 8 x Nx = 3 at 4.8 mA | Ropt | NF50 | IIP3 estimate |
|---|---|---|---|
| none | 39.8 ohm | 0.78 dB | -11.4 dBm |
| 30 fF | 25.1 ohm | 0.93 dB | -9.7 dBm |
| 60 fF | 16.8 ohm | 1.18 dB | -8.4 dBm |
| 120 fF | 8.8 ohm | 1.89 dB | -6.2 dBm |

The estimate turns out to be conservative. The two-tone bench measures -3.8 dBm at tt, and that with Cex cut to 6 fF in the amplifier, because in the full circuit 30 fF bought only 0.3 dB of IIP3 (at the bench's earlier settings) but cost 0.4 dB of gain and 0.15 dB of NF at slow_hot.

## IM3 slope and convergence

A six-level two-tone at tt on the schematic, with the estimated wire loads it carried before the core was drawn (0.25 ps step, 10 ns window after 10 ns of lead-in, reltol 1e-6), gives these IM3 slopes, low and high side:

| Levels per tone | IM3 slope |
|---|---|
| -55 to -50 dBm | 2.98, 2.99 |
| -50 to -45 dBm | 2.98, 2.99 |
| -45 to -40 dBm | 3.03, 3.02 |
| -40 to -35 dBm | 3.07, 3.06 |
| -35 to -30 dBm | 3.25, 3.24 |

So the amplifier is a clean cubic below -35 dBm, and above -30 dBm the swing at coll starts to forward-bias Q2's base-collector junction and the slope climbs. An earlier version of this note said the slope nears 4 below -35 dBm because the cubic terms cancel. That was an artefact of a 0.5 ps step and a 5 ns window, which also read IIP3 about 3 dB high.

The bench therefore measures at -45 and -40 dBm per tone. The same pair of levels at tt, on the same schematic, gives:

| Step | Window | Lead-in | IIP3 (worse side) |
|---|---|---|---|
| 0.25 ps | 10 ns | 3 ns | -3.825 dBm |
| 0.25 ps | 10 ns | 10 ns | -3.837 dBm |
| 0.125 ps | 20 ns | 3 ns | -3.825 dBm |

Halving the step and doubling the window moves the figure by less than 0.01 dB, so the bench runs at 0.25 ps with a 10 ns window and 3 ns of lead-in.

## Q3 unit

Q3, the second stage's common-emitter device, is eight npn13G2 Nx = 1 devices at 0.25 mA each (2 mA in all), biased by a replica QR2 of one device fed 0.25 mA. Its degeneration is mostly reactive, about 80 ohm at 25 GHz in the default mode and 15 to 20 ohm in the high-gain mode. The same script sweeps this unit before the stage is sized. The right-hand panel of doc/device_sweep.png shows its IIP3 at 27 C.

### How it is measured

One npn13G2 with Nx = 1 or 2 is swept from 0.05 to 1.5 mA per device at VCE = 0.5 V (Q3 sits at 0.45 to 0.6 V at slow_cold), with the typical model at 27, 85 and -20 C. fT and the input capacitance are taken as for Q1, with the emitter at ac ground. gm is Re(Y21) at 1 GHz and the collector capacitance is Im(Y22) / w.

Every point stands for a group that carries Q3's 2 mA, so a point at Ic per device is 2 mA / Ic units in parallel. The group's emitter reactance X (80 or 20 ohm, an ideal inductor) is therefore scaled to each unit as (2 mA / Ic) X, for example 640 ohm (4.07 nH) per unit for 80 ohm at 0.25 mA. The figures below are the group's.

The linearity figure comes from a two-tone transient at 25.0 and 25.4 GHz, not from a power series. The emitter current is forced through the inductor and the collector is held at ac ground, so the cascode is taken as ideal. An .ac run first gives the unit's input impedance at 25 GHz with the inductor in place, and the tones then come from its conjugate (a series R and L, because the input is capacitive at every point). The tones are set as the group's available power per tone at -40, -35 and -30 dBm. The step, lead-in, window and DFT are those of the twotone bench (0.25 ps, 3 ns, 10 ns, reltol 1e-6, measure/twotone.py). IIP3 is taken on the worse side from the highest pair of adjacent levels on which its IM3 still rises between 2.5 and 3.5 dB/dB. That is -35 and -30 dBm everywhere except at 80 ohm on the densest point (1.5 mA, Nx = 1), which needs -40 and -35 dBm. Near an IM3 null the other side sinks to the solver's floor, so only the worse side is checked. The gain column is the group's collector current into 50 ohm over the available power, which shows what a lower density costs.

At the chosen point, halving the step (with 6 ns of lead-in) or tightening reltol to 1e-7 moves either IIP3 by 0.15 dB at most. The figure depends strongly on the source, though. With the base held by an ideal voltage source and IIP3 taken as the power the group absorbs at the intercept, the chosen point reads +4.6 dBm at 80 ohm, 5.5 dB above the matched figure. Shorting the base at the 0.4 GHz difference frequency moves the matched figure by only 0.4 dB, so the base's impedance at the beat is not what sets it. Both checks were made by hand on the script's decks and are not part of `make sweep`.

### Results

Nx = 1 at 27 C:

| Ic per device | Units in 2 mA | fT | Cin per unit | Cin of group | IIP3, 80 ohm | IIP3, 20 ohm |
|---|---|---|---|---|---|---|
| 0.05 mA | 40 | 55 GHz | 5.2 fF | 209 fF | +5.7 dBm | -2.1 dBm |
| 0.10 mA | 20 | 94 GHz | 5.6 fF | 112 fF | +2.8 dBm | -3.3 dBm |
| 0.15 mA | 13.3 | 124 GHz | 5.9 fF | 79 fF | +0.8 dBm | -2.9 dBm |
| 0.25 mA | 8 | 169 GHz | 6.5 fF | 52 fF | -0.9 dBm | -2.5 dBm |
| 0.50 mA | 4 | 233 GHz | 7.5 fF | 30 fF | -2.6 dBm | -5.7 dBm |
| 1.0 mA | 2 | 283 GHz | 8.8 fF | 18 fF | -2.7 dBm | -8.2 dBm |
| 1.5 mA | 1.33 | 301 GHz | 9.8 fF | 13 fF | -3.0 dBm | -9.0 dBm |

Nx = 2 follows the same curves against the current per emitter, so Nx = 2 at 0.25 mA per device behaves as Nx = 1 at 0.125 mA, with twice the capacitance per device. At the chosen point, temperature moves IIP3 by 0.5 dB at 80 ohm and by 1.4 dB at 20 ohm (lowest at -20 C), and fT by about 15%.

The three ways of building 2 mA that were weighed:

| Group | fT at 27 / 85 / -20 C | Cin of group | Collector C of group | VBE at -20 C | IIP3 and gain, 80 ohm | IIP3 and gain, 20 ohm |
|---|---|---|---|---|---|---|
| 8 x Nx = 1 at 0.25 mA | 169 / 145 / 194 GHz | 52 fF | 35 fF | 0.861 V | -0.9 dBm, 9.1 dB | -2.5 dBm, 13.7 dB |
| 8 x Nx = 2 at 0.25 mA | 111 / 94 / 129 GHz | 92 fF | 60 fF | 0.841 V | +1.6 dBm, 8.8 dB | -3.2 dBm, 12.6 dB |
| 4 x Nx = 1 at 0.5 mA | 233 / 201 / 264 GHz | 30 fF | 19 fF | 0.885 V | -2.6 dBm, 9.5 dB | -5.7 dBm, 14.5 dB |

### Choice

Q3 stays eight npn13G2 Nx = 1 devices at 0.25 mA each, which is 0.25 mA per emitter, the same density as Q1's noise optimum. Its unit has an fT of 169 GHz at 27 C and 145 GHz at 85 C.

Nx = 2 halves the density. It gives 2.5 dB more IIP3 in the default mode and 20 mV less VBE, but fT falls to 111 GHz (94 GHz at 85 C) and the group's capacitances grow by about 75%. Q4 is built of the same devices, so its collector puts 60 fF instead of 35 fF on coll2, which LD2 must tune out. The high-gain mode also loses 1.1 dB of gain and 0.7 dB of IIP3, and that mode carries the tight 22 dB gain row.

A higher density, four Nx = 1 devices at 0.5 mA, buys fT and 0.4 to 0.8 dB of gain, but costs 1.7 dB of IIP3 in the default mode and 3.2 dB in the high-gain mode. It also raises VBE by 24 mV. Q4 in series needs VCE3 of at least 0.45 V at slow_cold, with vcas2 near 0.98 VDDA (1.397 V) and at most 40 mV across Q3's emitter path. Taking Q4 at Q3's density and the typical model at -20 C, that leaves VCE3 = 1.397 - 0.040 - VBE4, which is 0.496 V for eight Nx = 1 devices, 0.516 V for Nx = 2 and 0.472 V for four devices. The slow model's VBE is not in this sweep, and the denser group leaves only 22 mV for it. Four devices would also change the replica ratio to N2 = 4 and IREF2 to 0.5 mA, away from the 0.25 mA that IREF2's charge budget is built on. The sparam bench's VCE3 at slow_cold is the check that counts.

Note that with a matched source the default mode reaches only -0.9 dBm at 80 ohm, about 7 dB short of the +6 dBm that stage 2 needs at its own input, and only the lowest densities come near +6 dBm. The ideal-voltage check above shows that most of that gap depends on the source that the interstage presents to Q3, so the default mode's degeneration is settled on the cascade's two-tone, not here. The source is also matched again in each mode, so the 4.6 dB between the two modes' gains is not the amplifier's gain step.
