# Design notes

Failures met while building the amplifier and its benches, each with its cause and the fix that went in.

## wrs2p writes nothing after an S-parameter analysis

ngspice's `wrs2p` stopped with "No Rbase vector given" and wrote no Touchstone file. It takes the reference impedance from a vector named `Rbase`, which the `sp` analysis does not create. The sparam deck sets `.csparam Rbase=50`, which makes the vector.

## Newton error as large as the IM3 lines

With the default reltol of 1e-3 the solver's error in a two-tone transient sat at about -60 dBc, the same level as the IM3 lines. In the cubic test deck it moved IIP3 from -10.013 to -9.906 dBm against a closed-form -10.013 dBm. Two-tone decks run with reltol of 1e-6 or tighter, with vntol and abstol lowered to match.

## A cubic B-source gave no IM3

In a behavioural source, `v(in) ** 3` produced no cubic term (IM3 lines near -200 dBm). Writing the product out as `v(in) * v(in) * v(in)` gave the expected lines. This only touches the measurement test decks.

## A 5 ns record is a little short

A transient saved from `tstart` begins at the first step after it, so a run of exactly 5 ns of saved data holds 4.9997 ns and fails the window check. Decks save a margin beyond the 5 ns window.

## Bench mirror gave 0.26 mA instead of 0.6 mA

The first bench reference used 20/1 um sg13_hv pMOS devices. At 0.6 mA they needed more gate drive than VDDA offers, so the diode node went negative and the mirror delivered only 0.26 mA. Both mirror devices are now 300/1 um. The IREF series switch in the core went to 300 um for the same reason (an hv pMOS is about 12 kohm um), which keeps its drop near 0.1 V at slow_cold.

## A deck variable swallowed the file extension

In the twotone deck, ngspice read `$level.txt` as one variable name and the file name broke. Writing `{$level}.txt` fixed it.

## Numerical floor in the two-tone transient

Gear integration with a free time step and reltol 1e-4 left a floor near -82 dBm at the output and an IM3 slope of 4.5 dB/dB. The twotone deck now uses trapezoidal integration, a step held at 0.5 ps, reltol 1e-6 and 10 ns of settling before the window. Its IM3 lines agree within 1 dB with a run at 0.25 ps.

## IM3 slope outside 2.5 to 3.5 dB/dB

At -30 and -25 dBm per tone Q2's collector swing nears base-collector forward bias and the IM3 slope passes 4. Below -35 dBm the input's cubic terms nearly cancel and the slope again approaches 4. The bench takes -35 and -30 dBm per tone, where the slope is near 3 at every corner. A variant with a smaller Q2 and a 540 pH LD gave 15.4 dB at 25 GHz but pushed the fast_hot slope to 3.73, so it was dropped.

## mu sat at 1.00004 at low frequency

Below a few GHz Cout leaves the output port almost purely reactive, so mu sits at 1 within rounding. A 2 kohm rppd from the output to vss gives the port some loss and lifts mu_min to at least 1.047, for about 0.1 dB of gain.

## Mirror error of -6.9% at fast_cold

The first QR ballast was rsil, which spreads by 14% across process and falls further in the cold, while the LS model's resistance is fixed. The narrow first ballast also exceeded the rsil current density limit. The ballast is now rppd, and QR has a 400 ohm rppd in its collector so it runs at Q1's VCE (R10). The mirror error is within 2% at every corner.

## Cex of 120 fF costs too much noise

With the planned 120 fF, Ropt fell to about 9 ohm and NF50 rose by 0.7 to 1 dB. The device sweep takes a larger Q1 (24 emitters) whose own input capacitance covers most of the IIP3 need, and 30 fF of Cex.

## Cascode header drop

A header with under 5 mV of drop at slow_cold would need about 400 um of gate on pd. The header is 100 um and drops about 20 mV, and the divider ratio takes that in, so Vcas is 0.955 VDDA and VCE1 is 0.466 V at slow_cold.

## The kit's Verilog cells do not run in Icarus

