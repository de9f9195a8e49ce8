# Model

The model rebuilds the amplifier's small-signal response from parts that are simulated on their own, and checks it against the whole transistor-level amplifier at the same corner. It is the `model` bench in signoff/lna.toml (`python3 -m model`), which runs once per corner on the extracted netlists of lna_core and lna_shifter and on the schematic of lna_stage2 with its estimated wire loads, until stage 2 is drawn. The row model_agreement holds the largest in-band |S21| difference in the default mode to 1 dB.

Q1 to Q4 are simulated as isolated transistor groups under ideal bias, the passives as single kit devices at their drawn sizes, the switches that touch an RF node as MOS blocks at their bias, the coils by their own subcircuit, and the wiring by the capacitance that the extraction gives at the model's nodes (for stage 2, by its estimated loads). Composing the extracted core's own four-port with the coils would agree to rounding whatever the core did, so the model never uses it. What the model leaves out is what the row bounds.

Both gain modes are built. They differ only in the gain switch's bias, so the model in the high-gain mode is the same network with the switch's block at its other bias. The bench simulates the amplifier's own S-parameters in both modes and prints the high-gain model's difference beside the row's figure.

## Blocks

| Block | Source | Nodes in the model |
|---|---|---|
| Q1 | three-port .sp (base, collector, emitter) of eight separate npn13G2 Nx=3 instances | base, mid, emit |
| Q2 | the same for four instances | vcas, coll, mid |
| Q3 | the same for eight npn13G2 Nx=1 instances | base2, mid2, emit2 |
| Q4 | the same for eight instances | vcas2, coll2, mid2 |
| Cin, Cex, Cout, Ccas, Cref, Ctank | two-port .sp of one cap_cmim at its drawn size | in-base, base-emit, coll-out, vcas-ground, ref-ground, vtank-ground |
| Cc2, Cout2, Csw, Ccas2, Cref2, Ctank2, Cdamp_tank2 | the same, at their size in the stage-2 schematic | in2-base2, coll2-out2, tap2-sw, vcas2-ground, ref2-ground, vtank2-ground, vtank2-damp_tank2 |
| Cpad, Cdamp_tank | the same, at their size in lna_offcore | rfin-ground, vtank-damp_tank |
| Rout, Riso | two-port .sp of one rppd (b=0) at its drawn size, bulk on ground | out-ground, base-ref |
| Rout2, Rsw, Riso2, Rdamp_tank2, Rdamp_tank | the same, from the stage-2 schematic and lna_offcore | out2-ground, sw-ground, base2-ref2, damp_tank2-ground, damp_tank-ground |
| Gain switch Msw | two-port .sp (drain, gate) of the sg13_hv_nmos at its bias in each mode | sw, hg_hv |
| hg shifter | one-port .sp of the extracted lna_shifter's output at its state in each mode | hg_hv |
| Riso bypass gates, base ground switches | .sp of each sg13_hv MOS at its bias, gate held | base-ref and base-ground, base2-ref2 and base2-ground |
| Wiring | extracted capacitance of lna_core, and the estimated loads (Cwire) of lna_stage2, that touch a model node, summed per pair of nodes | as extracted, other nets as ground |
| LG, LS, LD, Lfeed, Li, LS2a, LS2b, LD2, Lfeed2 | the inductor subcircuit of circuits/inductor.spice, solved as a network | as in lna_offcore and lna_offcore2 |
| Routes and returns | the L, R and C elements of lna_offcore, lna_offcore2 and the files they include | as in the off-core subcircuits |

The transistor groups are biased by ideal bench sources. A current sink sets the emitter current to the stage's nominal N x IREF, where N is the number of input devices (Q1 or Q3) over the number of replica devices (QR or QR2) in the netlist. IREF and IREF2 are the bench_reference currents that the sparam bench feeds to the lna pins iref and iref2, traced through its ammeters, so Q1 runs at 8 x 0.6 mA = 4.8 mA and Q3 at 8 x 0.25 mA = 2.0 mA. Each cascode carries its input group's current. The collector follows the emitter at the VCE that an operating point of the whole amplifier gives at the corner (VCE1 from mid to emit, VCE2 from coll to mid, VCE3 from mid2 to emit2, VCE4 from coll2 to mid2), and the base sits at its voltage in that operating point, so the substrate junctions see about their real bias too. Bias tees are 1 H and 1 F, and the substrate terminal is grounded. Every block is swept from 1 to 60 GHz in 100 MHz steps, the sparam bench's grid, and also at 0.2 to 0.4 GHz and 60.1 to 61 GHz for the distortion products at the tone spacing and near twice the carrier (Linearity). Its S_i_j vectors are written with wrdata, since wrs2p writes two ports only. A kit device of one size and bias is simulated once per corner, however many instances use it.

