# Layout

## Amplifier core

The core (lna_core) is drawn by one gdstk script, `python3 layout/lna_core.py build/gds/lna_core.gds`, which `make layout` runs. It takes every device from the kit's KLayout PCells, generated one at a time, and wires them with straight rectangles. The script also works out the RF route estimates and the mirror ballast from the metal it draws and prints them, so the numbers below can be reproduced from a clean build. Device sizes sit in one table at the top of the script and must follow circuits/lna_core.spice, which LVS checks. The core is signed off on its own in signoff/lna_core.toml (DRC, LVS, extraction and the core bench).

![lna_core](lna_core.png)

The plot is drawn by `python3 layout/plot.py build/gds/lna_core.gds doc/lna_core.png`. The core covers 15,991 um², about 201 by 80 um.

### Floorplan

Q1, QR and two dummies form one row of eleven npn13G2 devices at a 10 um pitch, which is where the PCell's substrate rings abut. Q2's four devices sit in a second row above, centred on QR. Below the row the emitter tree and the bias circuitry share the area, the tree on TopMetal1 and the bias wiring on Metal1 to Metal3 underneath it. The large capacitors sit at the sides.

| Region | Placement | Reason |
|---|---|---|
| Q1 and QR | one row, QR in the centre at x = 50 um, the eight Q1 devices four a side, a dummy at each end, all in the same orientation | QR sees the same surroundings as Q1 |
| Dummies | collector, base and emitter tied to vss | signoff's LVS drops shorted dummies, so the schematic needs none |
| Q2 | a row of four at y = 11 um, its emitters on Metal2 straight down onto the mid strap | short mid node |
| mid | Metal1 along each half of the Q1 row, Metal2 over the whole row | joins both halves across QR |
| Q1 bases | a stack from each end of every base strip up to a TopMetal1 bus under the row | low base resistance |
| Q1 emitters | an H-tree on TopMetal1 with a TopMetal2 trunk at the centre | equal emitter paths |
| Cex | under the base bus beside QR, its top plate part of the bus and its bottom plate on device 4's first-level pad | no extra base wiring |
| Cin | left of the row, its top plate facing the in port and its bottom plate tapped onto the base bus | |
| Cout, Rout | right of the Q2 row, fed from the end of the coll bar | |
| Ccas | above Cin, left of Q2, its top plate on the vcas line on Metal3 | keeps Q2's base at ac ground through a short path |
| Riso and Rrep | nine equal rppd units (0.5 by 3.6 um) in one array under QR, Riso in the centre | Rrep = 8 Riso with the same surroundings |
| Rcoll, ballast | Rcoll beside the array, the 20 um wide ballast left of it under Q1 | QR's collector and emitter reach them without crossing the tree |
| Bypass gates, XMgnd1 | right of the array, the pMOS halves in one n-well tied to ref | |
| Cref, XMiref, header, divider, XMgnd2 | a separate corner on the right, each pMOS in its own n-well tied to its source | away from the RF nets |

The architecture places Ccas in the bias corner. We moved it next to Q2 because it is Q2's base return at 25 GHz, and the 110 um of line to the right-hand corner would put about 100 pH in series with it.

### Ports

| Port | Layer | Edge | Faces |
|---|---|---|---|
| in | TopMetal2 | left | LG |
| emit | TopMetal2 | bottom, centre | LS |
| coll | TopMetal2 | top | LD |
| out | TopMetal2 | top, right of coll | the RFOUT pad |
| iref, vdda | Metal2 | right | |
| pd, bypass, bypass_b | Metal4 | bottom, right of emit | |
| vss | Metal1 | the ring, labelled at the lower left corner | |

### RF routes

Magic extracts no inductance, so each RF route is estimated at 1 pH per um of line over the ground plane. A bus that feeds devices spread along it counts as its feed length plus a third of its span, which is what a uniformly loaded line gives, and parallel branches of the emitter tree divide their stretch by the number of branches.