Icarus 13 stops on the specify blocks of the kit's cell models ("ifnone with an edge-sensitive path"), even with `-gno-specify`. The d_cosim build defines BEHAVIOURAL_CELLS, which gives the one instantiated kit cell (the clock gate) a plain model. Synthesis still maps it to the Liberty cell.

## First level shifter too slow

A latch followed by two hv inverter stages took 1.1 to 1.9 ns into 0.3 pF, since each hv stage costs about 0.35 ns at 1.5 V. The output nMOS now takes its gate from the 1.2 V side and the output pMOS from the latch, which removes both stages.

## Slow power-up edge on pd

With about 0.7 pF of switch gates on pd, the output nMOS fought the pMOS until the latch flipped, which gave 1.25 ns at tt and 2.5 ns at slow_hot. XN4 is now 48 um against a 16 um XP4, and an in_buf inverter drives it, which brought the edge to 0.5 ns at tt and 1.07 ns at slow_cold. The core now loads pd with about 1 pF, so the slow-corner edge still sits near 1.1 ns.

## d_cosim's default delay

d_cosim adds 1 ns to every output by default, so `on` rose 1.07 ns after EN. The model now has `delay=100p`, which stands for the cells between the flip-flops and the outputs.

## Wakeup bench too slow

Three wake-ups over 214 ns took 4 min 42 s at tt, since the 25 GHz carrier sets the time step. The tone is now switched off between wake-ups and two phases are kept, which takes 2 min 10 s to 2 min 30 s a corner. A looser reltol of 1e-3 moved gain by 0.3 dB and settle time by 2 ns and was not used.

## Negative off current

Averaging the sampled supply currents gave -8 nA at tt, a residue of the clock edges, and -1.4 nA at slow_cold even with reltol 1e-5. The supply bench now integrates the supply charge on a bench capacitor, which the same integration method carries, so the clock's share cancels over whole periods and the result no longer depends on reltol.

## Supply bench slowed by the carrier

The missed-edge wake-up put a 25 GHz tone into the supply bench, whose sequencer is made of kit cells. With a 2 ps step limit over the whole 140 ns run it took 11.5 minutes at tt. The tone now starts 1 ns before EN and the step limit is 20 ps, which the truncation error control tightens by itself while the carrier runs. That took 5.7 minutes and moved the settle time by 0.02 ns and the gain by 0.02 dB.

## Output match held over 2 GHz only

LD's Q of 10 keeps the output tank's loaded Q near 5, so LD and Cout alone held S22 under -10 dB over about 2 GHz, and the best over the whole band at tt was -8.5 dB. Rout went from 2 kohm to 252 ohm to widen the match, at about 1.5 dB of gain. On the extracted core the full match and the gain row at slow_hot do not fit together (next notes), so S22 is tuned as far as the gain row allows.

## The release step was settling, not injection

At slow_cold the base was still 12 mV short of its final value when the bypass opened, so the 5.2 mV step was the rest of the charging. With the release moved to 60 ns (COUNT = 15) the step was 0.45 mV. Three attempts were recorded on the schematic (wakeup bench):

| Attempt | Change | Release step |
|---|---|---|
| 1 | gate halves resized (XMisoN 20 to 10 um, XMisoP up to 40 um) with Cin 0.5 pF | -5.7 to -6.5 mV at slow_hot, 1.2 to 2.0 mV at slow_cold |
| 2 | Cin 0.72 pF, Cref 0.76 pF | 3.19 mV at slow_hot, 1.97 mV at slow_cold |
| 3 | Riso and the Rrep units 1 kohm, XMisoP 15 um | near 0 at slow_hot, 3.5 to 4.2 mV at slow_cold from ringing on ref |

The dip at slow_hot comes from Riso's DC drop, which grows when the gate opens, so the base follows ref as ref climbs about 15 mV through Cref. The fix is Cin 0.51 pF with smaller gates (XMisoN 10 um, XMisoP 12 um, Rrep gates N times smaller), which leaves 1.8 mV at slow_hot and 1.6 mV at slow_cold on the schematic.

## Two-tone read 3 dB high

