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
