Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it
and worked from the specification and the plan alone. Each finding below was
accepted and the plan was changed. The last column names the bench and the
figure that covers the case in ``signoff run signoff/lna.toml``. Figures that the
reviewers estimated by hand are replaced by simulated ones in the README.

A second review of the plan added case S1. It was found by reading, not by
simulation.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A pMOS bypass across Riso with its n-well on VDDA has only 0.1 to 0.2 V
       of overdrive at V(ref), and an nMOS gets 0.6 V, so the bypass barely
       conducts near VBE.
     - serious
     - Each bypass is an sg13_hv transmission gate with the pMOS in its own
       n-well tied to the ref-side terminal, sized at slow_cold.
     - ``wakeup.settle_ns`` (row wakeup) at every corner, and the gain and
       NF rows with the gates in place
   * - R2
     - Releasing the bypass injects channel charge into Q1's base, a step of up
       to 60 mV that decays through Riso and can push settling past 20 ns.
     - serious
     - The step was mostly the base still charging, so Cin went to 0.51 pF
       and the gates to 10 and 12 um. The step is printed and stays under
       2 mV at every corner on the extracted core.
     - ``wakeup.release_step_mv`` (printed) and ``wakeup.settle_ns`` at every
       corner
   * - R3
     - With EN low, IREF still flows through Riso and QR (about 0.5 mW), and the
       off row did not count it.
     - serious
     - An sg13_hv series switch blocks IREF while off. Every bench feeds IREF
       from a pMOS mirror on VDDA, so I(VDDA) carries it in both rows.
     - ``supply.idd_off_ua`` and ``supply.power_mw``, and the wakeup bench
       starting from a discharged ref node
   * - R4
     - With Q1's own Cpi alone the input Q is near 0.8 and IIP3 is near
       -15 dBm, below the -12 dBm row.
     - serious
     - About 120 fF of cap_cmim from Q1's base to its emitter (Cex), and the
       IIP3 estimate in the device sweep.
     - ``twotone.iip3_dbm`` (row iip3) at every corner
   * - R5
     - At slow_hot gain falls about 1.8 dB and the tank moves about 5% low, so
       the 26.5 GHz edge drops below 10 dB.
     - serious
     - LD tank centred about 2% above 25 GHz, typical targets of 15 dB at
       25 GHz and 13.5 dB at the band edges, design checked at slow_hot first.
     - ``sparam.s21_min_db`` (rows gain and gain_mismatch) at every corner
   * - R6
     - OpenSTA infers a clock-gating check on the EN AND gate and reports
       negative hold slack for any input delay under 2 ns.
     - serious
     - EN and RST_N are asynchronous. The SDC gives the gate's check and the
       clears a false path, each with its reason.
     - ``flow.hold_slack_ns`` (row logic_hold) from flow/run.sh with
       flow/lna_sequencer.sdc, worst over the kit's slow and fast corners
       with a 5% derate
   * - R7
     - A port or clock-tree buffer on CLK ahead of the gate toggles at 250 MHz
       while EN is low and draws 4 to 15 uA.
     - serious
     - The AND gate is CLK's only load (dont_touch, clock created on the
       port, the clock tree after the gate), and the supply bench simulates
       the routed netlist.
     - ``supply.idd_off_ua`` (row off_current) on the routed netlist, and
       ``flow.clk_loads`` printed by the flow bench
   * - R8
     - The noise budget left out LG's series loss and Riso's real share.
     - minor
     - Both terms are budgeted, and Cex lowers LG to about 0.4 nH.
     - ``noise.nf_db`` (rows noise_figure and noise_figure_typical)
   * - R9
     - With Vcas at 0.95 VDDA, VCE1 is 0.38 V at slow_cold, below the model's
       0.4 V.
     - minor
     - Vcas at 0.97 VDDA with the header drop under 5 mV.
     - ``sparam.vce1_v`` printed at every corner
   * - R10
     - QR runs at about twice Q1's VCE and self-heats, pulling Ic1 7 to 13%
       low.
     - minor
     - Budgeted, the mirror error printed at every corner, and a collector
       rppd on QR where it passes 5%.
     - ``sparam.mirror_error_pct`` printed at every corner
   * - S1
     - The wake-up row was measured at one EN phase, while the release moves
       with EN's phase against CLK. With COUNT = 3 it comes 6.1 ns after EN
       when EN rises late in CLK's high half and the gate's immediate edge is
       caught, and 11.9 ns after EN when EN rises just after a CLK edge and
       that edge is missed.
     - serious
     - The wakeup bench wakes the amplifier twice, at the earliest release
       (edge caught) and after CLK falls, and reports the worse settle time.
       Icarus always catches the immediate edge, so the missed edge is run in
       the supply bench, whose sequencer is made of kit cells. The release
       window is 6 to 12 ns after EN.
     - ``wakeup.settle_ns`` (row wakeup) and ``supply.settle_ns`` (project
       row wakeup_missed_edge) at every corner

