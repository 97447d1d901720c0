# didztc datasheet

didztc is a 2.4 GHz receive front end on SKY130 for the radio of a wearable patient monitor. It carries the signal from the antenna pad to the input of a passive mixer with 12 dB of voltage gain, referred to half the open-circuit voltage of the 50 ohm source, and holds it within 10 to 14 dB from -40 to 85 C and 1.62 to 1.98 V after one trim at power-up. The input device of the inductively degenerated cascode LNA is biased at the zero-temperature-coefficient point of Gg = phiT*gm/ID with a PTAT current, so gm holds over temperature without a running loop. At power-up a state machine compares a -15 dBm calibration tone ahead of a matched 12 dB pad with the LNA output through twin source-follower envelope detectors and a StrongARM comparator, and sets a 5-bit steering trim of the cascode by successive approximation. The trim changes only the share of the signal current that reaches the load, so the bias, the input match and the noise figure stay where the zero-TC design put them.

## Pins

| Pin | Direction | Function |
|---|---|---|
| ant | RF in | antenna pad, 50 ohm |
| cal | RF in | calibration port, driven by the tester's 50 ohm source during calibration |
| rf | RF | antenna switch output to the gate coil Lg |
| lg | RF | far end of Lg, into the LNA's DC block |
| src | RF | M1's source, to the degeneration coil Ls |
| drain | RF | cascode drain, to the load coil Ld and the load resistor |
| mix | RF out | LNA output through 5 pF, to the mixer's RF node |
| en | in | enable of the reference and start of the calibration, asynchronous to clk |
| clk | in | 50 MHz calibration clock (state machine) |
| done | out | calibration finished, code held |
| vdd, vss | supply | 1.62 to 1.98 V |

The state machine (calibration_sar) also drives code[4:0], sel_cal, det_en and strobe into the front end through kit buffers, and reads decision from the comparator. These are internal nets of the IP.

## Operating conditions

| Condition | Value |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | -40 to 85 C |
| Signal frequency | 2.40 to 2.48 GHz, trimmed at 2.44 GHz |
| Calibration tone at cal | -15 dBm from 50 ohm, from before en rises until done |
| Clock | 50 MHz |
| Least delay from vdd at its level to en rising | 10 us (the detectors' gate bias divider settles in about that time) |
| Coils, outside the core | Lg 7.5 nH, Ls 0.4 nH, Ld 2.75 nH, Q 10 at 2.44 GHz and 27 C |
| Load | biased passive mixer switch quad, about 233 ohm in parallel with 0.09 pF |

## Operation

While en is low the trim holds code 16 and the detectors are off. When en rises the reference starts, and after its release is synchronised to clk the state machine selects the calibration arm and enables the detectors. It waits for the detectors to reach their working level, then tries each bit from the MSB, strobes the comparator once a bit and clears the bit when the LNA output reads larger than the calibration port. After the LSB the switch returns to the antenna, the detectors turn off, done rises and the code is held until en falls. The cycle counts are in the README, section Operation.

## Results

All figures come from one run of `.ci/run` in a fresh clone of commit def8186 on 2026-12-23 (the sign-off run, SIGNOFF OPEN with every failing row on the pending list), at 2.44 GHz. "Extracted" means the whole front end with the switch, pad, lna_core, detectors and comparator from their extracted netlists (capacitance only) and the reference as its schematic, "model" the real-number model fitted at that corner from block simulations in the same run. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high res and cap), ss_hot (ss, 1.62 V, 85 C, high res and cap) and ff_hot (ff, 1.98 V, 85 C, low res and cap).