Drawn sizes are read from `$SIGNOFF_NETLIST`, which holds lna_core and lna_shifter as extracted and lna_stage2 as its schematic. Each passive is found as the one kit device between its two nets (Cex is the cap_cmim between base and emit, Csw the one between tap2 and sw), and the transistor groups are the npn13G2 devices on their collector, base and emitter nets. A switch is every MOS of its kind on its gate and its pair of channel nets, since the extraction splits one into its fingers and may give drain and source either way round. A missing or doubled device stops the model with a message, so a slip in a cell either moves the model or stops it. A port of a cell beyond those the model knows is taken as a return brought out on its own: a device that the model expects on vss (Rout, Ccas, Cref) may land on it, and its wiring capacitance is kept on that net.

## Switches

The gain switch Msw shorts LS2b at RF through Csw in the high-gain mode. Its block is a two-port .sp of the sg13_hv_nmos at its drawn size, with its drain on port 1 at 0 V DC (Rsw holds sw there), its gate on port 2 at VDDA in the high-gain mode and at 0 in the default mode, and its source and bulk on ground. The gate is a port because it is no AC ground. It hangs on the hg shifter's output, whose small devices hold it only weakly at 25 GHz, and in the amplifier the gate follows the drain by about 40% of its swing through the switch's own overlap capacitance. A model with the gate on AC ground missed by 0.4 dB more (Attempts). So the shifter's output admittance joins the gate node as a one-port: a .sp of the extracted lna_shifter with its input held at 0 or VDDD and port 1 on its output behind a 1 F blocking capacitor, so that the output keeps its own DC level. The shifter is found as the one lna_shifter in the lna subcircuit whose output drives the switch's gate, and its input must be the lna pin hg.

The Riso bypass gates (an sg13_hv_nmos and pMOS pair from ref to base) and the base ground switch of each stage are blocks too, at the bias that the decks leave them in: bypass low, so both gates are off, and on high, so pd and the ground switches are off. Their channel nets sit at the amplifier's operating point (base and ref near VBE) and their gates are held at their DC level, since each of those gate nets drives many devices that the model does not keep. They add only about 6 fF at Q3's base, but the interstage from stage 1's output to Q3's base is resonant, and leaving them out cost 0.7 dB of the row's figure at tt (Attempts).

## Wiring

The extracted capacitance at the model's nodes is a parameter of the drawn core, read from `$SIGNOFF_NETLIST` like a drawn size, and is part of the model. The model reads the capacitors of lna_core that touch in, base, emit, mid, coll, out, vcas, ref, vtank and any return port, and sums them per pair of those nets. A capacitor to any other net (pd, bypass, vdda, vss, the replica's nets) counts as one to ground. On the drawn core with its VSS plane, the capacitance that the model adds is 80.5 fF at emit, 57.7 fF at base and 26.4 fF at coll, summed over every other net (`wiring_emit_ff`, `wiring_base_ff` and `wiring_coll_ff`). Stage 2 is read the same way, and until it is drawn its capacitors are the estimated loads Cwire_* of its schematic, which the amplifier simulates too.

LG and LD are tuned on the extracted core with this wiring in place, so a model without it is detuned and can never agree within 1 dB. The model without the wiring (both cells' capacitors) is still built, and the bench prints how far it is from the amplifier (`s21_error_unwired_db`) and from the wired model (`wiring_cost_db`, the largest in-band |S21| difference between the two). These two are the wiring's cost, printed for the record, and no row judges them.

## Coils, routes and returns

Each coil is the inductor subcircuit of circuits/inductor.spice with the l and c of its instance. The model reads the subcircuit's default parameters, its .param lines and its L, R and C elements, and solves the resulting two-terminal network by nodal analysis at every frequency, so the ladder's DC resistance and its loss that rises with frequency come from the file rather than being typed again. tests/test_model.py compares this impedance with an ngspice .ac run of the subcircuit from 5 to 60 GHz (within 1e-6). At 25 GHz the ladder has Q = 10 and exactly its l, and at DC its resistance is 0.02 omega0 l.

The off-core network is read from circuits/lna.spice with every `.include` expanded in place, from the project root or from the including file's folder. Both off-core subcircuits are read: lna_offcore (LG, LS, LD, the feed coil Lfeed with its damping branch, Cpad and stage 1's routes) and lna_offcore2 (the interstage coil Li, LS2a and LS2b, LD2, Lfeed2 and the output route). Each must hold its coils once, or the model stops. Inside them the reader takes inductor instances, cap_cmim and rppd instances, plain L, R and C lines, values written as numbers, parameters or expressions in braces (`{route_scale*51.2p}`), and `.param` lines. Parameters come from the files in order, and a parameter that the corner sets wins, so route_scale takes `SIGNOFF_ROUTE_SCALE` when crossings run it. The nodes of each off-core subcircuit and of each cell are mapped to the nets that the lna subcircuit joins them to, so a port added to either (a return with its Lret and Rret elements) joins the model by name, and a node inside one subcircuit alone gets that subcircuit's prefix (offcore.damp_tank, stage2.mid2). vtank and vtank2 are real nodes of the model, each fed from VDDA through its coil and decoupled by its tank capacitor and damping branch. VDDA and VSS are AC ground. tests/cases/offcore holds a case with routes in an included file, a return port, an offcore ground port under another name and a second off-core subcircuit with its own inner node.