Review of the first cut
-----------------------

The first cut was read as a design review, with a clean-clone CI run and a few
independent simulations, and the plan's Layout, Model and Sequencer parts were
read against it. Cases V1 to V9 came out of that. V4 to V7 and V9 belong to the
model and the sequencer's flow, which are not built yet, so their last column
gives the planned run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The twotone deck claimed an IM3 slope near 4 below -35 dBm per tone.
       An eight-level run at 0.25 ps with a 10 ns window gives 2.84 to 3.04
       from -55 to -35 dBm, so the claim was a step and window artefact, and
       the 5 ns window at 0.5 ps read IIP3 0.4 dB optimistic.
     - minor
     - Two levels inside the slope-3 range, the step and window shown
       converged to 0.2 dB, and both texts corrected.
     - ``twotone.iip3_dbm`` (row iip3) and the printed ``twotone.im3_slope``
       at every corner
   * - V2
     - S22 was -5.6 dB at tt and -3.2 dB at fast_cold across the band, so the
       output was not matched to 50 ohm.
     - serious
     - S22 printed, and Rout, Cout and LD retuned for it. On the extracted
       core the full -10 dB target and the gain row at slow_hot do not fit
       together, so S22 is -8.2 dB at tt and the target is listed in
       signoff/pending.
     - ``sparam.s22_max_db``, printed at every corner
   * - V3
     - Over 20 mismatch samples Ic1 / (8 IREF) spread from -12% to +15%,
       almost all from HBT mismatch between the single three-emitter replica
       and Q1.
     - minor
     - Spread and sigma printed; a two-device replica (N = 4) weighed against
       the spread it removes, and the choice recorded in the design notes.
     - ``sparam.mirror_error_pct`` over the samples of row gain_mismatch
   * - V4
     - The gated clock runs at 250 MHz while the amplifier amplifies, and its
       100th harmonic is 25.0 GHz.
     - minor
     - The datasheet tells the integrator that CLK may stop once READY is
       high, and the supply bench gives the power with CLK stopped.
     - ``supply.power_clk_stopped_mw``, printed beside ``supply.power_mw``,
       and the integration notes of doc/datasheet.md
   * - V5
     - A model composed from the extracted core's own four-port and the same
       inductor equations agrees to rounding whatever the core does, so
       model_agreement could not fail.
     - serious
     - The model is built from separately simulated blocks (Q1 and Q2 under
       ideal bias, the kit passives at drawn size, the inductors by equation).
     - ``model.s21_error_db`` (row model_agreement, met at every corner once
       the wiring became part of the model, W1, doc/model.md), and the planted
       fault cex_four_times, which moves the model's S21 and fails row
       input_match
   * - V6
     - ngspice refers ``.sp`` noise parameters to the circuit temperature,
       so F - 1 is scaled by 290 / T.
     - serious
     - The model converts with F = 1 + (F_T - 1) T / 290.
     - ``model.nf_25ghz_db`` at every corner, beside ``noise.nf_db`` in the
       README and doc/datasheet.md
   * - V7
     - Compression starts at Q2's base-collector junction, near -24 dBm of
       input at tt, but the plan scaled P1dB by the input transfer.
     - serious
     - P1dB from a power sweep at 25 GHz, scaled by the transfer to coll;
       IIP3 from Volterra kernels of Q1 and Q2 (W2).
     - ``model.p1db_25ghz_dbm`` from the model's sweep at every corner, and
       ``make model-check`` at 23.5, 25.0 and 26.5 GHz (doc/model.md: both
       laws hold at 26.5 GHz and miss at 23.5 GHz, listed in signoff/pending)
   * - V8
     - QR's ballast balances LS's series R only, while the emitter metal
       shared by Q1's current is never extracted; each 0.1 ohm moves Ic1 by
       about 2%.
     - serious
     - Equal emitter paths, the shared route's resistance (now 0.312 ohm)
       computed by the layout script, the ballast set to N times (LS's DC
       resistance plus that route) less QR's own route and return (W6), and
       the shared route simulated with the emitter route's inductance in
       circuits/lna_routes.spice.
     - ``sparam.mirror_error_pct`` on the extracted core, with the route
       resistance given in doc/layout.md
   * - V9
     - Routing buffers move the race between the gated clock and the release
       of the clears by 50 to 130 ps, so the missed-edge wake-up can turn into
       a caught edge and go untested.
     - serious
     - The supply bench fails unless READY comes more than 11 ns after EN, and
       EN's offset is moved until it does.
     - ``supply.ready_ns`` checked by the supply bench's measurement on the
       routed netlist (the run fails at 11 ns or less), and row
       wakeup_missed_edge