At -35 and -30 dBm per tone, with a 0.5 ps step and a 5 ns window, IIP3 read about 3 dB high (-0.48 dBm against -3.8 dBm at tt), because -30 dBm is already past the slope-3 range and the short window leaks. The bench now measures at -45 and -40 dBm with a 0.25 ps step and a 10 ns window. Halving the step and doubling the window moved the figure by less than 0.01 dB.

## Cex bought little IIP3

With Q1's own input capacitance, 30 fF of Cex gave only 0.3 dB of IIP3 and cost 0.4 dB of gain and 0.15 dB of NF. Cex is now 6 fF, the smallest MIM that meets MIM.a and MIM.f.

## DRC flagged every npn13G2 base contact

The kit's deck recognises the transistor by its TEXT labels ("npn13G2", "E") and its Metal2 emitter pin. With the PCell's labels stripped it reported 45 nSDB.e and 135 CntB.h1 errors. The layout script keeps every PCell text and pin and drops only the ntap's "well" label, which would name a net.

## Contacts too close at the ring corners

Abutting ptap PCells put contacts 0.16 um apart at the corners of the substrate ring (Cnt.b). The ring pieces now leave a 0.4 um gap and are joined on Metal1.

## Overlapping via arrays

The capacitors' vss stacks overlapped the ring's Via1 array (V1.a). Those stacks now start at Metal2.

## Latch-up spacing on the IREF switch

With one ntap at one end of XMiref's 25 um well, the farthest P+ area was 26 um away (LU.a). The well now has an ntap at each end.

## TopMetal1 at the MIM capacitors

Each cmim PCell insets its top plate by a different amount (0.13 to 0.4 um), which broke TopMetal1 spacing at Cout (TM1.b) and width at Cref (TM1.a). The out pad and the tabs now start inside the plate.

## Emitter route resistance

Vias dominate the shared emitter route. A first tree on Metal3 to Metal5 gave about 1 ohm shared by Q1's current, worth about 20% of Ic1. A flat TopMetal1 tree with large via stacks gives 0.31 ohm.

## Thick-oxide spacing

XMgnd1's thick-oxide rectangle came 0.7 um from the bypass group's, where TGO.e asks for 0.86 um. Its lower edge is trimmed.

## Shorts while moving the emitter tree

Moving the tree band 2 um lower shorted emit to rcoll on Metal3. One micrometre lower, with the base line 0.5 um lower, is clean. The control ports now sit relative to the devices, since fixed positions collided with resized gates.

## n-well around the shifter's ties

The first shifter failed NW.e1, which asks for 0.62 um of n-well around an n-well tie under ThickGateOx. The well now extends 0.7 um past each tie.

## Shielding hid close wide lines

In the layout rule script, KLayout's shielding let a wide line's own edge shield it from its neighbour, so two wide Metal2 lines 0.20 um apart gave no pair. Shielding is off, and the test case metal2_close covers it.

## Swing read -100% on a late output

The first swing measure took the difference between consecutive samples, so an output that switched late read -100%. It now measures the distance from the rail the output should have left, and a test checks that swapped outputs read 0%.

## Drawn core detuned the amplifier

The extracted core adds 24 fF from base to vss, 12 fF from base to emit and 13 fF on coll. With LD at 498 pH, tuned on the schematic, S21 fell to 8.9 dB at slow_hot, and the input's real part fell from about 38 to 29 ohm. A larger LS or more current did not raise it: with LS from 55 to 180 pH or IREF 0.75 mA the real part stayed at 27 to 32 ohm and the reactance moved instead. S11 is therefore held near -10.5 dB at its worst corner, and LG and LD were retuned on the extracted netlist (totals of 346, 115 and 444 pH with the routes). Rout at 410 or 600 ohm gave 0.35 to 0.55 dB more gain at slow_hot but cost 1.5 dB of S22, and Cout of 4.7 or 5.6 um was worse on both, so Rout and Cout stay.

## Route inductance not in the extracted netlist

Trimming LG and LS by the estimated route inductance without modelling the routes left the simulated circuit with 83 pH less than the silicon, and S11 fell from -10.5 to -9.0 dB at tt. The routes are now in circuits/lna.spice as inductors between each port and its coil, the coils carry the trimmed values, and the emitter route also carries the 0.305 ohm shared by Q1's devices.