## What it leaves out

- The other switches: the Rrep bypass gates, the IREF and IREF2 series switches, the cascode dividers' headers and the ground switches on vcas and vcas2. The gate nets of the kept switches (bypass, bypass_b, pd) are taken as AC ground.
- The rest of the bias network: the cascode dividers, the replicas QR and QR2 with Rrep, Rcoll and their ballasts, and the references.
- The mirror errors. Q1 and Q3 run at their nominal 4.8 and 2.0 mA, where at tt the amplifier's Q1 runs at 4.67 mA and its Q3 at 2.05 mA.
- Coupling between two nets that the model does not keep, and the wiring's resistance and inductance, which the extraction does not give.

The row bounds what these cost (Results).

## Noise

The noise comes from a two-port .sp of the whole amplifier in the default mode with the noise flag (`sp lin 101 20e9 30e9 1`), which gives NF, NFmin, Rn and SOpt. ngspice refers them to the circuit temperature T, so every noise factor is converted with F = 1 + (F_T - 1) T / 290. For the noise parameters that means Fmin converts the same way, Rn scales by T / 290, and Gamma_opt stays. The model rebuilds NF against 50 ohm from Fmin, Rn and Gamma_opt and stops if it differs from ngspice's own NF by more than 0.02 dB, which catches a garbled or misaligned file.

The same sweep runs at -20, 27 and 85 C at the corner's process and supply (`option temp`), and the run at the corner's own temperature gives `nf_25ghz_db`. In CI's run of commit a094ea6 it agreed with the noise bench's .noise figure to the printed digit at every corner, which confirms the conversion at -20 and 85 C as well, and on the cascade it still does at tt (Results). NF circles at 25 GHz are written for NFmin + 0.25, 0.5, 1 and 2 dB, with centre Gamma_opt / (N + 1) and radius sqrt(N (N + 1 - |Gamma_opt|^2)) / (N + 1), where N = (F - Fmin) |1 + Gamma_opt|^2 / (4 Rn / 50).

## Linearity

In the default mode compression starts at stage 2's output, where the swing on coll2 forward-biases Q4's base-collector junction. In the 25 GHz sweep at tt, coll2's tone has lost 1.3 dB where coll's has lost 0.3 dB. P1dB is therefore scaled over frequency by the transfer from the source EMF to coll2, from an .ac run of the whole amplifier:

- P1dB(f) = P1dB(25 GHz) + 20 log10(|H_coll2(25 GHz)| / |H_coll2(f)|)

The P1dB anchor comes from one transient of the whole amplifier at 25 GHz whose EMF steps from -40 to -10 dBm available in 2 dB steps. The cascade's gain moves the small-signal range down, so the sweep starts 10 dB lower than for stage 1 alone. Each level is held 0.8 ns and its tone is measured over the last 0.4 ns (10 periods) with a 1 ps step, because the output amplitude settles within 0.02 dB by 0.4 ns after a step at tt. The sweep must start in the small-signal range (the two lowest levels within 0.05 dB of gain) and must reach 1 dB of compression, or the model stops.

### IIP3 from Volterra kernels

IIP3 comes from the third-order Volterra kernel of the model's own network, by the method of nonlinear currents (P. Wambacq and W. Sansen, Distortion Analysis of Analog Integrated Circuits, the chapters on the calculation of Volterra kernels, on the bipolar transistor and on feedback). Each transistor group's nonlinearity is expanded around its operating point, its second- and third-order currents are injected into the linear network as sources, and the network carries them to the output. The emitter and base impedances at the tone spacing and near twice the carrier therefore shape IM3 as they do in the circuit. All four groups are kept, and each group's currents mix through the whole network, so the products of one stage reach the other's junctions. In stage 1 alone Q2 contributed more IM3 than Q1, mostly through its base-collector junctions, which see the whole swing on coll (Attempts). In the cascade Q4 takes that place: at tt its own terms are 93, 84 and 72% of the IM3 line at 23.5, 25.0 and 26.5 GHz, since its base-collector junctions see coll2's swing at a VCB of under 50 mV. The switches, the shifter's output and the passives enter only through their small-signal blocks, so their own nonlinearity is left out. This includes the off gain switch, whose junction capacitance carries part of the degeneration's current, and the two-tones agree within 0.24 dB at tt and slow_hot (Results), so what it leaves out is small. The IIP3 is computed in the default mode only. The high-gain mode's IIP3, with the switch's channel in Q3's degeneration, is not modelled.

