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

The estimate turns out to be conservative, since the two-tone bench measures about -2 dBm at tt. Two effects bend the IM3 line away from 3 dB/dB. Below about -35 dBm per tone the cubic terms of the input nearly cancel and the IM3 slope is close to 4. Above about -30 dBm the swing at coll starts to forward-bias Q2's base-collector junction, and the slope climbs past 4 again by -25 dBm. The two-tone bench therefore measures at -35 and -30 dBm, where the slope is 2.9 to 3.3 at every corner.
