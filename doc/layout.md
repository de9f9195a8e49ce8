# Layout

## Amplifier core

The core (lna_core) is drawn by one gdstk script, `python3 layout/lna_core.py build/gds/lna_core.gds`, which `make layout` runs. It takes every device from the kit's KLayout PCells, generated one at a time, and wires them with straight rectangles. The script also works out the route and return estimates, the mirror ballast and the DC current densities from the metal it draws, prints them, and writes the route models to circuits/lna_routes.spice, so every number below comes from a clean build. Device sizes sit in one table at the top of the script and must follow circuits/lna_core.spice, which LVS checks; the script itself stops if the ballast it computes differs from XRbal. The core is signed off on its own in signoff/lna_core.toml (DRC, LVS, extraction and the core bench).

![lna_core](lna_core.png)

The plot is drawn by `python3 layout/plot.py build/gds/lna_core.gds doc/lna_core.png`. The core covers 22,236 um², about 279 by 80 um.

### Floorplan

Q1, QR and two dummies form one row of eleven npn13G2 devices at a 10 um pitch, which is where the PCell's substrate rings abut. Q2's four devices sit in a second row above, centred on QR. Below the row the emitter tree and the bias circuitry share the area, the tree on TopMetal1 and the bias wiring on Metal1 to Metal3 underneath it. A Metal4 VSS plane covers the whole core, and the large capacitors sit at the sides and along the top.

| Region | Placement | Reason |
|---|---|---|
| Q1 and QR | one row, QR in the centre at x = 50 um, the eight Q1 devices four a side, a dummy at each end, all in the same orientation | QR sees the same surroundings as Q1 |
| Dummies | collector, base and emitter tied to vss | signoff's LVS drops shorted dummies, so the schematic needs none |
| Q2 | a row of four at y = 11 um, its emitters on Metal2 straight down onto the mid strap | short mid node |
| mid | 1.6 um of Metal1 along each half of the Q1 row, 1.6 um of Metal2 over the whole row | joins both halves across QR within the current limits |
| Q1 bases | a stack from each end of every base strip up to a TopMetal1 bus under the row | low base resistance |
| Q1 emitters | an H-tree on TopMetal1 with a TopMetal2 trunk at the centre | equal emitter paths |
| Cex | under the base bus beside QR, its top plate part of the bus and its bottom plate on device 4's first-level pad | no extra base wiring |
| Cin | left of the row, its top plate facing the in port and its bottom plate tapped onto the base bus | |
| Cout, Rout | right of the Q2 row, fed from the end of the coll bar | |
| Ccas | above Cin, left of Q2, its top plate on an 8 um TopMetal1 strap that feeds the vcas line at three points between Q2's bases | Q2's base returns through 3.7 pH and 0.19 ohm |
| Ctank | top right of the rows, under the vtank pad | LD's cold end returns to the plane beside the coll port |
| Cdec | upright between the bias corner and Cdamp, under the vdda pad | pin-side decoupling next to the header's supply drop |
| Cdamp, Rdamp | right edge, Rdamp above Cdamp | damps Cdec against a long supply feed |
| Riso and Rrep | nine equal rppd units (0.5 by 3.6 um) in one array under QR, Riso in the centre | Rrep = 8 Riso with the same surroundings |
| Rcoll, ballast | Rcoll beside the array, the 65.27 um wide ballast left of it under Q1 | QR's collector and emitter reach them without crossing the tree |
| Bypass gates, XMgnd1 | right of the array, the pMOS halves in one n-well tied to ref | |
| Cref, XMiref, header, divider, XMgnd2 | a separate corner right of the rows, under Ctank, each pMOS in its own n-well tied to its source | away from the RF nets |

The architecture places Ccas in the bias corner. We moved it next to Q2 because it is Q2's base return at 25 GHz, and the 110 um of line to the right-hand corner would put about 100 pH in series with it.

### Ports

| Port | Layer | Edge | Faces |
|---|---|---|---|
| in | TopMetal2 | left | LG |
| emit | TopMetal2 | bottom, centre | LS |
| vss | TopMetal2 | bottom, two 8 by 8 um pads either side of emit (the left one labelled), and one 8 by 8 um pad each at in (left edge, below it) and out (top edge, left of it) | LS's ground and the outside ground, the input's and the next stage's grounds |
| coll | TopMetal2 | top | LD |
| out | TopMetal2 | top, right of coll | the RFOUT pad |
| vtank | TopMetal2 | top, right of out | LD's cold end and the tank end of the feed coil (XLfeed) |
| vdda | TopMetal2 | top, over Cdec | the supply and the pin end of XLfeed |
| iref | Metal2 | right | |
| pd, bypass, bypass_b | Metal4 | bottom, right of emit | |

