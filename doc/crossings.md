# Crossings

The locked corners pair slow transistors with the low supply and fast ones with the high supply, and move resistors, capacitors and HBTs with the transistors. The specification's ranges allow other combinations, so the shortest bench of each block is run once, outside CI, where those ranges cross. The amplifier core runs the sparam bench and the level shifter runs the shifter bench. The sequencer has no transistor bench of its own yet and is not part of this run. The tt corner is repeated as a reference.

This file is written by `make crossings` (signoff run crossings/crossings.toml) from the run in build/signoff/crossings, finished 2026-12-24 09:25 UTC, at commit 4796e68. Do not edit it by hand.

## Corners

| Corner | MOS | res, cap, hbt | VDDA | VDDD | Temperature |
|---|---|---|---|---|---|
| tt | tt | typical | 1.500 | 1.20 | 27 C |
| slow_cold_low | ss | wcs | 1.425 | 1.08 | -20 C |
| slow_cold_high | ss | wcs | 1.575 | 1.32 | -20 C |
| fast_hot_low | ff | bcs | 1.425 | 1.08 | 85 C |
| slow_best_passives | ss | bcs | 1.500 | 1.20 | 27 C |
| fast_worst_passives | ff | wcs | 1.500 | 1.20 | 27 C |

## Results

Every figure below comes from the extracted layouts of lna_core and lna_shifter (build/gds/{cell}.gds); signoff's status column says 'schematic' because this configuration runs no LVS of its own.

| Row | Limit | tt | slow_cold_low | slow_cold_high | fast_hot_low | slow_best_passives | fast_worst_passives | Status |
|---|---|---|---|---|---|---|---|---|
| lowest \|S21\|^2 from 23.5 to 26.5 GHz, 50 ohm ports | at least 10 dB | 13.52 | 12.39 | 12.55 | 12.02 | 12.46 | 11.83 | met on the schematic |
| highest S11 from 23.5 to 26.5 GHz | at most -10 dB | -11.78 | -11.7 | -11.97 | -11.54 | -11.17 | -11.52 | met on the schematic |
| lowest Edwards-Sinsky mu from 1 to 60 GHz | at least 1 | 1.495 | 1.449 | 1.449 | 1.552 | 1.549 | 1.451 | met on the schematic |
| highest S12 from 23.5 to 26.5 GHz | at most -35 dB | -36.27 | -36.05 | -36.2 | -36.26 | -36.63 | -35.92 | met on the schematic (stretch) |
| smallest swing of out and out_b as a share of VDDA, 5 ns after each input edge, loaded by the core's pd gates | at least 90 % | 100 | 99.97 | 100 | 99.99 | 99.98 | 100 | met on the schematic |

Every row is met at every crossing.
