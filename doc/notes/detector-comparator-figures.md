# Detector and comparator figures

Figures of the schematic with estimated wire loads, from `signoff sim signoff/didztc.toml BENCH --corner CORNER` on 2026-12-23, with the cells, WAIT_CYCLES = 16 and BIT_CYCLES = 14 as committed beside this note (the decision bench then fired its strobes every 14 cycles; it now fires them every 16, as the state machine does). The decision bench runs the real reference started by en, the cal port behind 50 ohm with the pad and the switch into 50 ohm, and mix behind the LNA load resistor (xrl1, 413 ohm) and Ld (4.5 nH, Q 10) through Cout with the mixer quad on it. The drain capacitance of the cascode legs is left out of that source.

## Decision bench

Three tone phases (0, 120 and 240 degrees) a corner, strobes at the state machine's cadence (580 ns after det_en, then every 280 ns), and the mix tone stepped +0.8, -0.8, +0.4, -0.4 and +0.2 dB about balance between strobes.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| decision_errors | 0 | 0 | 0 | 0 |
| strobe_residue_pair_mv | 0.0014 | 0.0042 | 0.0016 | 0.0014 |
| strobe_residue_mv (either output) | 0.0075 | 0.0136 | 0.0112 | 0.0051 |
| first_level_err_mv | 2.43 | 3.32 | 2.23 | 2.29 |
| working level filt_a, filt_b (V) | 1.118, 1.120 | 0.899, 0.903 | 0.993, 0.996 | 1.326, 1.328 |
| preamplifier gain | 6.4 | 5.6 | 6.0 | |

The levels before every strobe are printed in the run log. They agree across the three phases within 5 uV. The first-level error is almost all common to both outputs (the B less A part is 0.43, 1.24 and 0.68 mV at tt, ss_cold and ss_hot), and the preamplifier rejects the common part.

Reading the pair against the measured tone ratio at tt, the pair stands about 0.18 dB (0.5 mV) high at the first two strobes and 0.03 to 0.08 dB (0.1 to 0.2 mV) high at the last three, against about 0.8 dB (2 mV) in the loop before.

## Detector bench

| Figure | tt |
|---|---|
| slope_mv_db_m40, _27, _85 | 2.95, 2.61, 2.33 |
| ripple_mv | 0.073 |
| settle_err_db | 0.036, missed (row within 0.01) |
| settle_pair_err_db | 0.032 |
| enable_err_mv | -0.063 |
| mix_step_mv | 7.3 |
| cin_on_ff, cin_off_ff | 469.4, 480.0 |
| gin_on_us, gin_off_us | 182.3, 186.7 |

Before this change the same bench at tt read cin 469.9 and 474.6 fF and gin 144.8 and 146.8 uS on and off. The 20 kohm gate feeds add about 35 uS to gin in both states, and the capacitance is unchanged within 7 fF. The DC step of mix on enable rose from 5.6 to 7.3 mV.

The detector rows are from the cells as committed (2 kohm filter). The decision rows above were run with the 8 kohm filter, before the change in the note on filter settling. Rerun at tt with the 2 kohm filter, the bench reads decision_errors 0, strobe_residue_pair_mv 0.0029, strobe_residue_mv 0.0053 and first_level_err_mv 2.39. The other corners were not rerun. The settling row is missed (see that note).

## Comparator and start-up

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| cmp_errors | 0 | 0 | 0 | 0 |
| cmp_idle_na | 5.6 | 3.5 | 9.1 | 309 |
| ten_ns | 115.4 | 133.2 | 144.1 | 102.2 |
| iref_ua | 35.7 | 24.7 | 35.2 | 49.7 |
| settle_us | 0.13 | 1.34 | 0 | 0 |

## Supply current with the detectors off

By analysis: the gate bias divider draws 3.6 uA and the rest replica 0.2 uA whenever vdd is up, and the preamplifier and tails are off. With en high the reference feeds nbias with 15 uA, 10 uA more than before. Together this adds about 25 uW to the 5.49 mW of the last calibration run at tt. The calibration bench was not rerun here.

## Time step check

The detector bench at tt (schematic detectors, 2026-12-23) was run once more with the maximum step of every transient cut from 20 ps to 5 ps, on the same 20 ps output grid, as a plain ngspice run of the deck that signoff wrote. The balance error at the first strobe reads -0.0627 mV against -0.0635 mV at 20 ps, the pair settling error 0.0068 against 0.0075 dB, detector B's settling error 0.0194 against 0.0204 dB, and the ripple 0.074 against 0.073 mV. The 20 ps step moves none of these by more than a tenth of its limit.