LD's cold end and the feed coil both land on the vtank pad, so the tank's 4.8 mA reaches LD without crossing the core's metal, and only the divider's current enters at the vdda pad. The vtank pad sits 42 um right of coll, on Ctank's top plate, and the vdda pad about 80 um further right, on Cdec's.

### VSS plane and returns

The benches tie vss to one node and the extraction carries no resistance or inductance, so an RF return drawn through a thin line would be invisible to every signed-off figure. The core therefore has a VSS plane on Metal4 under its devices and its RF routes. Metal4 carries little else here (the gate drops of the switches and the control ports), so the plane is one sheet with a 0.8 um clearance round every Metal4 shape of another net. It is kept off the bottom plates of Cin, Cex and Cout, whose nets would otherwise gain capacitance. The kit asks for a slit in any metal wider than 30 um (Slt.c), so the plane carries 3 um square holes on an 18 um grid, and the script adds more until the kit's own sizing test finds no solid 30 um square. The ring is stitched to the plane at 112 places through Metal2 to Metal4 stacks.

Every RF return lands on the plane next to the device that needs it, and the outside ground meets it at the two vss pads beside emit, which is also where LS returns. The in and out ports each have a vss pad of their own beside them, so the input's ground and the next stage's ground land on the plane at their port. Each return is computed from its drawn vias and metal by `make layout`.

| Return | Path | R | L |
|---|---|---|---|
| Ccas's bottom plate | Metal5 frame on three sides, Via4 to the plane | 13 mohm | below 1 pH |
| Ctank's bottom plate | Metal5 frame on three sides, Via4 to the plane | 11 mohm | below 1 pH |
| vtank pad to Ctank | TopVia2 array under the pad | 69 mohm | below 1 pH |
| Cdec's bottom plate | Metal5 frame on three sides, Via4 to the plane | 11 mohm | below 1 pH |
| Cref's bottom plate | Metal5 frame on two sides, Via4 to the plane | 26 mohm | below 1 pH |
| vdda pad to Cdec | TopVia2 array under the pad | 69 mohm | below 1 pH |
| vss pads beside emit, in and out | Via4, TopVia1 and TopVia2 under each 8 by 8 um pad | 127 mohm each | below 1 pH |
| vcas feed | Ccas's top plate along the strap and down three stacks to the vcas line | 185 mohm | 3.7 pH |

Every return is under 5 pH and 0.2 ohm, so none needs its own port, and `make layout` stops if one passes either bound. The vcas feed is on the signal side of Ccas and sits in series with Q2's base, whose own base resistance is far larger, so its 0.19 ohm costs little. Via inductance is left out of the table: a via array a few um tall over a plane is well under 1 pH.

The tanks hang from their own supply node, vtank, which the off-core feed coil XLfeed (0.6 nH) joins to the VDDA pin (design review Y4). Ctank (3 pF, cap_cmim 70 by 28.3 um) sits under the vtank pad, so stage 1's tank current closes through Ctank and the plane right beside the coll port and never through the pin. vtank's damping branch is an off-core part beside XLfeed, outside the drawn blocks.

The pin side keeps its own decoupling. Cdec (3 pF, cap_cmim 28.3 by 70 um, drawn upright so the core grows only to the right) sits under the vdda pad, beside the TopMetal1 drop that feeds the header. On its own, Cdec would ring with a 1 nH supply feed near 2.9 GHz. Cdamp (4.2 pF, 42 by 66 um) in series with Rdamp (17.8 ohm, rppd 20 by 1.1 um, about the square root of 1 nH over Cdec) damps that resonance. For these three branches alone with a 1 nH, 1 ohm feed, a hand calculation puts the impedance at the vdda pad at a peak of 29 ohm near 2.2 GHz, against a peak of 141 ohm with Cdamp undamped and 337 ohm with Cdec alone.

### RF routes

