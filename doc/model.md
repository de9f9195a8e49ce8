# Model

The model rebuilds the amplifier's small-signal response from parts that are simulated on their own, and checks it against the whole transistor-level amplifier at the same corner. It is the `model` bench in signoff/lna.toml (`python3 -m model`), which runs once per corner on the extracted netlists of lna_core and lna_shifter. The row model_agreement holds the largest in-band |S21| difference to 1 dB.

Q1 and Q2 are simulated as isolated transistor groups under ideal bias, the passives as single kit devices, and the coils come from their equations. Composing the extracted core's own four-port with the coils would agree to rounding whatever the core did, so the model never uses it. What the model leaves out is what the row bounds.

## Blocks

| Block | Source | Nodes in the model |
|---|---|---|
| Q1 | three-port .sp (base, collector, emitter) of eight separate npn13G2 Nx=3 instances | base, mid, emit |
| Q2 | the same for four instances | vcas, coll, mid |
| Cin, Cex, Cout, Ccas, Cref | two-port .sp of one cap_cmim at its drawn size | in-base, base-emit, coll-out, vcas-ground, ref-ground |
| Rout, Riso | two-port .sp of one rppd (b=0) at its drawn size, bulk on ground | out-ground, base-ref |
| LG, LS, LD | equations, below | as in lna_offcore |
| Route models | series L and R from lna_offcore | as in lna_offcore |
| Wiring, second model only | extracted capacitance that touches a model node, summed per pair of nodes | as extracted, other nets as ground |

The transistor groups are biased by ideal bench sources. A current sink sets the emitter current to the design's nominal N x IREF, where N is the number of Q1 devices over the number of replica devices in the extraction and IREF is `iref_nominal` in the bench reference (8 x 0.6 mA = 4.8 mA). Q2 carries the same current. The collector follows the emitter at the VCE that an operating point of the whole amplifier gives at the corner (VCE1 from mid to emit, VCE2 from coll to mid), and the base sits at its voltage in that operating point, so the substrate junctions see about their real bias too. Bias tees are 1 H and 1 F, and the substrate terminal is grounded. Every block is swept from 1 to 60 GHz in 100 MHz steps, the same grid as the sparam bench, and its S_i_j vectors are written with wrdata (wrs2p writes two ports only).

Drawn sizes are read from `$SIGNOFF_NETLIST`. Each passive is found as the one kit device between its two nets (Cex is the cap_cmim between base and emit), and the transistor groups are the npn13G2 devices on their collector, base and emitter nets. A missing or doubled device stops the model with a message, so a slip in the drawn core either moves the model or stops it.

Each coil is L in series with R = 2 pi 25 GHz L / 10, with its terminal capacitance C across both ends, as in circuits/inductor.spice. L comes from the XLG, XLS and XLD lines of lna_offcore in circuits/lna.spice and C from the subcircuit's default, so the values stand in one place.

The route models (51 pH at the input, 32 pH and 0.305 ohm at the emitter, 39 pH at coll and 60 pH at the output) are part of the model. They are lumped estimates of inductance that the extraction cannot see, not extracted wiring, and each coil is drawn smaller than its tuned total by that estimate. Without them LG, LS and LD would lack 15, 28 and 9% of their tuned totals, and the row would measure how the design splits each total between coil and route rather than what the drawn core costs.

The blocks are joined by node name in an skrf Circuit with 50 ohm ports at rfin and rfout. VDDA and VSS are ac ground. A node that reaches only one block stops the model, so a misspelt node cannot leave a port open.

## What it leaves out

- The wiring: every extracted capacitance of the drawn core.
- The switches: both bypass transmission gates, the base ground switches and the IREF series switch.
- The rest of the bias network: the cascode divider and its header, the replica QR with Rrep, Rcoll and its ballast, and the reference.
- The mirror error. Q1 and Q2 run at the nominal 4.8 mA, where the amplifier runs at 4.62 to 4.69 mA.

