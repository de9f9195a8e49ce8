# Device sweep

Q1 is sized from an ngspice sweep of the kit's npn13G2 at 25 GHz, run by `make sweep` (scripts/device_sweep.py, a few seconds on three workers). Its table is doc/device_sweep.csv and its plot doc/device_sweep.png. Everything is at the typical corner, 27 C and VCE = 0.6 V, which is where Q1 sits in the amplifier.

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