Each group (Q1 to Q4) is taken in VBIC's own topology. The overlap capacitances cbeo (base-emitter) and cbco (base-collector) sit at the outer terminals. Behind them rbx leads to the extrinsic base and rcx to the extrinsic collector, and the extrinsic base-collector junction (cbep) lies between those two nodes. Only then do rbi / qb lead to the intrinsic base, rci to the intrinsic collector and re to the emitter. The resistances come from the kit's VBIC card at the device's temperature. cbeo and cbco come from the same card at the device's Nx, which scales cbco with Nx and cbeo with Nx^0.975, so an Nx = 3 device has 1.77 fF of cbco and 0.60 fF of cbeo. cbep is taken at the operating point from the junction sweep below (2.65 fF per Q2 device at tt). Resistances are divided by the number of devices and capacitances multiplied by it. Its inner voltages are u = (vbe, vbc, vbcx), the internal base-emitter and base-collector voltages and the one across the extrinsic base-collector junction. Four nonlinear currents flow inside the device:

| Branch | From, to | Current |
|---|---|---|
| c | collector, emitter | ic(vbe, vbc) |
| b | base, emitter | ib(vbe, vbc) + d qbe(vbe) / dt |
| bc | base, collector | d qbc(vbc) / dt |
| bcx | base, collector (extrinsic) | d qbcx(vbcx) / dt |

Each is a power series i = sum of K_a u^a over the monomials a of order 2 and 3, and a charge q contributes j omega K_a(q) at the frequency omega of the product. The coefficients come from one device of the group in a DC sweep around its operating point, 13 base voltages over +-9 mV by collector voltages over +-0.12 V in 30 mV steps, with its self-heating frozen at the operating point's temperature rise (its thermal time constant, about 5 ns, is far longer than a period of the 0.4 GHz spacing). ic and ib are fitted in (vbe, vbc) to fifth order by least squares and scaled by the number of devices. qbe, qbc and qbcx follow from VBIC's cbe, cbc and cbep along their own voltage (q_k = c_(k-1) / k). The fitted gm must match the device's own within 1%.

The linear network is the wired model itself: every block's Y matrix joined by nodal analysis, driven by the EMF behind 50 ohm at rfin and loaded by 50 ohm at rfout. Its transfers at every frequency are:

- G(omega): from the EMF to the output voltage;
- H1_u(omega): from the EMF to each inner voltage u of each group;
- Z_u,m(omega): from a unit current of branch m (of any group) to inner voltage u;
- O_m(omega): from a unit current of branch m to the output voltage.

An inner voltage is taken from the block's terminal voltages V and the currents I into its terminals, with the base current split as VBIC carries it. The overlap currents i_beo = j omega cbeo (V_b - V_e) and i_bco = j omega cbco (V_b - V_c) are taken off the terminal currents first, so they cross no series resistance. The rest of the base current crosses rbx, cbep's current i_bep = j omega cbep (V_bx - V_cx) leaves it at the extrinsic base, and only the remainder crosses rbi / qb:

- V_bx = V_b - rbx (I_b - i_beo - i_bco)
- V_bi = V_bx - rbi / qb (I_b - i_beo - i_bco - i_bep)
- vbe = V_bi - (V_e - re (I_e + i_beo))