The row therefore bounds what these cost, and it is missed: 1.81 dB at tt and 2.76 dB at slow_hot, its worst corner. The bench also builds a second model with the extracted wiring capacitance that touches the model's nodes (`s21_error_wired_db`, other nets taken as ground), which agrees within 0.36 dB at tt. So most of the difference is the wiring. LG and LD were tuned on the extracted core with that wiring in place (doc/design_notes.md), so the model without it peaks at 27.2 GHz where the amplifier peaks at 24.9 GHz. It reads 1.81 dB low at 23.5 GHz and 1.60 dB high at 26.5 GHz (tt). The second model is printed to show this and judges nothing.

## Noise

The noise comes from a two-port .sp of the whole amplifier with the noise flag (`sp lin 101 20e9 30e9 1`), which gives NF, NFmin, Rn and SOpt. ngspice refers them to the circuit temperature T, so every noise factor is converted with F = 1 + (F_T - 1) T / 290. For the noise parameters that means Fmin converts the same way, Rn scales by T / 290, and Gamma_opt stays. The model rebuilds NF against 50 ohm from Fmin, Rn and Gamma_opt and stops if it differs from ngspice's own NF by more than 0.02 dB, which catches a garbled or misaligned file.

The same sweep runs at -20, 27 and 85 C at the corner's process and supply (`option temp`), and the run at the corner's own temperature gives `nf_25ghz_db`. It agrees with the noise bench's .noise figure to the printed digit at every corner (table below), which confirms the conversion at -20 and 85 C as well. NF circles at 25 GHz are written for NFmin + 0.25, 0.5, 1 and 2 dB, with centre Gamma_opt / (N + 1) and radius sqrt(N (N + 1 - |Gamma_opt|^2)) / (N + 1), where N = (F - Fmin) |1 + Gamma_opt|^2 / (4 Rn / 50).

## Linearity

Compression starts at the output, where the swing on coll forward-biases Q2's base-collector junction, while IM3 at low levels comes from Q1's base-emitter junction. The two are therefore scaled over frequency by different transfers, both from an .ac run of the whole amplifier from the source EMF behind 50 ohm:

- P1dB(f) = P1dB(25 GHz) + 20 log10(|H_coll(25 GHz)| / |H_coll(f)|)
- IIP3(f) = 2 sqrt(2) n VT / |H_be(f)| as an EMF, converted to available power into 50 ohm

The P1dB anchor comes from one transient of the whole amplifier at 25 GHz whose EMF steps from -30 to -8 dBm available in 2 dB steps. Each level is held 0.8 ns and its tone is measured over the last 0.4 ns (10 periods) with a 1 ps step, because the output amplitude settles within 0.4 ns of a step at tt. The sweep must start in the small-signal range (the two lowest levels within 0.05 dB of gain) and must reach 1 dB of compression, or the model stops. At tt the sweep's small-signal gain is 14.41 dB against 14.54 dB from .sp, and P1dB is -15.3 dBm.

The IIP3 anchor is closed-form, because the twotone bench takes about 270 s on the extracted netlists, which the model's time budget cannot carry. An exponential junction reaches its third-order intercept at a tone amplitude of 2 sqrt(2) n VT across it. The model uses npn13G2's n = 1.018 with its temperature slope from the kit, and refers the amplitude to the source through |H_be|, the transfer to v(base) - v(emit). At tt this gives -3.82 dBm, 0.82 dB below the twotone bench's -3.00 dBm. The closed form leaves out the feedback of IM3 through the emitter degeneration and the second-order products that mix back into the band. Its difference from the twotone bench ranges from 3.5 dB low at slow_cold to 1.8 dB high at fast_hot (table below), so it gives a frequency shape with a rough level and is no substitute for the iip3 row.

## Results

Each figure comes from CI's run of `.ci/run` on a clean clone of commit a094ea6 (`signoff run signoff/lna.toml`, model bench, extracted netlists). The twotone and noise columns are the same run's benches.