## Mirror spread over mismatch

Over the 20 mismatch samples at tt (sparam bench, schematic) the single three-emitter replica gives a mirror error from -12.1% to +14.5% (sigma 7.34%), with the in-band gain from 13.10 to 14.45 dB (sigma 0.32 dB). A two-device replica (QR = 2 x Nx = 3, N = 4, IREF 1.2 mA, Rrep of four units, ballast halved), simulated on a copy of the circuits, gives -10.0% to +12.3% (sigma 6.26%) and gain from 13.10 to 14.36 dB (sigma 0.31 dB), for 0.9 mW more on chip. A 10% change of IREF moves the gain by 0.24 dB and IIP3 by 0.18 dB. The two-device replica removes about 15% of the spread and leaves the worst sample's gain where it was, so the design keeps the single replica (N = 8).

## Extracted benches run slower

signoff simulates an extracted MOS finger by finger, so the drawn core and the two shifters bring about 150 MOS devices into a bench where the schematic had about 30. Alone at tt the wakeup bench went from 119 s on the schematic to 313 s on the extracted netlists, the twotone bench from 93 to 270 s and the supply bench from 252 to 370 s. The wakeup bench's fixed 2 ps step limit spent much of the run on the power-down stretches with the tone gated off, so its limit is now 20 ps (the truncation error control keeps the step under 5 ps while the carrier runs), and the tone and the record now start 1 ns before EN and end 31.3 ns after it. That brought it to 223 s against 87 s on the schematic with every figure unchanged within 0.002 dB and 0.002 ns. The rest of the difference is the per-step cost of the extra devices, and the whole CI run stays under 30 minutes. A 0.5 ps step in the twotone bench left a numerical floor over the IM3 lines, so it stays at 0.25 ps.

## READY unknown until the first wake-up

The sequencer's flops clear on a falling edge of clear_n. With EN and RST_N low from time zero there is no such edge in simulation, so READY stayed X until the first wake-up, while a silicon flop with its clear held low is cleared and bypass stays low anyway. The logic benches therefore start every input at X and drive it known after 1 ns, and the reset test runs the order X, Z, then known.

## READY window too wide in the first logic bench

The first self-checking bench accepted READY anywhere from N - 1 to N clock periods after EN. A caught racing edge is an extra edge off the CLK grid, so READY can come as early as N - 2 periods plus 2 ns, and the window both passed wrong counts and failed right ones. The bench now checks the exact edge, the Nth rising CLK edge after the release, or one edge earlier when the racing edge was caught.

## Icarus pads the strings of a conditional

A conditional between two strings of different lengths is padded with spaces in Icarus, so one failure message came out garbled. The bench uses separate statements there.

## Clock gate left off the supply grid

dont_touch on clock_gate made the power grid's global connect skip its VDD and VSS pins (ODB-0383). The mark is lifted before the grid is built and set again after it, and the flow's report fails on any cell with an unconnected supply pin, which was checked on a design saved before the grid step.

## Core too small for the power grid

At 20% utilization the sequencer's core was 49 um wide, too narrow for the stock grid's TopMetal straps (PDN-0185). The die is now a fixed 100 x 100 um with a 65 um core.

## SDC endpoints the timer rejected

OpenSTA rejects the gate's enable pin as the end of a false path, because a gating check ends at the cell, so the path goes to the cell. all_registers has no -clear_pins option, and -async_pins selects the clears.

## Routed netlist to SPICE

The flow's netlist lists ports alphabetically, Yosys names such as `_00_` turned into the node 00, which reads like ground, and the clock tree's dummy-load inverter has an unconnected output. The converter now takes the port order from the command line, never starts a node name with a digit, and lets an output found in the Liberty file float. The flow's Verilog also drops every cell without signal pins, so only fillers are placed and the flow script compares the SPICE netlist's cell count with the routed design's.

## Output buffers doubled in the supply bench

The routed sequencer buffers its own outputs, so the supply bench's three output buffers would have put two kit buffers in series on on, bypass and READY. They were removed from the bench.

## Model far from the transistors