| Route | Path | Length | Estimate | Adjacent coil | Share of the total |
|---|---|---|---|---|---|
| in | in port to Cin's top plate, then the base bus from Cin to the farthest Q1 device | 104 um | 51 pH | LG, 295 pH | 15% |
| emit | one Q1 device through the stub, three tree levels and the trunk to the port | 69 um | 32 pH | LS, 83 pH | 28% |
| coll | Q2's collectors along the coll bar to its centre, then up to the port | 52 um | 39 pH | LD, 405 pH | 9% |
| out | coll bar to Cout, then from Cout's bottom plate up to the port | 60 um | 60 pH | none, in series with Cout | |

Each coil in circuits/lna.spice is the tuned total less its route's estimate, so the coils are drawn smaller than the totals (LG 346, LS 115 and LD 444 pH in all). The extracted netlist carries no route inductance, so the routes are modelled in circuits/lna.spice as inductors between each core port and its coil, and the emitter route also carries the 0.305 ohm that Q1's devices share. Without them a bench would simulate 83 pH less at the input than the silicon has, which moved S11 from -10.5 to -9.0 dB at tt. The coll route is under 10% of LD and is modelled and trimmed all the same, since the tank's centre moves about 4% with it.

### Emitter tree and mirror balance

Each Q1 device drops its emitter on a 1.2 um wide Metal2 stub into a stack that reaches a TopMetal1 pad in the first level of the tree. The first level joins the devices in pairs, the second level joins the pairs, and the third level joins the two halves at the centre, where a TopVia2 array lands on the TopMetal2 trunk to the emit port. Every device therefore sees the same path. The levels are separate bands on TopMetal1 (-8.8 to -5.8, -14.8 to -12.4 and -20 to -17 um), joined by short drops.

The mirror balances QR's ballast against the DC resistance in Q1's emitter, which is LS's series resistance plus the drawn emitter route. The script adds up the route piece by piece, each weighted by the number of devices whose current it carries, and divides by N = 8. Sheet and via resistances are the typical values of the kit's SG13G2 interconnect description (libs.tech/parasitics/itf/sg13g2_typ.itf). Metal1 is 0.110, Metal2 to Metal5 0.088, TopMetal1 0.018 and TopMetal2 0.011 ohm per square, and one via is 9 ohm from Via1 to Via4, 2.2 ohm for TopVia1 and 1.1 ohm for TopVia2.

| Piece | Resistance | Devices carried |
|---|---|---|
| device stub, Metal2 | 368 mohm | 1 |
| stub vias, Via2 to TopVia1 (60, 60, 60 and 15 vias) | 597 mohm | 1 |
| first level | 30 mohm | 1 |
| first drop | 36 mohm | 2 |
| second level | 75 mohm | 2 |
| second drop | 28 mohm | 4 |
| third level | 150 mohm | 4 |
| TopVia2 array to the trunk | 55 mohm | 8 |
| trunk, TopMetal2 | 9 mohm | 8 |
| shared route, sum of weight times resistance over 8 | 305 mohm | |