| Corner | s21_error_db | s21_error_wired_db | S21 at 25 GHz, model / with wiring / amplifier | NF at 25 GHz, model / noise bench | P1dB at 25 GHz | IIP3 closed form / twotone bench | Time |
|---|---|---|---|---|---|---|---|
| tt | 1.81 dB | 0.36 dB | 13.74 / 14.84 / 14.54 dB | 2.28 / 2.28 dB | -15.27 dBm | -3.82 / -3.00 dBm | 50 s |
| slow_cold | 2.61 dB | 0.38 dB | 14.64 / 14.29 / 13.99 dB | 2.24 / 2.24 dB | -13.57 dBm | -4.31 / -0.83 dBm | 44 s |
| slow_hot | 2.76 dB | 0.41 dB | 13.45 / 12.90 / 12.56 dB | 3.32 / 3.32 dB | -13.44 dBm | -2.31 / -2.56 dBm | 50 s |
| fast_cold | 2.28 dB | 0.36 dB | 12.95 / 15.42 / 15.12 dB | 1.60 / 1.60 dB | -15.79 dBm | -5.29 / -2.79 dBm | 64 s |
| fast_hot | 2.32 dB | 0.35 dB | 12.06 / 14.51 / 14.22 dB | 2.40 / 2.40 dB | -16.07 dBm | -3.60 / -5.42 dBm | 71 s |

The times are wall time in CI, where the five corners run beside the other benches on 8 cores.

The NF over temperature at the tt process is 1.88 dB at -20 C, 2.28 dB at 27 C and 2.80 dB at 85 C.

The bench writes these files into its run folder for the datasheet, each with a first line that names the model and the corner:

| File | Contents |
|---|---|
| model_sparam.csv | S-parameters in dB of the model and of the amplifier, 1 to 60 GHz |
| model_q1.csv, model_q2.csv | the transistor three-ports in dB and degrees |
| model_nf_frequency.csv | NF against 50 ohm, NFmin, Rn and Gamma_opt, 20 to 30 GHz |
| model_nf_temperature.csv | NF and NFmin at 25 GHz at -20, 27 and 85 C |
| model_nf_circles.csv | NF circles at 25 GHz |
| model_compression.csv | input power, output power and gain of the 25 GHz sweep |
| model_linearity.csv | P1dB and IIP3 over 20 to 30 GHz |

## Attempts

The model as first built, with Ccas and Cref taken as ideal ground and no wiring, missed the row with 2.24 dB at tt. Its S21 peaked near 27.5 GHz where the amplifier peaks at 25 GHz, and its output match was centred about 2 GHz high, so some capacitance on the RF nets was missing. Each attempt below models a part that is really there, with nothing tuned against the amplifier's answer.

| Attempt | Change | s21_error_db at tt |
|---|---|---|
| first build | Q1, Q2, Cin, Cex, Cout, Rout, Riso, coils and routes, Q2's base and Riso's far end on ideal ground | 2.24 dB |
| 1 | Ccas and Cref as kit devices at their drawn sizes, in place of the ideal grounds at Q2's base and at Riso's far end | 1.81 dB |
| 2 | the extracted wiring capacitance that touches a model node (base to ground 27 fF, emit to ground 36 fF, mid to ground 23 fF, coll to ground 14 fF, base to emit 12 fF and smaller ones) | 0.36 dB |

The wiring alone, without attempt 1, gives 1.00 dB. Attempt 2 meets the limit, but it moves the wiring from the list of what the row bounds into the model, and the model is defined to leave the wiring out so that the row bounds its cost. So the row's figure stays with attempt 1 (1.81 dB at tt), the row is listed in signoff/pending with that figure, and attempt 2 is kept as the second model, printed as `s21_error_wired_db`.

## Planted fault

tests/faults/cex_four_times.patch draws Cex 8 um on a side instead of 2 um in layout/lna_core.py, four times its size, which makes it about 100 fF where 6 fF was designed. The model reads the drawn size from the extraction and follows the slip, and the amplifier fails the input match row, which CI's fault run shows (caught by input_match, -8.47 dB at slow_hot). The model figures below come from `signoff sim signoff/lna.toml model --corner slow_hot` on a copy of commit a094ea6 with the patch applied and the GDS rebuilt, and the clean ones from CI's run of a094ea6. The sparam figures with the fault come from the same kind of copy.