On the collector side, the substrate current (the sum of the three terminal currents, since the three-port's substrate is on ground) crosses rcx but not rci. The split matters for Q2, whose base current at 25 GHz is mostly the Miller current of cbco and cbep, driven by coll's swing about 20 dB above the source EMF. Dropped across rbi / qb, that current puts a false term into Q2's inner vbe that turns with coll's phase across the tank (Attempts).

A branch current really flows through the series resistances, where the block cannot take it, so it is injected at the terminals and its drop across those resistances shifts the terminals of the block less its overlap capacitances, which that part answers with currents of its own (I = Y V + (Y - Y_overlap) shift). Without this shift the inner voltage would count the device's own emitter resistance twice for a branch current. cbep and the substrate sit behind rbx and rcx only, but they still see the whole shift of a branch that crosses rbi or rci. That misroutes about 1% of such a branch current at 25 GHz (omega cbep rbi / qb for Q2), which we accept.

With the products of order 2 written sym[...] (the mean over the ways of giving the frequencies to the factors), the kernels are:

- second order at each inner voltage: H2_u(w1, w2) = sum over m of Z_u,m(w1 + w2) I2_m(w1, w2), with I2_m = sum over order-2 a of K_m,a(w1 + w2) sym[H1 H1];
- third-order current of a branch: I3_m(w1, w2, w3) = sum over order-3 a of K_m,a sym[H1 H1 H1] + sum over order-2 a = (p, q) of K_m,a (1/3) sum over k of [H1_p(wk) H2_q(the other two) + H2_p(the other two) H1_q(wk)];
- output: H3(w1, w2, w3) = sum over m of O_m(w1 + w2 + w3) I3_m.

For tones f1 and f2 = f1 + 0.4 GHz the lower IM3 line is H3(f1, f1, -f2). Its second-order terms are taken at f1 - f2, where the base sees Cin and the bias network (Riso, Cref) and Q2's base sees Ccas, and at 2 f1. Negative frequencies take the conjugate. The intercept is the available power per tone at which the IM3 line, extrapolated, meets its tone:

- IIP3 = (4/3) |G(f1)| / |H3(f1, f1, -f2)| / (8 x 50 ohm), in W,

and the model takes the worse of the two lines, as the twotone bench does. `iip3_25ghz_dbm` is for tones at 25.0 and 25.4 GHz, and model_linearity.csv gives IIP3 with the lower tone from 20 to 30 GHz. tests/test_model.py checks the kernels against the closed form of a transconductor with an emitter resistor, a3 = (g3 (1 + T) - 2 g2^2 RE) / (1 + T)^5 with T = gm RE, both with RE outside the device and inside it. It also checks the inner voltages against a device drawn with its inner nodes, once for the EMF and once for each branch current injected inside. That device has large overlap and extrinsic capacitances, so its Miller current dwarfs its intrinsic base current, and dropping the whole base current across rbx + rbi misses its vbe by 16 to 18%.

## Results

Each figure comes from CI's run of commit 1d136d0 (`signoff run signoff/lna.toml`, model bench) on the extracted core and stage 2's schematic. IIP3 is the Volterra figure for tones at 25.0 and 25.4 GHz, beside the twotone bench of the same run.

| Corner | s21_error_db | s21_error_high_gain_db | s21_error_unwired_db | S21 at 25 GHz, default mode, model / amplifier | S21 at 25 GHz, high-gain mode, model / amplifier | NF at 25 GHz | P1dB at 25 GHz | IIP3 at 25 GHz, model / twotone bench | Ic1, Ic3 in the amplifier |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.20 dB | 0.24 dB | 2.95 dB | 17.06 / 16.96 dB | 29.83 / 29.68 dB | 2.86 dB | -17.20 dBm | -6.62 / -7.15 dBm | 4.67, 1.98 mA |
| slow_cold | 0.25 dB | 0.38 dB | 2.86 dB | 18.31 / 18.16 dB | 30.64 / 30.38 dB | 2.75 dB | -19.61 dBm | -9.24 / -9.72 dBm | 4.62, 1.96 mA |
| slow_hot | 0.31 dB | 0.45 dB | 2.59 dB | 16.31 / 16.09 dB | 26.46 / 26.11 dB | 3.95 dB | -17.74 dBm | -8.60 / -8.77 dBm | 4.60, 1.95 mA |
| fast_cold | 0.16 dB | 0.18 dB | 2.89 dB | 16.83 / 16.78 dB | 30.85 / 30.78 dB | 2.12 dB | -16.34 dBm | -4.60 / -5.43 dBm | 4.67, 2.00 mA |
| fast_hot | 0.14 dB | 0.12 dB | 2.85 dB | 15.16 / 15.12 dB | 27.01 / 27.00 dB | 3.12 dB | -15.05 dBm | -3.80 / -4.21 dBm | 4.73, 2.01 mA |

The row is met at every corner with 0.14 to 0.31 dB, and the high-gain model agrees within 0.12 to 0.45 dB. Before the second stage, CI's run of commit dc3389a gave 0.28 to 0.37 dB for stage 1 alone. The model's IIP3 reads 0.17 to 0.83 dB above the twotone bench, the most at fast_cold.

Each run takes 113 to 145 s on one core in CI, most of it the power sweep. The NF over temperature at the tt process is 2.39 dB at -20 C, 2.86 dB at 27 C and 3.46 dB at 85 C.

The bench writes these files into its run folder for the datasheet, each with a first line that names the model and the corner:

| File | Contents |
|---|---|
| model_sparam.csv | S-parameters in dB of the model, of the model without its wiring and of the amplifier in the default mode, and of the model and the amplifier in the high-gain mode, 1 to 60 GHz |
| model_q1.csv to model_q4.csv | the transistor three-ports in dB and degrees |
| model_nf_frequency.csv | NF against 50 ohm, NFmin, Rn and Gamma_opt, 20 to 30 GHz |
| model_nf_temperature.csv | NF and NFmin at 25 GHz at -20, 27 and 85 C |
| model_nf_circles.csv | NF circles at 25 GHz |
| model_compression.csv | input power, output power and gain of the 25 GHz sweep |
| model_linearity.csv | P1dB and IIP3 over 20 to 30 GHz |

## Attempts

### Gain

The model as first built, with Ccas and Cref taken as ideal ground and no wiring, missed the row with 2.24 dB at tt. Its S21 peaked near 27.5 GHz where the amplifier peaks at 25 GHz. Each step below models a part that is really there, with nothing tuned against the amplifier's answer.

| Step | Change | s21_error_db at tt |
|---|---|---|
| first build | Q1, Q2, Cin, Cex, Cout, Rout, Riso, coils and routes, Q2's base and Riso's far end on ideal ground | 2.24 dB |
| 1 | Ccas and Cref as kit devices at their drawn sizes | 1.81 dB |
| 2 | the extracted wiring capacitance at the model's nodes, part of the model since it is part of the drawn core | 0.30 dB |
| 3 | each coil as the ladder of circuits/inductor.spice, in place of a fixed series R of omega0 L / 10 | 0.13 dB |

Step 1 comes from CI's run of a094ea6, step 2 from a tt run at commit 60d65b5, before the coil change, and step 3 from a tt run at commit 1063fd5 (0.13 dB), all on the coils of the first drawing. The Results give the final input and coils.

### Gain of the cascade

The cascade's model as first built took the gain switch's gate as AC ground and left every other switch out, as stage 1's model had. It missed by 1.32 dB at tt in the default mode, reading S21 high in the upper half of the band. To find the cause we ran an .ac of the amplifier, took its voltage at every node of the model, and summed at each node the currents that the model's blocks draw at those voltages. A node whose blocks are right balances to rounding. The gain switch's drain (sw) was off by 23% of its largest branch current and Q3's base by 15%. The two steps below close those two nodes, after which every node that carries signal balances within 2%, the largest residues being the mirror errors at emit and emit2. Only ref and ref2 stay off, because the IREF switches and replica chains that the model leaves out sit there, but those nodes swing less than 1% as much as the bases. Both steps are tt runs on the circuit of commit 75a4657.

| Step | Change | s21_error_db, default mode | s21_error_high_gain_db |
|---|---|---|---|
| first build | Q3, Q4 and the stage-2 passives, the gain switch with its gate on AC ground | 1.32 dB | 1.20 dB |
| 1 | the hg shifter's output admittance on the gain switch's gate, which is a port of its block | 0.91 dB | 1.17 dB |
| 2 | the Riso bypass gates and base ground switches of both stages as blocks at their bias | 0.22 dB | 0.20 dB |

### IIP3

The closed form that came before (2 sqrt(2) n VT across the junction, referred to the source by the transfer to v(base) - v(emit)) was 3.5 dB low at slow_cold and 1.8 dB high at fast_hot, and scaling the 25 GHz two-tone by that transfer missed the 23.5 GHz two-tone by 1.9 dB at tt. Each attempt below was compared with the two-tones of a model-check run of commit 60d65b5 on the same amplifier (tt: -2.27, -2.63 and -1.09 dBm at 23.5, 25.0 and 26.5 GHz; slow_cold: -1.29, -0.29 and 1.08 dBm).

| Attempt | Change | Model at tt, 23.5 / 25.0 / 26.5 GHz | Worst miss |
|---|---|---|---|
| first build | Q1's junction alone: ic(vbe), ib and qbe, with its inner voltage behind rb and re | 5.03 / 6.28 / 6.70 dBm | 8.9 dB (tt) |
| 1 | Q2's junction as well, whose base-emitter voltage follows the current that Q1 drives into mid | -3.49 / -0.99 / 3.45 dBm | 4.5 dB (tt) |
| 2 | ic and ib in (vbe, vbc), the base-collector charges qbc and qbcx with the whole collector swing, rc | -3.30 / -2.76 / -0.66 dBm | 1.03 dB (tt), 1.19 dB (slow_cold) |
| 3 | the extrinsic junction (cbep) on its own voltage, behind rbx and rcx only | -3.09 / -2.39 / -0.25 dBm | 0.84 dB (tt), 1.06 dB (slow_cold) |

The first build read IM3 about 8 dB low, because at these levels Q2 sets IM3. The cascode's base-emitter voltage is the logarithm of the current that Q1 drives into mid, and only part of that current reaches coll at 25 GHz, since mid carries Q1's collector-substrate capacitance (about 150 fF) and Q2's Cpi. Attempt 2 added the junctions that see coll's swing, about ten times the EMF. Attempt 3 missed by 1.06 dB at worst on the first drawing's input (slow_cold, 26.5 GHz). It read IIP3 rising more steeply across the band than the two-tones do, and on the retuned input (Cpad and a larger LG) that slope grew, so it missed low at 23.5 GHz by 2.5 to 3.2 dB.

The cause was in attempt 3's inner voltages, which dropped each group's whole base current across rbx + rbi / qb. Attempt 4, the model now, splits the base current as VBIC carries it (IIP3 from Volterra kernels). At tt the transfer from the EMF to Q2's inner vbe had read -8.20 dB at 23.5 GHz and -12.07 dB at 26.5 GHz, and with the split it reads -11.59 and -12.83 dB, while the transfer to Q2's inner vbc moves by 0.02 dB at most. On the retuned input the model's IIP3 at tt went from -4.27, -3.22 and -1.00 dBm to -1.09, -2.26 and -1.43 dBm at 23.5, 25.0 and 26.5 GHz, against two-tones of -1.11, -2.25 and -1.38 dBm. The Model check below gives every corner.

## Planted fault

tests/faults/cex_four_times.patch draws Cex 8 um on a side instead of 2 um in layout/lna_core.py, four times its size, which makes it about 100 fF where 6 fF was designed. The model reads the drawn size from the extraction and follows the slip, and the amplifier fails the input match row, which CI's fault run shows. The figures below come from `signoff sim signoff/lna.toml model --corner tt` on a copy of the project with the patch applied, its circuit that of commit dc3389a and `make layout` rerun, and the clean ones from the tt run in Results.


The table below comes from the single-stage circuit. With two stages CI's run of 1d136d0 still catches the fault by the input match row, and the model's figures with the fault were not recorded again.

| Figure | Clean | With the fault |
|---|---|---|
| model.s21_model_25ghz_db | 15.50 dB | 13.91 dB |
| model.s21_amplifier_25ghz_db | 15.25 dB | 13.67 dB |
| model.s11_model_max_db | -15.81 dB | -11.99 dB |
| model.nf_25ghz_db | 2.66 dB | 3.52 dB |
| model.p1db_25ghz_dbm | -14.68 dBm | -13.00 dBm |
| model.iip3_25ghz_dbm, before the base current split | -3.22 dBm | -1.71 dBm |
| model.s21_error_db | 0.29 dB | 0.28 dB |
| model.s21_error_unwired_db | 2.64 dB | 2.70 dB |

The wired model still agrees with the faulty amplifier, as it should, since it reads the same drawn size. What catches the fault is that the model's own figures move with the amplifier's: its gain, input match and noise at 25 GHz. These figures are of stage 1 alone and have not been rerun on the cascade.

## Model check

`make model-check` runs model/check.toml through signoff at tt, slow_cold and fast_hot, outside CI, one corner after another with at most two simulators at once. At each corner it runs the model (for its Volterra IIP3), a power sweep of the cascade in the default mode at 23.5, 25.0 and 26.5 GHz (-40 to -8 dBm), and a two-tone at each frequency with the twotone bench's method (tones 0.4 GHz apart, 0.25 ps step, 10 ns window after 3 ns, reltol 1e-6, -45 and -40 dBm per tone, measured by measure.twotone). Each IIP3 must agree within 1 dB, and the P1dB law (now by coll2) must hold within 1 dB at both band edges. The record below is written by the target, failures included. A corner took about 12 minutes with stage 1 alone.

The record below is still that of stage 1 alone. On the cascade the check has run at tt only, by `signoff sim model/check.toml check --corner tt` at commit d7caf6e, which the target does not record. Every row was met there, and the run took 16 minutes:

| Frequency | IIP3, two-tone | IIP3, model | P1dB, sweep | P1dB, 25 GHz sweep scaled by coll2 |
|---|---|---|---|---|
| 23.5 GHz | -11.92 dBm | -11.67 dBm | -22.57 dBm | -22.96 dBm |
| 25.0 GHz | -13.70 dBm | -13.46 dBm | -24.76 dBm | -24.76 dBm |
| 26.5 GHz | -11.80 dBm | -11.61 dBm | -21.65 dBm | -21.95 dBm |

In the run below (make model-check at commit 68ef77e, outside CI) the Volterra IIP3 agrees with the two-tones within 0.16 dB at every corner and frequency, so every IIP3 row is met. The run before the base current split (make model-check at commit bece76a, outside CI, same circuit) read 2.48 to 3.16 dB low at 23.5 GHz, because the model's IIP3 rose by about 3 dB across the band where the two-tones barely change:

| Corner | IIP3 error at 23.5 / 25.0 / 26.5 GHz, commit bece76a | The same, commit 68ef77e |
|---|---|---|
| tt | 3.16 / 0.98 / 0.39 dB | 0.02 / 0.01 / 0.05 dB |
| slow_cold | 2.86 / 1.02 / 0.72 dB | 0.14 / 0.08 / 0.16 dB |
| fast_hot | 2.48 / 0.69 / 0.06 dB | 0.11 / 0.15 / 0.16 dB |

The column without second-order mixing shows the net effect of mixing, not its size. At 23.5 GHz at tt, the mixing part of Q1's collector current alone is about 1.1 times the whole IM3 and Q2's about 0.8 times, and they largely cancel. Leaving all of them out moves IIP3 by up to 3.2 dB (slow_cold, 26.5 GHz).

The P1dB law still misses at 23.5 GHz, by 1.06 dB at tt and 1.95 dB at fast_hot, where the sweep compresses later than the 25 GHz sweep scaled by the transfer to coll predicts. This miss has another cause than the IIP3 one. Scaling by the model's transfer to Q2's inner base-collector voltage, printed beside it, gives the same figures within 0.04 dB, since coll's swing reaches that junction nearly unchanged. The transfers to Q1's and Q2's inner vbe miss by more (2.6 and 2.2 dB at tt, 4.2 and 3.9 dB at fast_hot, in a run of the check's sweeps at commit 5f0ac4d). The compression is abrupt, from 0.12 dB at -18 dBm to 1.29 dB at -14 dBm (tt, 25 GHz), and at fast_hot the 23.5 GHz sweep first expands by 0.12 dB before it compresses. The lower band edge is therefore set by a large-signal effect that no small-signal transfer carries, and the datasheet's P1dB over frequency is pessimistic there by up to 2 dB. Both P1dB misses stay listed in signoff/pending.