Review of the drawn core
------------------------

The drawn and extracted core, the model, the sequencer's flow and the datasheet
were read as a design review, with a clean-clone CI run, the mismatch run
repeated at slow_hot and sparam runs with ground and supply impedance added.
Cases W1 to W9 came out of that.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - The model left the drawn wiring out by definition, while LG and LD are
       tuned with it in place, so it could never agree within 1 dB.
     - serious
     - The extracted capacitance at the model's nodes is read from the
       extracted core like a drawn size and is part of the model. The model
       without it is printed as the wiring's cost.
     - ``model.s21_error_db`` (row model_agreement) at every corner,
       ``model.s21_error_unwired_db`` printed beside it, and the planted fault
       cex_four_times, which moves the model's figures (doc/model.md)
   * - W2
     - The model's IIP3 anchor was 3.5 dB off at slow_cold and its frequency
       law 1.9 dB off at 23.5 GHz, because both left out the second-order
       products mixing back at the tone spacing and near twice the carrier.
     - serious
     - A third-order Volterra expression of the degenerated input stage on
       the model's own small-signal network, with those products.
     - ``make model-check`` at tt, slow_cold and fast_hot against two-tones at
       23.5, 25.0 and 26.5 GHz, recorded in doc/model.md with its misses
   * - W3
     - Over 20 mismatch samples at slow_hot the worst S11 was -10.06 dB and
       the worst gain 10.45 dB, far too close to the limits.
     - serious
     - The real input sat near 30 ohm whatever LS did, so the input became an
       L section (Cpad at RFIN and LG), LS was cut for gain, and LD, Cout and
       Rout were retuned on the redrawn core.
     - Project rows input_match_mismatch and gain_mismatch_slow_hot (20
       samples at slow_hot), and rows input_match and gain at every corner
   * - W4
     - Q2's base reached ground only through the core's ring (about 5.4 ohm
       and 111 pH), which no bench saw. With it, mu fell to 0.37.
     - serious
     - A Metal4 VSS plane under the devices and routes, every RF return
       landing on it beside its device, and vcas fed from Ccas at three
       points on an 8 um strap. Every return is under 5 pH and 0.2 ohm, so
       none needed a port of its own.
     - The returns table of doc/layout.md, printed by ``make layout``, and the
       integration bench's rows at every corner
   * - W5
     - Route inductance was a flat 1 pH per um, and S11's margin was smaller
       than that estimate's error.
     - serious
     - Each route's inductance from its drawn width, length and height over
       the plane with the microstrip formulas of Hammerstad and Jensen,
       written to circuits/lna_routes.spice by the layout script.
     - ``make crossings`` corners with every route at 0.7 and 1.3 times its
       estimate (doc/crossings.md), and tests/test_layout_rules.py, which
       fails when the route file is stale
   * - W6
     - QR's ballast balanced LS's 25 GHz loss, not its DC resistance, and the
       ballast's own return was never counted.
     - serious
     - The coil model carries a DC resistance and a loss rising with
       frequency, the ballast's return is strapped to the plane, and every
       resistance of the balance is computed from the drawn shapes.
     - ``sparam.mirror_error_pct`` at every corner, and the balance tables of
       doc/layout.md from ``make layout``
   * - W7
     - The mid strap carried 2.13 mA per um on Metal2, over the kit's 2 mA
       per um.
     - serious
     - The strap was widened to 1.6 um of Metal1 under 1.6 um of Metal2.
     - ``make layout`` prints the density of every DC path above 1 mA against
       the kit's limit and stops above 80% (doc/layout.md)
   * - W8
     - The macro stated no ground or supply that it tolerates and had no
       decoupling, and LD's cold end is the tank's RF return.
     - serious
     - Cdec (3 pF) under the vdda pad with Cdamp (4.2 pF) and Rdamp
       (17.8 ohm) across it, and an integration section in the datasheet.
     - Project rows integration_stability and integration_gain on the
       integration bench at every corner
   * - W9
     - The layout script kept stale constants, a 10% trim threshold and
       typed-in route lengths.
     - minor
     - Every estimate is computed from the drawn shapes, and the threshold and
       constants are gone.
     - ``make layout`` output quoted in doc/layout.md, and
       tests/test_layout_rules.py

Review of the second stage's plan
---------------------------------