The model as first built, with Q2's base and Riso's far end on ideal ground, read the in-band S21 2.24 dB away from the amplifier at tt, with its peak near 27.5 GHz. Ccas and Cref as kit devices at their drawn sizes brought it to 1.81 dB. The rest was the drawn core's wiring capacitance, which that model left out by definition, although LG and LD were tuned with it in place: with the extracted capacitance at the model's nodes added, the same blocks agreed within 0.36 dB. The wiring at the model's nodes is now read from the extracted netlist like a drawn size and is part of the model, and the model without it is printed as the wiring's cost (doc/model.md).

## A 4 um Cex failed no row

The planted Cex fault first drew Cex at 4 um on a side (24 fF), which moved S11 too little to fail any row at any corner, so the fault draws 8 um (about 100 fF). Swapping Cex and Cout in the size table disconnected Cout from coll and the operating point failed, which is a crash and not a catch, so that slip was not used.

## ngspice control loops in the model's decks

In a control loop, `foreach temp` breaks `option temp`, and `$var.txt` reads `.txt` as part of the variable's name. The decks loop over `celsius` and write `{$celsius}`. `.sp` needs at least two ports, so each resistor is a two-port with its far end grounded. Linear interpolation at 40 points a period read the tone 0.2% low, so the power sweep's measure uses a cubic spline.

## A solid Metal4 plane broke the slit rule

The first VSS plane was one Metal4 sheet, and the kit's DRC deck asks for slits in any metal wider than 30 um (Slt.c.M4). The plane now carries 3 um holes on an 18 um grid, and the layout script adds more wherever the deck's own sizing test still finds a solid 30 um square. An earlier check with gdstk's negative offset missed such squares on polygons with holes, so it passed while DRC failed; the script now uses the same sizing test as the deck.

## Stacks that ended on their own TopMetal1 pad

The vss pads' stacks carried Metal5's enclosure only and failed TopVia1 enclosure (TV1.d). The TopMetal1 under each pad is drawn 0.5 um wider and the pads are 8 um square.

## Metal3 on the mid strap cost gain

Metal3 added over the mid strap to cut its current density sat 0.55 um under the plane, put about 10 fF on mid and took core_gain at slow_hot to 9.99 dB. It was dropped. 1.6 um of Metal1 under 1.6 um of Metal2 keeps the strap at 57% of the Metal1 limit.

## Ballast narrower than its contacts allow

With LS's DC resistance in place of its 25 GHz loss the ballast falls to about 3 to 4 ohm, below what a 20 um wide rppd can reach, since its contacts alone are 70 ohm um / w. The ballast is one wide unit at the shortest body the kit allows, and the layout script solves its width and stops when XRbal in the schematic differs.

## The plane pulled the input and the tank low

The plane under the emitter tree nearly doubled emit's capacitance and added 7 to 40 fF to base, mid, coll and vcas, while the route estimates fell by 60 to 75% against the flat 1 pH per um. With the first drawing's coils S11 missed -10 dB at every corner (-8.49 dB at fast_cold), and putting back the old tuned totals less the new routes cost 1.5 dB of gain at slow_hot. The coils were retuned on the redrawn core (next note).

## More LS did not raise the real input

On the extracted core the input's real part sat near 29 ohm at every corner, which limits S11 to about -11.5 dB however well the reactance is tuned out. Raising LS from 83 to 150 pH lowered the real part at 25 GHz and added negative reactance, because Q1's current gain has turned well past -90 degrees there, so the term that LS feeds back is mostly reactive. The fix is an L section: Cpad (cap_cmim 8.4 um, 0.11 pF) at RFIN with a larger LG (405 pH) lifts the 30 ohm to 50 ohm. LS was then cut to 60 pH, which gains about 1 dB, and LD, Cout and Rout were set for the lowest in-band gain over the corners. S22 pays for it (-6.0 dB at tt).

## Stability needs a soft VDDA feed