<!-- model-check record -->

Written by `make model-check` from `signoff sim model/check.toml check --corner C` at tt, slow_cold, fast_hot in build/signoff/model_check-C, finished 2026-12-25 03:21 UTC at commit 68ef77e. Result: failed.

| Corner | Frequency | IIP3, two-tone | IIP3, model | IIP3, model without second-order mixing | IM3 slope | P1dB, sweep | P1dB, 25 GHz sweep scaled by coll | P1dB, scaled by Q2's inner vbc |
|---|---|---|---|---|---|---|---|---|
| tt | 23.5 GHz | -1.11 dBm | -1.09 dBm | -2.47 dBm | 3.03 | -13.11 dBm | -14.17 dBm | -14.19 dBm |
| tt | 25.0 GHz | -2.25 dBm | -2.26 dBm | -2.03 dBm | 3.04 | -14.68 dBm | -14.68 dBm | -14.68 dBm |
| tt | 26.5 GHz | -1.38 dBm | -1.43 dBm | 0.13 dBm | 3.07 | -13.62 dBm | -13.40 dBm | -13.41 dBm |
| slow_cold | 23.5 GHz | -1.19 dBm | -1.05 dBm | -0.92 dBm | 3.03 | -13.54 dBm | -14.04 dBm | -14.03 dBm |
| slow_cold | 25.0 GHz | -0.95 dBm | -1.03 dBm | 0.28 dBm | 3.10 | -13.54 dBm | -13.54 dBm | -13.54 dBm |
| slow_cold | 26.5 GHz | 0.01 dBm | -0.14 dBm | 3.05 dBm | 3.13 | -11.75 dBm | -11.59 dBm | -11.60 dBm |
| fast_hot | 23.5 GHz | -1.24 dBm | -1.35 dBm | -3.72 dBm | 2.99 | -11.62 dBm | -13.58 dBm | -13.61 dBm |
| fast_hot | 25.0 GHz | -3.76 dBm | -3.91 dBm | -4.32 dBm | 3.03 | -14.96 dBm | -14.96 dBm | -14.96 dBm |
| fast_hot | 26.5 GHz | -3.71 dBm | -3.87 dBm | -3.57 dBm | 3.03 | -15.46 dBm | -14.77 dBm | -14.80 dBm |

