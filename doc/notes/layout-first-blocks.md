# First drawn blocks

The antenna switch, the calibration pad and the StrongARM comparator are drawn by layout/NAME.tcl from the kit's Magic device generators, built by `make layout` into build/layout/NAME.gds, and signed off each in its own configuration signoff/NAME.toml (kind analog, corners tt, ss_cold at 1.62 V and -40 C with res and cap high, ff_hot at 1.98 V and 85 C with res and cap low). Every device size is a variable at the top of its script.

## Results

Each line comes from `signoff run signoff/NAME.toml` on 2026-12-23, the switch and the pad at 03:03 UTC and the comparator, redrawn for its 16/2 um pair (note on the comparator layout offset), at 04:16 UTC. All three end in SIGNOFF PASS, with zero errors in the KLayout deck and in Magic's full rules, and a unique LVS match.

| Block | Area (um2) | Wiring (fF) | Row | tt | ss_cold | ff_hot | Run time |
|---|---|---|---|---|---|---|---|
| antenna_switch | 557 | 157 | arm asymmetry, within 0.1 dB | -0.0004 | -0.0004 | -0.0004 | 13 s |
| cal_pad | 601 | 37 | attenuation, 11.4 to 12.6 dB | 12.007 | 12.027 | 12.040 | 12 s |
| strongarm_comparator | 6164 | 553 | wrong decisions at 0.5 mV, at most 0 | 0 | 0 | 0 | about 40 s |

The switch's row holds the calibration arm's loss against the antenna arm's, which the gain-after-trim budget (architecture, Budgets) books at 0.1 dB together with the detector-off load change. The pad's row holds its attenuation within the 0.6 dB that the same budget books for the pad over resistor corners.

## Switch loss

The switch bench also prints the loss of the antenna arm between 50 ohm ports (`signoff sim signoff/antenna_switch.toml switch --corner C`, with and without `--schematic`):

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Insertion loss, extracted (dB) | 0.652 | 0.670 | 0.663 |
| Insertion loss, schematic (dB) | 0.818 | 0.869 | 0.787 |
| Loss in available gain, extracted (dB) | 0.473 | 0.467 | 0.508 |

The loss in available gain is the switch's own noise figure at 50 ohm. At tt it is F - 1 = 0.115, against 0.06 for the switch in the noise budget (architecture, Budgets). The series switches are 200 um wide, with Ron near 3.9 ohm, where the block table asked for 3 ohm or less (architecture, Blocks and ports), and the budget line has not been revised with them. We print these figures and hold no row on them.

The extracted switch loses about 0.17 dB less than the schematic, because the drawn fingers share their source and drain strips, while the project's junction rule gives every finger its own 0.29 um strip. The RF path with the drawn switch (`signoff sim signoff/didztc.toml rf_path --corner C`, with and without `--schematic`, lna_core still a schematic) reads:

| Figure at code 16 | Switch | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| NF (dB) | drawn | 4.09 | 3.19 | 5.59 | 4.88 |
| NF (dB) | schematic | 4.23 | 3.34 | 5.80 | 5.00 |
| Gain (dB) | drawn | 12.26 | 13.62 | 11.06 | 11.27 |
| Gain (dB) | schematic | 12.18 | 13.49 | 10.92 | 11.14 |
| S11 (dB) | drawn | -20.4 | -13.4 | -14.8 | -16.5 |
| S11 (dB) | schematic | -22.4 | -14.9 | -16.3 | -15.8 |

The drawn switch alone does not bring NF at ss_hot under 5.5 dB.

## Pad impedance

The pad's attenuation hardly moves over the resistor corners, because it is set by ratios, but its input resistance does: 49.99 ohm at tt, 55.0 ohm at ss_cold and 44.4 ohm at ff_hot (pad bench, rin_ohm). The pad's output impedance moves in the same way, which bears on the 0.1 dB that the gain budget books for the pad output impedance against 50 ohm.

## Not yet drawn

envelope_detectors is still simulated as a schematic, and lna_core is drawn in its own note. The wire loads left in rx_frontend.spice all sit on nets between blocks (pad_out, rf, cal, mix, the detector outputs, the bias and logic nets), which no block's layout contains, so they stay as estimates of the top-level wiring.