Magic extracts no inductance, so the inductance of each RF route from its port to its devices is estimated from the drawn shapes and placed in series with the coils in lna_offcore. Each route is cut into straight stretches, and each stretch is taken as a microstrip over the plane with its drawn width and its height from the kit's technology LEF (libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef). Its inductance per length is the impedance of the same line in air divided by the speed of light, with the impedance and the correction for strip thickness from E. Hammerstad and Ø. Jensen, "Accurate models for microstrip computer-aided design", IEEE MTT-S International Microwave Symposium Digest, 1980, pp. 407-409:

    Z0 = (377 / 2 pi) ln( f(u) / u + sqrt(1 + 4 / u^2) ),  f(u) = 6 + (2 pi - 6) exp(-(30.666 / u)^0.7528)
    u = w / h + (t / pi h) ln( 1 + 4 e / ((t / h) coth^2 sqrt(6.517 w / h)) )
    L' = Z0 / c

A line above the plane is measured from the plane's top (Metal4 top at 4.33 um, so TopMetal1 sits 1.83 um and TopMetal2 6.83 um above it); a line below it, such as a Metal2 stub, is measured to the plane's underside. A line on two stacked metals is taken as its lower metal alone. A bus that feeds devices spread along it counts a third of that span, which is what a uniformly loaded line gives, and parallel branches divide their stretch by their number. The plane has holes round other nets' stacks and its slits, so the figures are a little low where a line passes over many holes, as the base bus does. The crossings take every estimate at 0.7 and 1.3 times its value through `route_scale` (circuits/route_scale.spice). At slow_hot that moves S11 from -12.17 dB to -12.28 and -12.07 dB and the lowest in-band gain from 11.80 dB to 12.04 and 11.56 dB (sparam bench on the extracted core, `make crossings`, doc/crossings.md), so the routes are now a small part of the input's error.

| Route | Stretch | Layer | Width | Length | Height | L per um | Counted | L |
|---|---|---|---|---|---|---|---|---|
| in | in port to Cin | TopMetal2 on TopMetal1 | 6.0 um | 7.0 um | 1.83 um | 0.189 pH | 1 | 1.3 pH |
| | Cin's tap | Metal5 | 2.4 um | 1.8 um | 0.55 um | 0.163 pH | 1 | 0.3 pH |
| | base bus to the first device | TopMetal1 | 1.7 um | 15.1 um | 1.83 um | 0.320 pH | 1 | 4.8 pH |
| | base bus along the row | TopMetal1 | 1.7 um | 80.0 um | 1.83 um | 0.320 pH | 1/3 | 8.5 pH |
| | total | | | | | | | 14.9 pH |
| emit | device stub | Metal2 under the plane | 1.2 um | 6.5 um | 1.55 um | 0.403 pH | 1/8 | 0.3 pH |
| | first level | TopMetal1 | 3.0 um | 5.0 um | 1.83 um | 0.263 pH | 1/8 | 0.2 pH |
| | first drop | TopMetal1 | 2.4 um | 6.3 um | 1.83 um | 0.286 pH | 1/4 | 0.4 pH |
| | second level | TopMetal1 | 2.4 um | 10.0 um | 1.83 um | 0.286 pH | 1/4 | 0.7 pH |
| | second drop | TopMetal1 | 2.4 um | 4.9 um | 1.83 um | 0.286 pH | 1/2 | 0.7 pH |
| | third level | TopMetal1 | 3.0 um | 25.0 um | 1.83 um | 0.263 pH | 1/2 | 3.3 pH |
| | trunk | TopMetal2 on TopMetal1 | 8.0 um | 11.5 um | 1.83 um | 0.160 pH | 1 | 1.8 pH |
| | total | | | | | | | 7.5 pH |
| coll | coll bar, two halves | TopMetal1 | 2.0 um | 15.0 um | 1.83 um | 0.304 pH | 1/6 | 0.8 pH |
| | riser | TopMetal2 | 3.0 um | 36.5 um | 6.83 um | 0.447 pH | 1 | 16.3 pH |
| | total | | | | | | | 17.1 pH |
| out | coll bar to Cout | TopMetal1 | 2.0 um | 23.2 um | 1.83 um | 0.304 pH | 1 | 7.0 pH |
| | riser | TopMetal2 | 4.3 um | 36.5 um | 6.83 um | 0.408 pH | 1 | 14.9 pH |
| | total | | | | | | | 21.9 pH |
| vcas | strap from Ccas | TopMetal1 | 8.0 um | 20.3 um | 1.83 um | 0.160 pH | 1 | 3.3 pH |
| | vcas line, two halves | Metal3 under the plane | 2.4 um | 17.4 um | 0.55 um | 0.163 pH | 1/6 | 0.5 pH |