Cases X1 to X5 concern the second gain stage, which is now built on the
schematic behind the extracted core (circuits/lna_stage2.spice). Its rows run
in ``signoff run signoff/lna.toml`` in both modes.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - Current steering cannot meet NF, IIP3 and gain together in the default
       mode, because of its partition noise.
     - serious
     - All of Q3's current stays in the tank in both modes. The step comes
       from switching part of Q3's reactive degeneration (Y6).
     - Rows noise_figure_cascade, noise_figure_cascade_typical, iip3_cascade
       and gain_cascade in the default mode at every corner, and
       gain_high_gain
   * - X2
     - Stage 2's reactive input pulls S11 past the locked row through stage
       1's reverse transfer.
     - serious
     - An off-core interstage coil (XLi) with Cc2 matches Q3's input towards
       stage 1, and LG, LD, LD2 and Cpad are re-centred on the whole cascade.
     - ``sparam.s11_max_db`` on the cascade at every corner in both modes
       (rows input_match, input_match_high_gain) and the slow_hot mismatch
       rows input_match_mismatch (-11 dB) and gain_mismatch_slow_hot
   * - X3
     - Inductance shared by the two port returns makes the two-stage
       amplifier oscillate.
     - serious
     - The RF output returns on the macro's own VSS, only the input's return
       shares the package ground, and the datasheet forbids inductance shared
       by the two returns.
     - The integration bench, which returns the output on the macro's VSS:
       rows integration_stability, integration_gain,
       integration_gain_high_gain and integration_input_match at four feeds in
       both modes at every corner
   * - X4
     - A degeneration resistor large enough for IIP3 leaves the second
       cascode no headroom at slow_cold.
     - minor
     - The degeneration is reactive (off-core LS2a and LS2b), so Q3's emitter
       drops only a few mV, and vcas2 sits near 0.98 VDDA.
     - Row headroom_q3 (VCE3 at least 0.45 V at slow_cold); VCE3, and Q2's
       and Q4's VCB, printed by the sparam bench at every corner in both
       modes
   * - X5
     - CI time passes 30 minutes with every high-gain record in it.
     - minor
     - The high-gain two-tone is a make target with a recorded result
       (``make twotone-high-gain``, doc/high_gain.md), and the mode-change
       bench starts from the operating point without the sequencer.
     - CI's run time in the README

Review of the closed specification
----------------------------------

Cases Y1 to Y7 were found on the closed single-stage macro and in trials of
the second stage's plan.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Y1
     - With a stiff or 50 pH VDDA feed the macro's decoupling resonates with
       the feed and the ground inductance, and mu falls to -1.1 to -1.3.
     - serious
     - Each tank hangs from its own local node (vtank in the core, vtank2 in
       stage 2) behind an off-core feed coil, with local decoupling on the
       plane and a damping branch across it.
     - Rows integration_stability and integration_input_match at four feeds
       (stiff, 20 pH, 50 pH, 1 nH with 1 ohm) in both modes at every corner
   * - Y2
     - Only one planted circuit fault is still caught.
     - serious
     - routes_counted_twice stays as a listed miss. Stage 2 brings
       gain_switch_inverted, the gain switch gated by the HG shifter's
       inverted output.
     - ``[[fault]]`` gain_switch_inverted on the row gain_high_gain
       (sparam bench)
   * - Y3
     - The model's IIP3 misses the two-tones by 2.5 to 3.2 dB at 23.5 GHz,
       because the Volterra stage dropped each group's whole base current
       across rb.
     - serious
     - The inner voltages follow VBIC's own split: overlap capacitances at
       the outer terminals, cbep behind rbx only, the rest across rbi.
     - tests/test_model.py (inner voltages against a device drawn with its
       inner nodes), and ``make model-check`` recorded in doc/model.md
   * - Y4
     - A resistive supply repair fails again once stage 2's tank shares the
       supply node.
     - serious
     - Series feed coils with local decoupling instead, one for each tank,
       since with both tanks on one node the high-gain mode closed a loop
       through it.
     - Rows integration_stability at four feeds in both modes at every corner
   * - Y5
     - A resistive supply repair takes S11 past the row in the integration
       network.
     - serious
     - No resistance in the feed. The damping branches sit from each tank
       node to the plane, so no tank current crosses the pin.
     - Row integration_input_match at four feeds in both modes at every
       corner
   * - Y6
     - A shunt across the output tank cannot give a 10 dB step with S22
       matched in both modes.
     - serious
     - The step is made in Q3's transconductance by a capacitor-coupled
       sg13_hv switch across LS2b, so it carries no DC, and the output network
       is the same in both modes.
     - Rows output_match (S22 at tt in both modes) and gain_high_gain; the
       step is printed by the mode bench
   * - Y7
     - With the shunt, the default mode's degeneration caps the high-gain
       mode's gain, and a resistive interstage costs NF.
     - serious
     - Switched reactive degeneration and a reactive interstage (Cc2 and
       XLi), with no resistive termination at Q3's base.
     - Rows gain_cascade, noise_figure_cascade, iip3_cascade and
       gain_high_gain at every corner
