# High-gain mode records

The high-gain mode (HG high) shorts LS2b at RF, which leaves Q3 with a fifth of its default degeneration, so its intermodulation is well below the default mode's. Its IIP3 is printed rather than held, and its two-tones are kept out of CI to hold CI's time. `make twotone-high-gain` runs the twotone bench (benches/twotone.sp, 25.0 and 25.4 GHz at -45 and -40 dBm per tone) with `hg = 1` at the five corners and writes the record below, failures too.

<!-- high-gain two-tone record -->

Written by `make twotone-high-gain` from `signoff sim signoff/lna.toml twotone --at hg=1` at tt, slow_cold, slow_hot, fast_cold, fast_hot in build/signoff/high_gain, finished 2026-12-25 05:13 UTC at commit 328faf3. Result: failed.

| Corner | IIP3 | OIP3 | IM3 slope |
|---|---|---|---|
| tt | failed, no figures | | |
| slow_cold | failed, no figures | | |
| slow_hot | -17.71 dBm | 7.68 dBm | 2.76 |
| fast_cold | failed, no figures | | |
| fast_hot | -13.92 dBm | 12.37 dBm | 3.07 |

```
twotone tt hg=1.0: the post of bench twotone exited with 1: error: IM3 at 24.6 GHz rises 2.50 dB/dB from -45.0 to -40.0 dBm, not a weakly nonlinear regime; see build/signoff/high_gain/spec/twotone/tt_hg_1.0/post.log
twotone slow_cold hg=1.0: the post of bench twotone exited with 1: error: IM3 at 24.6 GHz rises 2.49 dB/dB from -45.0 to -40.0 dBm, not a weakly nonlinear regime; see build/signoff/high_gain/spec/twotone/slow_cold_hg_1.0/post.log
twotone slow_hot hg=1.0: iip3_dbm=-17.706, oip3_dbm=7.6786, im3_slope=2.7639
twotone fast_cold hg=1.0: the post of bench twotone exited with 1: error: IM3 at 24.6 GHz rises 2.38 dB/dB from -45.0 to -40.0 dBm, not a weakly nonlinear regime; see build/signoff/high_gain/spec/twotone/fast_cold_hg_1.0/post.log
twotone fast_hot hg=1.0: iip3_dbm=-13.92, oip3_dbm=12.372, im3_slope=3.0726
row iip3, not measured: 3 of 5 runs gave no value: at tt hg=1.0, the post of bench twotone exited with 1: error: IM3 at 24.6 GHz rises 2.50 dB/dB from -45.0 to -40.0 dBm, not a weakly nonlinear regime; see build/signoff/high_gain/spec/twotone/tt_hg_1.0/post.log
row iip3_cascade, not measured: 3 of 5 runs gave no value: at tt hg=1.0, the post of bench twotone exited with 1: error: IM3 at 24.6 GHz rises 2.50 dB/dB from -45.0 to -40.0 dBm, not a weakly nonlinear regime; see build/signoff/high_gain/spec/twotone/tt_hg_1.0/post.log
Not a sign-off. Schematic of sg13g2_tiehi, sg13g2_tielo, sg13g2_buf_1, lna_stage2; runs in build/signoff/high_gain/spec
```

<!-- end of high-gain two-tone record -->