With the VDDA feed made ideal against the package ground, the core's decoupling is shorted out and LD's RF current returns through the 20 pH that the input shares, so mu falls to -1.1 to -1.2 near 18 GHz (integration deck at tt and slow_hot with the feed set to 1 mohm and 1 fH, runs not kept). With 0.1 nH and 0.1 ohm, mu is 0.62 at fast_cold; with either 1 ohm or 1 nH it stays at 1.31 or above. Without any decoupling in the core the gain in the integration network fell to about 0 dB, since LD's cold end then returns through the 1 nH feed. The datasheet states the feed that the macro needs.

## The model's IIP3 needs the cascode

A Volterra model of Q1's junction alone read IIP3 5 to 9 dB too high. At these levels Q2 sets the third-order product, since mid carries about 150 fF and Q2's base-collector junctions see the whole swing on coll. The model now takes the kernels of both devices.

## Nonlinear current injected at the wrong terminals

Injecting each junction's nonlinear current at the device's terminals, without its drop across the emitter and base resistances, counted re twice and gave -6.8 dBm at 23.5 GHz with Q1 and Q2. The block's terminals are now shifted by that drop, which was checked against the closed form of a degenerated transconductor.

## The extrinsic base-collector junction

With the collector held, the kernels of Q1's group matched a transient two-tone within 0.3 dB, but with the collector swinging into 50 ohm they were 3.5 dB optimistic. VBIC's extrinsic base-collector junction (cbep, larger than cbc) had been left out. With it, and on its own voltage between the extrinsic base and the collector, the gap came down to about 0.7 dB. Freezing self-heating changed nothing.

## Coil loss in the model

The model's coils kept R = omega L / 10 after the coil subcircuit gained its DC resistance and rising loss, which cost 0.3 dB of agreement at tt. The model now solves the ladder of circuits/inductor.spice from that file. ngspice writes a single point for `sp lin 2`, so the model's low-frequency sweep uses three points.

## route_scale in the model

The model reads lna_offcore with its includes, and the route file scales every estimate by route_scale. Its default of 1 lives in circuits/route_scale.spice, which the benches include through signoff's [spice] list, never lna.spice, since a later .param would override the value that a crossing corner sets. The model reads that file for the default and the corner's SIGNOFF_ROUTE_SCALE over it. Cpad, the first kit device beside the coils, is simulated at its drawn size like the core's passives.

## A planted fault that the margins now cover

routes_counted_twice keeps the coils at their tuned totals while the routes are modelled beside them. With the flat 1 pH per um estimate that added 51, 32 and 39 pH and failed the gain row at slow_hot. With the estimates from the drawn shapes over the plane it adds 15, 7.5 and 17 pH, the gain at slow_hot stays at 10.96 dB and S11 at -11.72 dB, so no row fails. The fault stays in and is listed in signoff/pending as not caught.

## A fault patch that lost its header

The Cex fault patch was regenerated after the retune by a command that read the old patch's first lines while writing the new one, which left it without its first lines, and signoff refused it because a planted patch must say that it is a deliberate test bug. The header was restored from the previous version.

## The gain switch's off-capacitance

An sg13_hv nMOS of 100 um with 1.5 V on its gate is 24 ohm with 38 fF off (sg13_lv would be 4.8 ohm and 64 fF, but its gate would sit at VDDA). With a 400 um switch across 300 to 400 pH of LS2b, the switch's off-capacitance through Csw resonated with LS2b just above the band in the default mode, so the default gain rose and fell by 6 to 8 dB with LS2b and the corners. LS2b went to about 200 pH, which puts that resonance well above the band, and the switch to 570 um, which leaves about 5 ohm with LS2a (18 pH) in the high-gain mode.

## Stage 2's input is nearly a capacitor

Through Cc2, Q3's base looked like 28 - j158 ohm in the default mode and 13 - j105 ohm in the high-gain mode (stage 2 alone at tt), so stage 1 delivered most of its power into Rout and the cascade's S11 moved with the interstage phase. An off-core interstage coil (XLi, about 0.6 nH) between the core's out port and Cc2 cancels most of that reactance. It raised the cascade's gain by 3 to 6 dB, which was then spent on a lower-Q tank at coll2 (Rtank2) for flatness over the corners.

## Both tanks on one supply node