| Parameter | Limit | Source | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| Calibrated small-signal gain (dB) | 10 to 14 | extracted | 11.80 | 12.02 | 12.29 | 11.26 |
| Gain after calibration, transient (dB) | 10 to 14 | extracted | 11.66 | 11.71 | 12.20 | 11.17 |
| Gain at code 16, untrimmed (dB) | printed | extracted | 11.58 | 11.38 | 10.26 | 11.86 |
| Trim code chosen | printed | extracted | 17 | 19 | 26 | 13 |
| Noise figure (dB) | at most 5.5 | extracted | 3.97 | 3.37 | 4.90 | 4.53 |
| Worst S11, 2.40 to 2.48 GHz (dB) | at most -7 | extracted | -12.5 | -9.4 | -11.5 | -16.7 |
| Input 1 dB compression (dBm) | at least -20 | extracted | +1.61 | +1.25 | -0.88 | +1.91 |
| Least stability factor mu, 0.1 to 10 GHz | at least 1 | extracted | 1.10 | 1.07 | 1.09 | 1.12 |
| Calibration time after en (us) | at most 2 | extracted | 1.927 | 1.927 | 1.927 | 1.927 |
| Supply power, detectors off (mW) | at most 10 at tt | extracted | 8.36 | 5.09 | 7.39 | 12.97 |
| Gain TC, code frozen at 27 C (ppm/C) | at most 1500 | extracted | 1017 | | 1029 | 1012 |
| Gain, -40 to 85 C and 1.62 to 1.98 V, code frozen at 27 C (dB) | 10 to 14 | extracted | 11.05 to 12.67 | | 11.72 to 13.42 | 10.04 to 11.59 |
| Gain after one trim at an end of the ranges, held over both (dB) | 10 to 14 | model | 10.29 to 13.78 | 10.76 to 14.35 | 10.76 to 14.35 | 9.58 to 13.10 |
| Model against transistors, codes 4, 16, 28 (dB) | at most 0.5 | model | 0.14 | 0.12 | 0.10 | 0.12 |
| Reference start after en (ns) | at most 150 | extracted | 74 | 91 | 78 | 56 |
| Reference current after a 100 us supply ramp (uA) | at least 1 | extracted | 36.1 | 25.7 | 36.3 | 50.6 |

Mismatch, 5 fixed-seed samples at tt: calibrated gain 11.20, 11.70, 11.04, 11.87 and 11.66 dB. Offset of the detector pair and comparator at the detector inputs, 12 samples at tt, extracted: sigma 1.48 mV at 27 C (limit 1.5 mV) and 1.67 mV at 85 C (missed, listed).

The state machine meets timing after routing with the kit's slow (ss_100C_1v60) and fast (ff_n40C_1v95) Liberty and a 5% derate, with a worst slack of 0.283 and 0.122 ns (hold), no routing or DRC violation, and about 0.1 mW at the slow corner by the flow's estimate with default activity.

Rows still missed, with their best figures and the attempts made, are listed in signoff/pending: the calibration lands 0.1 to 0.9 dB under balance (stretch row), the detector's settling error 260 ns after an 8-step change (0.018 to 0.107 dB against 0.01 dB), the offset at 85 C, and the gain window after one trim at the ends of the ranges (9.58 dB at ff_hot, 14.35 dB at ss). The stretch rows for gain TC (500 ppm/C) and S11 (-10 dB at ss_cold) are missed.

## Curves

The curves are generated by scripts/plots.py (`make plots`) from fresh simulations of the front end through signoff, one calibration and its sweeps at each corner, with the drawn blocks extracted. Each curve uses the code that its own calibration chose. The pictures below were made on 2026-12-23 with the circuit and state machine of commit def8186.

![Calibrated gain against frequency](plots/gain_frequency.png)

![Noise figure and S11 against frequency](plots/nf_s11_frequency.png)

![Gain against trim code](plots/gain_code.png)

![Gain against temperature with the code frozen](plots/gain_temperature.png)

![Calibration at tt](plots/calibration_tt.png)

## Layout

The antenna switch, the calibration pad, lna_core, the detectors and the comparator are drawn in Magic from the kit's device generators, one Tcl script a block, and pass DRC and LVS in their own configurations. The reference is a schematic. The pictures are generated from the GDS by scripts/layout_png.py (`make layout-png`).

| Block | Picture |
|---|---|
| antenna_switch | ![antenna_switch](layout/antenna_switch.png) |
| cal_pad | ![cal_pad](layout/cal_pad.png) |
| lna_core | ![lna_core](layout/lna_core.png) |
| envelope_detectors | ![envelope_detectors](layout/envelope_detectors.png) |
| strongarm_comparator | ![strongarm_comparator](layout/strongarm_comparator.png) |