QR's own route to its ballast also counts, since it is in series with the ballast. It is 0.92 ohm, made of its Metal2 stub, the Metal2 jog along the ballast's contact (a third of the contact's width counts, since the contact takes current along its length) and 41 Via1 onto the contact.

With LS trimmed to 83 pH its series resistance is 2 pi 25 GHz L / 10 = 1.304 ohm, so the ballast is 8 x (1.304 + 0.305) - 0.916 = 11.96 ohm. The kit's rppd model gives R = 260 l / (w + 6 nm) + 2 x 35 ohm um / w, so the ballast is drawn as rppd w = 20 um, l = 0.65 um, and XRbal in circuits/lna_core.spice carries the same size. Had the coil stayed at 115 pH (1.806 ohm), the ballast would have been 15.97 ohm (l = 0.96 um). The high-end corner of the kit's metal resistances (Metal1 0.135, Metal2 to Metal5 0.103, TopMetal1 0.021 ohm per square) raises the shared route by about 17%, or 0.05 ohm, which moves Ic1 by about 1%.

The shared route's 0.305 ohm is simulated as part of the emitter route in circuits/lna.spice, so the sparam bench's mirror error on the extracted core includes it. QR's own 0.92 ohm route is inside the core and no simulation sees it, because extraction is capacitance only. The simulated ballast side is therefore 0.92 ohm short, which reads Ic1 about 2% low against the drawn circuit, and the sparam bench gives -1.7% to -2.9% over the five corners.

### Substrate ties and wells

A ptap ring runs round the core on Metal1, with Metal2 over it except where iref and vdda leave on the right. Three ptap rails run along the device rows, between Q1 and Q2, below Q1 and above Q2, each joined to the ring on Metal1. Every N+ area outside a well lies within 12.1 um of a contacted tie, the farthest being XMisoN. The npn13G2 PCell's own p+ ring is left without contacts, as in the probe. The bypass pMOS share an n-well tied to ref through an ntap, XMiref has an ntap at each end of its 25 um wide well (tied to iref), and the header's well is tied to vdda. The MOS devices sit under one thick-oxide rectangle per group.

### Parasitics

`signoff extract signoff/lna_core.toml lna_core` takes about 2 s and writes build/extracted/lna_core.spice with 313 fF of wiring capacitance. The RF nets carry the following.

| Nets | Capacitance |
|---|---|
| emit to vss | 32.3 fF |
| base to vss | 24.0 fF |
| mid to vss | 17.0 fF |
| coll to vss | 12.9 fF |
| base to emit | 11.8 fF |
| out to vss | 5.8 fF |
| emit to mid | 5.6 fF |
| in to vss | 4.6 fF |
| coll to mid | 4.2 fF |
| base to ref | 4.1 fF |
| base to in | 2.1 fF |

Base capacitance is what costs most, since it pulls the real part of the input impedance down (about 26 ohm at tt against 38 ohm on the bare schematic). Extracting each base structure alone gave 8.7 fF for the TopMetal1 base bus, 6.3 fF for Cin's bottom plate and 3.9 fF for the Metal2 base line to the bypass gates. Turning Cin round (base on the top plate) moved the same capacitance onto in and made S11 slightly worse, so Cin keeps its orientation. A larger LS does not help either, because the real part hardly follows LS here (38 to 45 ohm on the schematic for twice the LS). The 13 fF on coll and 4 fF from coll to mid pull the output tank below the frequency that LD was tuned for on the schematic (next section).

### Sign-off

DRC runs the kit's KLayout deck with its maximal rules and finds no violation (5 to 8 s). LVS matches 40 devices and 10 ports (2 s). A whole `signoff run signoff/lna_core.toml` takes 10 to 20 s and also runs the layout rule script (scripts/layout_rules.py) as the bench rules: the farthest N+ area lies 12.1 um from a substrate tie (LU.b, at most 20 um) and the smallest wide-metal spacing margin is 0.56 um.

The core bench (benches/core.sp) simulates the extracted core alone with the coils and route models of circuits/lna.spice, the bench reference and 50 ohm ports, in 3 s a corner. Its row core_gain is met at every corner (10.83 dB at slow_hot).

LG and LD were retuned on the extracted netlist. With LD at 498 pH, the value tuned on the schematic, the extracted coll capacitance put the tank below the band and S21 fell to 8.9 dB at slow_hot. The extracted base capacitance also pulls the input's real part from about 38 to 29 ohm, and neither a larger LS (55 to 180 pH) nor more current (IREF 0.75 mA) raised it, so S11 settles near -10.5 dB at its worst corner. The table gives the whole amplifier's sparam bench on the extracted core with a few of the coil values tried (LS 83 pH, routes modelled, coil values as drawn).

| LG | LD | Worst S21 min | Worst S11 max | S22 max at tt |
|---|---|---|---|---|
| 265 pH | 411 pH | 10.80 dB (slow_hot) | -9.56 dB (fast_cold) | -8.71 dB |
| 279 pH | 400 pH | 11.05 dB (slow_hot) | -10.02 dB (fast_cold) | -7.80 dB |
| 295 pH | 400 pH | 10.97 dB (slow_hot) | -10.45 dB (slow_hot) | -7.82 dB |
| 295 pH | 405 pH | 10.83 dB (slow_hot) | -10.51 dB (slow_hot) | -8.23 dB |
| 295 pH | 411 pH | 10.65 dB (slow_hot) | -10.58 dB (slow_hot) | -8.77 dB |
| 295 pH | 420 pH | 10.40 dB (slow_hot) | -10.67 dB (fast_cold) | -8.67 dB |

The design takes LG 295 pH and LD 405 pH, the most gain at slow_hot that keeps S11 under -10.5 dB. S22 stays above the -10 dB design target (-8.2 dB at tt).

The planted layout fault (tests/faults/riso_via_missing.patch) leaves out the Via1 between Riso's upper contact and the base column, and LVS catches it.

### Device probe

Before the core was drawn, one device of each kind went through the kit's DRC deck and `signoff extract` (`make probe`, layout/probe.py). npn13G2 with Nx = 3 and Nx = 1 from IHP's PCell, npn13G2 from the kit's sg13g2_pr.gds, rppd (w = 0.5 um, l = 3.6 um, b = 0), cap_cmim (4.4 um), sg13_hv nMOS (8/0.45 um, two fingers) and pMOS (2/0.4 um), and sg13_lv nMOS (2/0.13 um, two fingers) and pMOS (4/0.13 um, two fingers) all passed, so Q1, Q2 and QR stay npn13G2 with Nx = 3 from the PCell. The probe's single device also shows what the transistor brings by itself, 0.43 fF from base to emitter.

One thing the probe could not show is that the DRC deck finds an npn13G2 by its TEXT labels ("npn13G2" and "E") and its Metal2 emitter pin. Without them it reports every base contact bar, so the script keeps every PCell text and pin shape. Only the ntap's "well" label is removed, since it would name a net.

## Level shifter

The shifter is drawn by layout/lna_shifter.py as two rows of kit MOS PCells facing a routing channel. The nMOS devices sit in the bottom row with their sources on the VSS rail, a Metal1 strap over a ptap1 substrate tie that runs under the whole cell. The pMOS devices are mirrored in the top row with their sources on the tie of their own n-well. The input inverters (XNI, XPI, XNB, XPB) sit on the left in an n-well on VDDD, and the latch and output drivers on the right in an n-well on VDDA. ThickGateOx covers the whole VDDA half, and the substrate tie is split where the oxide edge crosses it, so no Activ straddles that edge.

Each device's fingers are wired in its own cell. Sources run down to the rail, drains join a Metal1 bar above the active area, and the gates join a contacted poly strap above that. Every column holds one nMOS under one pMOS with the same drain net, so one Metal2 line joins both drain bars. Gate bars get Metal2 lines of their own, and seven Metal3 tracks in the channel (in, in_b, in_buf, latch, latch_b, out, out_b) carry the nets across the cell. The n-well around each tie under thick oxide is 0.7 um wide, because NW.e1 asks for 0.62 um.

| Port | Layer | Place |
|---|---|---|
| in | Metal3 | left edge |
| out, out_b | Metal3 | right edge |
| vss | Metal1 | bottom rail, left end |
| vddd | Metal1 | top rail of the VDDD well, left end |
| vdda | Metal1 | top rail of the VDDA well, right end |

The cell is 38.56 by 20.84 um with 59.5 fF of extracted wiring. DRC finds no violation and LVS matches 12 devices and 6 ports, so `signoff run signoff/lna_shifter.toml` passes. The layout rule script gives 4.9 um as the farthest N+ point from a substrate tie and 2.54 um as the smallest wide-metal margin (M1.e). On the extracted netlist, with out_b loaded by the core's pd gates and out by the bypass nMOS gates, both outputs swing at least 99.86% of VDDA 5 ns after each input edge (slow_hot, row shifter_function), and the power-up edge takes 0.26 to 0.86 ns across the corners.

![lna_shifter layout](lna_shifter.png)