The script writes the four port routes to circuits/lna_routes.spice (Lroute_in, Lroute_emit, Rroute_emit, Lroute_coll, Lroute_out), which lna_offcore includes between each port and its coil, and tests/test_layout_rules.py fails when that file differs from what the script would write. The flat 1 pH per um of the first drawing gave 51, 32, 39 and 60 pH for the same four routes. Over the plane the lines sit 1.8 um above their return rather than several um above the substrate, which is why the figures are so much lower.

The plane adds capacitance to every RF net (see Parasitics), and the routes now add 36 pH less to LG, 24.5 pH less to LS and 22 pH less to LD than the flat estimate did, so the coils were retuned on the redrawn core (doc/design_notes.md). Q1's real input stays near 30 ohm at every corner, and more LS only adds negative reactance at 25 GHz, so the input is now an L section: Cpad (cap_cmim 8.4 by 8.4 um, 0.11 pF) at RFIN and LG at 405 pH lift it to 50 ohm. LS is 60 pH, LD 366 pH, Cout 5.45 um (45 fF) and Rout 1.3 by 1.4 um (330 ohm), chosen for the lowest in-band gain over the corners and the S11 margin under mismatch at slow_hot.

### DC current density

`make layout` prints the worst DC current density of every path that carries more than 1 mA and stops if one passes 80% of the kit's limit for its layer (technology LEF, DCCURRENTDENSITY AVERAGE: 1 mA/um on Metal1, 2 mA/um on Metal2 to Metal5, 15 on TopMetal1, 16 on TopMetal2, 0.4 mA a cut on Via1 to Via4, 1.4 on TopVia1 and 10 on TopVia2). Currents are the design's 0.6 mA a device with 15% added for the mirror's spread. Along the mid strap the largest current is where three Q1 devices feed the nearest Q2 (2.07 mA), shared between Metal1 and Metal2 by their sheet conductance.

| Path | Layer | Current | Width or cuts | Density | Share of the limit |
|---|---|---|---|---|---|
| mid strap | Metal1 | 0.92 mA | 1.6 um | 0.575 mA/um | 57% |
| mid strap | Metal2 | 1.15 mA | 1.6 um | 0.719 mA/um | 36% |
| Q2 emitter drop | Metal2 | 1.38 mA | 2.6 um | 0.531 mA/um | 27% |
| Q2 collector strip | Metal1 | 1.38 mA | 5.55 um | 0.249 mA/um | 25% |
| Q2 collector stack | Via1 to Via4, each | 1.38 mA | 22 cuts | 0.063 mA a cut | 16% |
| Q2 collector stack | TopVia1 | 1.38 mA | 6 cuts | 0.230 mA a cut | 16% |
| coll bar, each half | TopMetal1 | 2.76 mA | 2 um | 1.38 mA/um | 9% |
| coll bar to riser | TopVia2 | 5.52 mA | 4 cuts | 1.38 mA a cut | 14% |
| coll riser | TopMetal2 | 5.52 mA | 3 um | 1.84 mA/um | 12% |
| emitter tree, first drop and second level | TopMetal1 | 1.38 mA | 2.4 um | 0.575 mA/um | 4% |
| emitter tree, second drop | TopMetal1 | 2.76 mA | 2.4 um | 1.15 mA/um | 8% |
| emitter tree, third level | TopMetal1 | 2.76 mA | 3 um | 0.92 mA/um | 6% |
| emitter tree to trunk | TopVia2 | 5.52 mA | 20 cuts | 0.276 mA a cut | 3% |
| emitter trunk | TopMetal2 | 5.52 mA | 8 um | 0.69 mA/um | 4% |

The first drawing's mid strap was 0.6 um of Metal1 under 0.6 um of Metal2, over the Metal2 limit. A Metal3 layer on the strap was tried and dropped: it sat 0.55 um under the plane and added about 10 fF to mid, while 1.6 um of Metal1 and Metal2 alone stays under 60%.

### Emitter tree and mirror balance

