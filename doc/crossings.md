# Crossings

The locked corners pair slow devices with the cold end and high passives, and fast devices with the hot end, high supply and low passives. `make crossings` runs the blocks' shortest benches once, outside CI, at the crossings that the specification's ranges also allow (crossings/crossings.toml). Every block is simulated as its schematic there. The figures below come from `signoff sim crossings/crossings.toml BENCH --corner ...` on 2026-12-23 for rf_path, comparator, startup, switch and trim. rf_path was run again after the reference mirror went to 24/1 and 12/3 um, and its rows show that run. The detector bench was run at the crossings on the same day, with its settling error read 300 ns after the step, where the next strobe comes. All of these crossing runs used the state machine's earlier split of 14 cycles of wait and 16 a bit, with the detector's settling read 300 ns after the step and the decision bench's strobes at that cadence; they were not repeated after the split moved to 24 and 14. The pad has no supply and only resistors, so its own configuration's resistor corners cover it. The decision bench was added to crossings/crossings.toml later and run at the five crossings with `signoff sim crossings/crossings.toml decision --corner ff_hot_low,ss_lowrc_cold,ss_lowrc_hot,ff_highrc_cold,ff_highrc_hot_low -j 5` at commit b8a3599 on 2026-12-23, with every block as its schematic, in about 12 minutes.

| Corner | Process | Supply (V) | Temp (C) | res, cap |
|---|---|---|---|---|
| ff_hot_low | ff | 1.62 | 85 | low |
| ss_lowrc_cold | ss | 1.62 | -40 | low |
| ss_lowrc_hot | ss | 1.62 | 85 | low |
| ff_highrc_cold | ff | 1.98 | -40 | high |
| ff_highrc_hot_low | ff | 1.62 | 85 | high |

## Results on the present circuit

