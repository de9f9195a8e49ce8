# Crossings

The locked corners pair slow transistors with the low supply and fast ones with the high supply, and move resistors, capacitors and HBTs with the transistors. The specification's ranges allow other combinations, so the shortest bench of each block is run once, outside CI, where those ranges cross. The amplifier core runs the sparam bench and the level shifter runs the shifter bench. The sequencer, routed and simulated as kit cells at transistor level, runs the supply bench with the whole amplifier (off current, power and the wake-up with the first gated edge missed). The tt corner is repeated as a reference.

This file is written by `make crossings` (signoff run crossings/crossings.toml) from the run in build/signoff/crossings, finished 2026-12-24 15:50 UTC, at commit e036078 with uncommitted changes. Do not edit it by hand.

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

The supply bench's sequencer is the routed netlist of the OpenROAD flow (`make flow`), kit cells at transistor level with each net's extracted wiring capacitance lumped to ground.

| Row | Limit | tt | slow_cold_low | slow_cold_high | fast_hot_low | slow_best_passives | fast_worst_passives | Status |
|---|---|---|---|---|---|---|---|---|
| lowest \|S21\|^2 from 23.5 to 26.5 GHz, 50 ohm ports | at least 10 dB | 13.52 | 12.39 | 12.55 | 12.02 | 12.46 | 11.83 | met on the schematic |
| highest S11 from 23.5 to 26.5 GHz | at most -10 dB | -11.78 | -11.7 | -11.97 | -11.54 | -11.17 | -11.52 | met on the schematic |
| lowest Edwards-Sinsky mu from 1 to 60 GHz | at least 1 | 1.495 | 1.449 | 1.449 | 1.552 | 1.549 | 1.451 | met on the schematic |
| highest S12 from 23.5 to 26.5 GHz | at most -35 dB | -36.27 | -36.05 | -36.2 | -36.26 | -36.63 | -35.92 | met on the schematic (stretch) |
| smallest swing of out and out_b as a share of VDDA, 5 ns after each input edge, loaded by the core's pd gates | at least 90 % | 100 | 99.97 | 100 | 99.99 | 99.98 | 100 | met on the schematic |
| supply current while EN is low, routed sequencer | at most 2 uA | 0.008998 | 0.001334 | 0.002096 | 0.3423 | 0.002661 | 0.05268 | met on the schematic |
| power while on, reference current included | at most 13 mW | 8.19 | 7.716 | 8.655 | 7.745 | 8.146 | 8.183 | met on the schematic |
| gain within 1 dB of final after EN rises 0.1 ns after a CLK edge, first gated edge missed (READY more than 11 ns after EN), routed sequencer | at most 20 ns | 4.861 | 6.784 | 5.859 | 3.938 | 4.863 | 4.725 | met on the schematic |

Every row is met at every crossing.