Each Q1 device drops its emitter on a 1.2 um wide Metal2 stub into a stack that reaches a TopMetal1 pad in the first level of the tree. The first level joins the devices in pairs, the second level joins the pairs, and the third level joins the two halves at the centre, where a TopVia2 array lands on the TopMetal2 trunk to the emit port. Every device therefore sees the same path.

The mirror balances QR's emitter path against N = 8 times the DC resistance in a Q1 device's emitter path. On the Q1 side that is LS's DC resistance and the drawn emitter route, each piece weighted by the number of devices whose current it carries and divided by N. LS's DC resistance comes from the coil model: circuits/inductor.spice gives rdc = 0.02 omega0 l, 0.188 ohm for LS at 60 pH, and the script reads both files, so the ballast follows LS whenever LS changes. On the QR side it is QR's own route, the ballast and the ballast's return to the vss pad, where LS also returns. Sheet and via resistances are the typical values of the kit's interconnect description (libs.tech/parasitics/itf/sg13g2_typ.itf): Metal1 0.110, Metal2 to Metal5 0.088, TopMetal1 0.018 and TopMetal2 0.011 ohm per square, and 9 ohm a via from Via1 to Via4, 2.2 ohm for TopVia1 and 1.1 ohm for TopVia2.

| Q1 side | Resistance | Devices carried |
|---|---|---|
| LS, DC resistance of the coil model | 188.5 mohm | 8 |
| device stub, Metal2 | 367.8 mohm | 1 |
| stub vias, Via2 to TopVia1 | 596.7 mohm | 1 |
| first level | 30.0 mohm | 1 |
| first drop | 47.3 mohm | 2 |
| second level | 75.0 mohm | 2 |
| second drop | 36.8 mohm | 4 |
| third level | 150.0 mohm | 4 |
| TopVia2 array to the trunk | 55.0 mohm | 8 |
| trunk, TopMetal2 | 8.9 mohm | 8 |
| shared route, sum of weight times resistance over 8 | 312 mohm | |
| N times (LS + shared route) | 4.005 ohm | |

| QR side | Resistance |
|---|---|
| QR's emitter stub, Metal2 | 284.8 mohm |
| jog from the stub to the ballast, Metal2 | 88.0 mohm |
| jog along the ballast, Metal2 and Metal3, a third of its width | 303.9 mohm |
| Via1 onto the ballast | 66.2 mohm |
| ballast, rppd w = 65.27 um, l = 0.5 um | 3064.0 mohm |
| Via1 to Via3 under the ballast onto the plane | 50.0 mohm |
| plane from the ballast to the vss pad, Metal4 | 21.5 mohm |
| vss pad, Via4 to TopVia2 | 127.1 mohm |
| total | 4.005 ohm |

The plane's share is a sheet narrowing evenly from the 65 um landing to the 8 um pad over 6.6 um, R = rho_s d ln(w1 / w2) / (w1 - w2). The kit's rppd model gives R = 260 l / (w + 6 nm) + 2 x 35 ohm um / w, so the contacts alone set a floor of 70 ohm um / w, and 3.06 ohm needs a unit 65.27 um wide at the shortest body the kit allows (0.5 um, Rppd.e). The script solves the width and stops unless XRbal in circuits/lna_core.spice has it. The ballast's lower contact is strapped down to the plane along its whole width; the first drawing returned it through a 1 um Metal1 strip to the ring, about 3.8 ohm that no estimate counted.