`make crossings` ran every bench of crossings/crossings.toml at the five crossings on 2026-12-24, on the tree of commit cd43589 (the diffusion load and pad, the supply-tracking replica loop, the en clamps, the parked driver rails, the switched detector divider, the 24 and 14 cycle split, and the decision bench's two-run balance), every block as its schematic, in 15 minutes.

| Figure | Row | ff_hot_low | ss_lowrc_cold | ss_lowrc_hot | ff_highrc_cold | ff_highrc_hot_low |
|---|---|---|---|---|---|---|
| rf_path gain at code 16 (dB) | | 12.85 | 13.54 | 12.83 | 12.47 | 12.23 |
| rf_path gain at code 31 (dB) | | 15.96 | 16.56 | 15.85 | 15.53 | 15.30 |
| rf_path gain at code 0 (dB) | | 8.53 | 9.21 | 8.51 | 8.14 | 7.90 |
| rf_path NF at code 16 (dB) | at most 5.5 | 4.34 | 2.92 | 4.76 | 2.66 | 4.71 |
| rf_path S11 (dB) | at most -7 | -14.1 | -12.9 | -12.3 | -19.9 | -24.1 |
| rf_path mu_min | at least 1 | 1.20 | 1.16 | 1.19 | 1.24 | 1.23 |
| rf_path gate_tau_ns | at most 20 | 12.4 | 10.8 | 12.9 | 11.7 | 16.2 |
| rf_path M1's current from 1.62 to 1.98 V (%) | | +1.4 | +1.2 | +1.1 | +1.1 | +1.4 |
| comparator errors at 0.5 mV | 0 | 0 | 0 | 0 | 0 | 0 |
| startup reference current (uA) | at least 1 | 49.2 | 34.4 | 47.6 | 25.4 | 36.9 |
| startup start after en (ns) | at most 150 | 74 | 72 | 75 | 57 | 80 |
| switch arm asymmetry (dB) | within 0.1 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 |
| trim range, code 31 over code 0 (dB) | 7.003 to 7.403 | 7.30 | 7.25 | 7.24 | 7.36 | 7.32 |
| detector error 260 ns after an 8-step change (dB) | within 0.01 | +0.0063 | +0.0006 | +0.0036 | +0.0732 | +0.0771 |
| detector balance error at the first strobe (mV) | within 0.5 | 0.023 | 0.033 | 0.030 | -0.024 | -0.021 |
| decision: wrong open-loop decisions, three tone phases | 0 | 0 | 0 | 0 | 0 | 0 |
| decision: what a strobe leaves at the next strobe, pair (mV) | at most 0.1 | 0.0035 | 0.0081 | 0.0035 | 0.0048 | 0.0031 |
| decision: output off its working level at the first strobe (mV) | printed | 3.89 | 3.40 | 3.05 | 2.91 | 4.22 |

The untrimmed gain at code 16 stands 0.2 to 1.5 dB above 12 dB at the crossings, and code 0 lies below 12 dB at each, so the calibration has a code to land on everywhere. Every row holds at the crossings except the detector's settling error with high res and cap (0.073 and 0.077 dB), the open detector_settling row.

## Earlier results

These ran before the changes of 2026-12-24, as the first paragraph says.


| Figure | Row | ff_hot_low | ss_lowrc_cold | ss_lowrc_hot | ff_highrc_cold | ff_highrc_hot_low |
|---|---|---|---|---|---|---|
| rf_path gain at code 16 (dB) | | 11.48 | 12.27 | 11.16 | 12.41 | 10.45 |
| rf_path gain at code 31 (dB) | | 14.56 | 15.26 | 14.15 | 15.50 | 13.49 |
| rf_path gain at code 0 (dB) | | 7.07 | 7.85 | 6.75 | 7.97 | 6.03 |
| rf_path NF at code 16 (dB) | at most 5.5 | 4.22 | 2.79 | 4.64 | 2.42 | 4.58 |
| rf_path S11 (dB) | at most -7 | -13.8 | -12.5 | -12.2 | -20.2 | -25.3 |
| rf_path mu_min | at least 1 | 1.19 | 1.16 | 1.18 | 1.19 | 1.23 |
| rf_path gate_tau_ns | at most 20 | 9.9 | 10.1 | 12.9 | 8.8 | 11.1 |
| comparator errors at 0.5 mV | 0 | 0 | 0 | 0 | 0 | 0 |
| startup reference current (uA) | at least 1 | 46.4 | 33.1 | 46.4 | 26.4 | 35.1 |
| startup start after en (ns) | at most 150 | 118 | 121 | 130 | 101 | 132 |
| switch arm asymmetry (dB) | within 0.1 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 |
| trim range, code 31 over code 0 (dB) | 7.003 to 7.403 | 7.32 | 7.27 | 7.25 | 7.37 | 7.33 |
| detector error 300 ns after an 8-step change (dB) | within 0.01 | +0.0021 | -0.0000 | +0.0006 | +0.0437 | +0.0527 |
| detector balance error at the first strobe (mV) | within 0.5 | -0.033 | -0.022 | -0.018 | -0.074 | -0.054 |
| detector ripple (mV) | printed | 0.092 | 0.100 | 0.096 | 0.057 | 0.052 |
| decision: wrong open-loop decisions, three tone phases | 0 | 0 | 0 | 0 | 0 | 0 |
| decision: what a strobe leaves at the next strobe, pair (mV) | at most 0.1 | 0.0029 | 0.0053 | 0.0028 | 0.0233 | 0.0029 |
| decision: output off its working level at the first strobe (mV) | printed | 1.93 | 2.68 | 2.17 | 2.34 | 1.81 |

The trim reaches 12 dB with margin at every crossing, and the untrimmed gain at code 16 stays within the trim range, so the calibration has a code to land on everywhere.

## Misses

- M1's gate bias time constant read 20.2 ns at ss with low res and cap at 85 C and 1.62 V, just over the 20 ns row, with the reference mirror at 48/2 and 16/4 um. The mirror's gate node was the slow point (note on gate bias settling). With the mirror at 24/1 and 12/3 um it reads 12.9 ns there.
- The detector's settling error after an 8-step change reads 0.044 and 0.053 dB with high res and cap, against 0.01 dB, and at most 0.002 dB with low res and cap. The hold and filter capacitors and the filter resistor set it there, on top of the tail-limited slew. It is the open detector_settling row, listed in signoff/pending.