| Figure | Clean | With the fault |
|---|---|---|
| sparam.s11_max_db | -10.51 dB | -8.47 dB |
| sparam.s21_min_db | 10.83 dB | 9.33 dB |
| model.s21_model_25ghz_db | 13.45 dB | 11.63 dB |
| model.s11_model_max_db | -14.93 dB | -9.48 dB |
| model.nf_25ghz_db | 3.32 dB | 4.88 dB |
| model.s21_error_db | 2.76 dB | 2.45 dB |
| model.s21_error_wired_db | 0.41 dB | 0.37 dB |

## Model check

`make model-check` runs model/check.toml through signoff at tt, outside CI. It repeats the power sweep at 23.5, 25.0 and 26.5 GHz (up to -4 dBm), and a two-tone at each frequency with the twotone bench's method (tones 0.4 GHz apart, 0.25 ps step, 10 ns window after 3 ns, reltol 1e-6, -45 and -40 dBm per tone). The P1dB law is checked by scaling the 25 GHz sweep with the transfer to coll and the IIP3 law by scaling the 25 GHz two-tone with the transfer to the base-emitter voltage. Each law must hold within 1 dB at both band edges. The record below is written by the target, failures included.

In the run below the P1dB law holds (0.89 dB at 23.5 GHz, 0.09 dB at 26.5 GHz), while scaling P1dB by the base-emitter transfer instead would miss by 2.44 and 0.70 dB, which confirms that compression starts at the output. The check's own two-tone at 25 GHz gives -3.00 dBm, the twotone bench's figure, so the closed-form anchor reads 0.81 dB low at tt.

The IIP3 law misses at 23.5 GHz, where the two-tone gives -2.16 dBm and the law predicts -4.10 dBm. The worst side there is the upper IM3 line at 24.3 GHz. We also tried shaping each IM3 line by the path from Q1's junction to the output at its own frequency, using the same transfers, and that prediction moves further away (-4.73 dBm). So the transfers alone do not explain the difference. The likely cause is the second-order products that mix back into the band through the impedances at the 0.4 GHz difference frequency and near 47 GHz. Until this is modelled, the model's IIP3 at the lower band edge is pessimistic: at 23.5 GHz its closed form gives -4.91 dBm where the two-tone gives -2.16 dBm at tt.

The record below was written before the check measured its two-tones with the twotone bench's own code (measure.twotone, here given the tones at each frequency). Read again that way, the same run's files give the same IIP3 within 0.01 dB (-2.16, -3.00 and -1.75 dBm) and IM3 slopes of 3.02, 3.03 and 3.04 on the worse side, where the record lists the side furthest from 3.

<!-- model-check record -->

Written by `make model-check` from `signoff sim model/check.toml check --corner tt` in build/signoff/model_check, finished 2026-12-24 15:21 UTC at commit e036078 with local changes. Result: failed.

| Frequency | P1dB, sweep | P1dB, scaled by coll | P1dB, scaled by v_be | IIP3, two-tone | IIP3, two-tone at 25 GHz scaled by v_be | IIP3, closed form | IM3 slope |
|---|---|---|---|---|---|---|---|
| 23.5 GHz | -13.92 dBm | -14.81 dBm | -16.36 dBm | -2.16 dBm | -4.10 dBm | -4.91 dBm | 3.03 |
| 25.0 GHz | -15.27 dBm | -15.27 dBm | -15.27 dBm | -3.00 dBm | -3.00 dBm | -3.82 dBm | 3.04 |
| 26.5 GHz | -13.84 dBm | -13.75 dBm | -14.54 dBm | -1.75 dBm | -2.28 dBm | -3.09 dBm | 3.04 |

```
check tt: p1db_law_error_23p5ghz_db=0.89161, iip3_law_error_23p5ghz_db=1.9355, p1db_law_error_26p5ghz_db=0.089399, iip3_law_error_26p5ghz_db=0.52649, iip3_anchor_error_db=0.81336
row p1db_law_low, met: 0.8916141 dB (at most 1) at tt
row p1db_law_high, met: 0.08939896 dB (at most 1) at tt
row iip3_law_low, missed: 1.935479 dB (at most 1) at tt
row iip3_law_high, met: 0.5264894 dB (at most 1) at tt
row iip3_anchor, met: 0.8133565 dB (at most 1) at tt
```

<!-- end of model-check record -->