The shared route's 0.312 ohm is simulated as Rroute_emit, and LS's DC resistance is in the coil model, so the sparam bench's mirror error on the extracted core includes both. QR's own route and return (0.94 ohm) are inside the core and no simulation sees them, because extraction is capacitance only. The simulated ballast side is therefore 0.94 ohm short, which reads Ic1 about 2% low against the drawn circuit: the sparam bench gives -2.11% at tt and -3.03% at slow_hot (CI's run of commit dc3389a, extracted core). The high-end corner of the kit's metal resistances raises every metal piece by about 17% on both sides alike, so it moves the balance far less than that.

### Substrate ties and wells

A ptap ring runs round the core on Metal1, with Metal2 over it except where iref leaves on the right, and it is stitched to the plane. Three ptap rails run along the device rows, between Q1 and Q2, below Q1 and above Q2, each joined to the ring on Metal1. Every N+ area outside a well lies within 12.1 um of a contacted tie, the farthest being XMisoN. The npn13G2 PCell's own p+ ring is left without contacts, as in the probe. The bypass pMOS share an n-well tied to ref through an ntap, XMiref has an ntap at each end of its 25 um wide well (tied to iref), and the header's well is tied to vdda. The MOS devices sit under one thick-oxide rectangle per group.

### Parasitics

`signoff run signoff/lna_core.toml` extracts the core into build/signoff/lna_core/netlists/lna_core.spice with 786.2 fF of wiring capacitance (run at commit 46751db, outside CI), 218 fF of which is Cdamp's bottom plate over the plane. The RF nets carry the following in that run, beside the first drawing's figures. They are the same as in CI's run of commit dc3389a, before Ctank was added.

| Nets | With the plane | First drawing |
|---|---|---|
| vcas to vss | 66.6 fF | 25.9 fF |
| emit to vss | 59.5 fF | 32.2 fF |
| base to vss | 37.2 fF | 22.0 fF |
| mid to vss | 29.0 fF | 17.0 fF |
| coll to vss | 19.8 fF | 12.9 fF |
| base to emit | 9.9 fF | 11.6 fF |
| out to vss | 8.8 fF | 5.8 fF |
| mid to vcas | 7.6 fF | 5.4 fF |
| emit to mid | 5.5 fF | 5.6 fF |
| in to vss | 5.4 fF | 4.1 fF |
| coll to mid | 3.3 fF | 4.2 fF |
| vtank to vss | 13.8 fF | |

The RF nets in the extracted netlist are in, emit, coll, out and vtank (the ports), base for Q1's bases, mid for the cascode node and vcas for Q2's bases. vtank carries 13.8 fF of wiring beside Ctank's 3 pF. The plane is the price of a return the benches can trust: most of the emitter tree sits 1.83 um over it, which nearly doubles emit's capacitance, and base gains 15 fF. Extracting each base structure alone on the first drawing gave 8.7 fF for the TopMetal1 base bus, 6.3 fF for Cin's bottom plate and 3.9 fF for the Metal2 base line to the bypass gates; Cin's plate is now kept off the plane.

### Sign-off

DRC runs the kit's KLayout deck with its maximal rules and finds no violation. LVS matches 44 devices and 11 ports. `signoff run signoff/lna_core.toml` at commit 46751db, outside CI, passes (SIGNOFF PASS) and also runs the layout rule script (scripts/layout_rules.py) as the bench rules: the farthest N+ area lies 12.1 um from a substrate tie (LU.b, at most 20 um) and the smallest wide-metal spacing margin is 0.16 um.

The core bench (benches/core.sp) simulates the extracted core alone with the coils and route models of circuits/lna.spice, the bench reference and 50 ohm ports. LD's cold end and the core's vtank port are fed straight from the bench's VDDA, without XLfeed. Its row core_gain is met at every corner, at 11.80 dB at slow_hot and 14.26 dB at tt in the run at commit 46751db.

Before the second stage was added, the whole amplifier's sparam bench on the extracted core gave the following in CI's run of commit dc3389a, after the retune (LG 405 pH with Cpad, LS 60 pH, LD 366 pH, Cout 45 fF, Rout 330 ohm).

| Figure | tt | slow_hot | Worst over the corners |
|---|---|---|---|
| s21_min_db | 14.26 dB | 11.80 dB | 11.80 dB at slow_hot |
| s11_max_db | -15.30 dB | -12.17 dB | -11.81 dB at fast_cold |
| s22_max_db | -6.04 dB | -8.74 dB | -4.62 dB at fast_cold |
| mu_min | 1.321 | 1.289 | 1.289 at slow_hot |
| mirror_error_pct | -2.11% | -3.03% | -3.03% at slow_hot |
| worst of 20 mismatch samples, s11_max_db | -14.88 dB | -11.56 dB | |
| worst of 20 mismatch samples, s21_min_db | 13.83 dB | 11.19 dB | |

Before the retune, with the first drawing's coils (LG 295, LS 83 and LD 405 pH) on this core, S11 missed -10 dB at every corner (-9.00 dB at tt, -8.49 dB at fast_cold) and the gain at slow_hot was 10.02 dB (runs build/signoff/layout-sparam and layout-sparam-fast_cold during the redraw, not kept).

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