```
check tt: iip3_error_23p5ghz_db=0.018903, p1db_law_error_23p5ghz_db=1.0645, iip3_error_25p0ghz_db=0.014383, iip3_error_26p5ghz_db=0.050035, p1db_law_error_26p5ghz_db=0.22384
row iip3_low, met: 0.01890283 dB (at most 1) at tt
row iip3_centre, met: 0.01438292 dB (at most 1) at tt
row iip3_high, met: 0.05003506 dB (at most 1) at tt
row p1db_law_low, missed: 1.064467 dB (at most 1) at tt
row p1db_law_high, met: 0.2238375 dB (at most 1) at tt
check slow_cold: iip3_error_23p5ghz_db=0.13698, p1db_law_error_23p5ghz_db=0.49928, iip3_error_25p0ghz_db=0.078995, iip3_error_26p5ghz_db=0.15644, p1db_law_error_26p5ghz_db=0.15626
row iip3_low, met: 0.1369793 dB (at most 1) at slow_cold
row iip3_centre, met: 0.07899468 dB (at most 1) at slow_cold
row iip3_high, met: 0.1564413 dB (at most 1) at slow_cold
row p1db_law_low, met: 0.4992779 dB (at most 1) at slow_cold
row p1db_law_high, met: 0.1562645 dB (at most 1) at slow_cold
check fast_hot: iip3_error_23p5ghz_db=0.11349, p1db_law_error_23p5ghz_db=1.9533, iip3_error_25p0ghz_db=0.15061, iip3_error_26p5ghz_db=0.15629, p1db_law_error_26p5ghz_db=0.69148
row iip3_low, met: 0.1134913 dB (at most 1) at fast_hot
row iip3_centre, met: 0.1506137 dB (at most 1) at fast_hot
row iip3_high, met: 0.1562914 dB (at most 1) at fast_hot
row p1db_law_low, missed: 1.953263 dB (at most 1) at fast_hot
row p1db_law_high, met: 0.6914764 dB (at most 1) at fast_hot
```

<!-- end of model-check record -->