With LD and LD2 both hanging from one vtank node behind one feed coil and 6 pF, S22 at tt was -9.2 dB in the default mode and -7.2 dB in the high-gain mode, while stage 2 alone gave the same S22 in both modes. The 6 pF (about 1 ohm at 25 GHz) coupled the two tanks, and the high-gain mode closed a loop through it. With each tank on its own node, feed coil and decoupling, S22 came back to within 0.2 dB between the modes.

## The feed coil's resonance with the tank decoupling

With 200 pH feeding 6 pF, the integration bench gave mu of -1.34 at 4 to 6 GHz for every feed from stiff to 50 pH, in both modes. The coil and the decoupling form a parallel resonance that nothing damps once the pin is stiff, and Cdamp with Rdamp on the pin side is shorted out by then. A damping branch across each tank's decoupling (6 pF in series with about 11 ohm of rppd, near sqrt(Lfeed / Ctank) for 400 pH and 3 pF; for the 600 pH feed coils that square root is 14 ohm) brought mu back to 1.28 or more at every feed. The feed coils then went from 200 to 600 pH, because with 200 pH the high-gain mode's S11 in the integration network was -10.4 dB at tt with a stiff feed, where part of the tank current still returned through the pin, and with 400 pH it was -9.8 dB at fast_cold (-10.8 dB with 600 pH).

## The corners' resonances move apart

The cascade's three resonators (LD, XLi with Q3's input, LD2) all sit on kit capacitors and HBT capacitances, so the response peaks near 24 GHz at slow_hot and near 26.5 GHz at fast_cold. A tuning at tt alone left 9 dB of gain at 26.5 GHz at slow_hot. The coils were tuned with a Nelder-Mead search over the five corners and both modes at once on the band's S-parameters, with penalties for the gain rows, S11 (-12.5 dB at slow_hot for the mismatch row, -11.8 dB elsewhere) and S22 at tt. The search scripts were scratch work and are not kept, and every figure was then taken from the project's own benches.

## The model dropped Q2's Miller current across rbi

The Volterra stage dropped each group's whole base current across rbx + rbi / qb. In VBIC the overlap capacitances sit at the outer terminals and cbep behind rbx only, and Q2's base current at 25 GHz is mostly the Miller current of cbco and cbep. Dropped across rbi, it put a false term into Q2's inner vbe that turned with coll's phase across the tank, so the model's IIP3 read 2.5 to 3.2 dB low at 23.5 GHz. With the currents split as VBIC carries them, the nine points of `make model-check` agree within 0.16 dB (doc/model.md).

## Gear integration reads the high-gain tone high

In the mode bench, Gear integration at its default step read the high-gain mode's 25 GHz tone 0.37 dB above the S-parameter gain. The trapezoidal rule with the step held at 1 ps is within 0.07 dB and no slower, so the mode bench uses it.

## The gain switch's gate is not an AC ground

The HG shifter's output devices hold Msw's gate only weakly, so at 25 GHz the gate follows the drain by about 40%. A model that took the gate as an AC ground was 1.32 dB off at tt. The gate is a port of the switch's block in the model, loaded by a one-port of the shifter's output.

## Small devices at Q3's base move the resonant interstage

About 6 fF of bypass gates and ground switch at Q3's base moved the cascade's S21 by 0.7 dB near 26.5 GHz, because Li, Cc2 and Q3's input resonate in band. Stage 1 alone tolerated the same devices left out of the model. They are now blocks at their bias in the model.

## A singular matrix in stage 2's replica chain

At slow_hot the operating point meets a singular matrix at a node of the Rrep2 chain in its first iteration, and ngspice's gmin stepping then converges. The model accepts a run with that warning only when a completed gmin stepping follows it.

## The core alone detuned by the cascade's LD

Tuned for the cascade alone, LD went to 330 pH, and the core bench (the core with its own coils into 50 ohm, the row core_gain of the core's configuration) fell to 9.22 dB at fast_hot, since its response then peaked above the band. LD was held at 352 pH, where the core alone gives 10.68 dB, and stage 2's coils, LG and Cc2 were tuned again around it. That cost about 0.2 dB of S11 at slow_hot and fast_cold, which the feed coils' move to 600 pH won back in the integration network.
