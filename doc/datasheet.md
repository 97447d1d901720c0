# didztc datasheet

didztc is a 2.4 GHz receive front end on SKY130 for the radio of a wearable patient monitor. It carries the signal from the antenna pad to the input of a passive mixer with a voltage gain of 11.6 to 12.5 dB after calibration at the four corners, referred to half the open-circuit voltage of the 50 ohm source. Calibrated once at either end of -40 to 85 C and 1.62 to 1.98 V and held, it read 10.2 to 13.7 dB over both ranges at tt, ss_hot and ff_hot in the sign-off run. The input device of the inductively degenerated cascode LNA is biased at the zero-temperature-coefficient point of Gg = phiT*gm/ID with a PTAT current, so gm holds over temperature without a running loop. At power-up a state machine compares a -15 dBm calibration tone ahead of a matched 12 dB pad with the LNA output through twin source-follower envelope detectors and a StrongARM comparator, and sets a 5-bit steering trim of the cascode by successive approximation. The trim changes only the share of the signal current that reaches the load, so the bias, the input match and the noise figure stay where the zero-TC design put them.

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
| Least delay from vdd at its level to en rising | 300 us (the detectors' 20 Mohm keeper settles the follower gates in about that time) |
| Largest input at the antenna with every device within 1.98 V | -3 dBm at ff_hot, 1.98 V (the input 1 dB compression point is -4.2 to -1.9 dBm) |
| Supply current with en low | 0.85 uA at most (ff_hot) |
| Coils, outside the core | Lg 6.2 nH, Ls 0.4 nH, Ld 5.5 nH, Q 10 at 2.44 GHz and 27 C |
| Source return of M1 (Ls), from the die's ground pads through the ground bonds and package to the board | 0.2 to 0.6 nH, 0.4 nH nominal (about four ground bonds in parallel to the package's exposed pad) |
| Bond pad at ant and at cal | 150 fF to substrate assumed (an 80 um pad on metal5 stacked to metal2, with its lead) |
| Load | biased passive mixer switch quad, about 233 ohm in parallel with 0.09 pF, present and biased as in reception while the calibration runs, because the trim corrects the gain into the load that mix sees then |

## Operation

While en is low the trim holds code 16, the detectors are off and the front end draws under 1 uA. When en rises the reference starts, and after its release is synchronised to clk the state machine selects the calibration arm and enables the detectors. It waits for the detectors to reach their working level, then tries each bit from the MSB, strobes the comparator once a bit and clears the bit when the LNA output reads larger than the calibration port. After the LSB the switch returns to the antenna, the detectors turn off, done rises and the code is held until en falls. The cycle counts are in the README, section Operation.

A signal at the antenna during calibration reaches rf through the off antenna arm, which isolates ant from rf by 61.9 to 63.8 dB between 50 ohm ports at tt, ss_cold and ff_hot (switch bench) and by 64.0 dB with the LNA loading rf at tt. With -10 dBm at the antenna 1 or 5 MHz from the calibration tone the calibration at tt picks the same code as without it. In antenna mode cal is isolated from rf by at least 74.6 dB at tt, ss_cold and ff_hot (switch bench), the pad included, and by less at ss_hot.

## Pads, ESD and the package

cal carries an n+ diode to vss (sky130_fd_pr__diode_pw2nd_05v5) and a p+ diode to vdd (sky130_fd_pr__diode_pd2nw_05v5), 10 by 4 um each, drawn in cal_pad. ant carries the same p+ diode to vdd, drawn in the antenna switch, and toward vss the n+ drain of the 560 um shunt switch, 92 um2 in p-well. The diodes steer a discharge into vdd and vss, and the chip's rail clamp, which is not part of this IP, must carry it. No discharge was simulated and no ESD rating is claimed. The diodes were sized by the capacitance that the input match can take, about 75 fF for the pair.

Every figure assumes 150 fF of bond pad at ant and at cal. The calibration arm carries a matching 150 fF and p+ diode at pad_out, so a pad of another capacitance at ant unbalances the arms by about 0.13 dB per 100 fF. ant is held at vss on chip by 11 kohm, so ant and rf have a DC path in antenna mode.

The gain hangs on M1's source return. Over 0.2 to 0.6 nH the trim restores 12 dB at every corner (codes 10.3 to 24.6 in rf_path, sign-off run), and the noise figure with 0.6 nH at the code nearest 12 dB is at most 5.32 dB (ss_hot).

## Results

All figures come from the `.ci/run` of commit d34f2c3 in a fresh clone on 2026-12-24 (the sign-off run, which ended SIGNOFF FAIL on the two offset rows), at 2.44 GHz, except the calibration time, which comes from `signoff sim signoff/didztc.toml calibrate` at each corner on 2026-12-24 with en at its worst phase and the state machine that now raises det_en on its release; those runs pick the same codes, and give the same gains, as the sign-off run. "Extracted" means the whole front end with the switch, pad, lna_core, detectors and comparator from their extracted netlists (capacitance only) and the reference as its schematic, "model" the real-number model fitted at that corner from block simulations in the same run. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high res and cap), ss_hot (ss, 1.62 V, 85 C, high res and cap) and ff_hot (ff, 1.98 V, 85 C, low res and cap).

| Parameter | Limit | Source | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| Calibrated small-signal gain (dB) | 10 to 14 | extracted | 11.74 | 11.57 | 12.52 | 11.79 |
| Gain after calibration, transient (dB) | 10 to 14 | extracted | 11.79 | 11.67 | 12.50 | 11.84 |
| Gain at code 16, untrimmed (dB) | printed | extracted | 11.51 | 11.96 | 11.06 | 11.56 |
| Trim code chosen | printed | extracted | 17 | 14 | 23 | 17 |
| Noise figure (dB) | at most 5.5 | extracted | 4.26 | 3.77 | 5.33 | 4.71 |
| Worst S11, 2.40 to 2.48 GHz (dB) | at most -7 | extracted | -11.7 | -13.8 | -13.5 | -10.2 |
| Input 1 dB compression (dBm) | at least -20 | extracted | -2.5 | -3.5 | -4.7 | -2.5 |
| Least stability factor mu, 0.1 to 10 GHz | at least 1 | extracted | 1.13 | 1.11 | 1.11 | 1.15 |
| Calibration time after en, en 100 ps after a clock edge (us) | at most 2 | extracted | 1.9804 | 1.9809 | 1.9809 | 1.9803 |
| Supply power, detectors off (mW) | at most 10 at tt | extracted | 8.65 |  |  |  |
| Supply current with en low (uA) | at most 1 | extracted | 0.29 | 0.22 | 0.24 | 0.85 |
| Gain TC, code frozen at 27 C (ppm/C) | at most 1500 | extracted | 515 |  | 826 | 247 |
| Gain, -40 to 85 C and 1.62 to 1.98 V, code frozen at 27 C (dB) | 10 to 14 | extracted | 11.35 to 12.16 |  | 11.73 to 12.89 | 10.68 to 11.23 |
| Gain over both ranges after one calibration at -40 C, 1.98 V or at 85 C, 1.62 V (dB) | 10 to 14 | extracted | 10.28 to 13.01 |  | 10.47 to 13.71 | 10.19 to 12.03 |
| Gain after one trim at an end of the ranges, held over both (dB) | 10 to 14 | model | 10.65 to 13.13 | 10.59 to 13.95 | 10.59 to 13.95 | 10.49 to 11.96 |
| Model against transistors, codes 4, 16, 28 (dB) | at most 0.5 | model | 0.17 | 0.17 | 0.18 | 0.19 |
| Gain shift after calibration with -10 dBm at the antenna 1 or 5 MHz from the tone (dB) | -0.2 to 0.2 | extracted | 0.00 |  |  |  |
| Trim code for 12 dB with the source return 0.2 nH over nominal | at most 31 | extracted | 22.8 | 20.4 | 24.6 | 22.9 |
| Trim code for 12 dB with the source return 0.2 nH under nominal | at least 0 | extracted | 11.8 | 10.3 | 13.9 | 11.3 |
| Noise figure with the source return 0.2 nH over nominal (dB) | at most 5.5 | extracted | 4.06 | 3.56 | 5.32 | 4.53 |
| Largest Vgs, Vgd or Vds at -10 dBm at the antenna (V) | at most 1.98 | extracted |  |  |  | 1.893 |
| Reference start after en (ns) | at most 150 | extracted | 64 | 114 | 78 | 53 |
| Reference current after a 100 us supply ramp (uA) | at least 1 | extracted | 35.9 | 25.5 | 36.5 | 49.9 |

Mismatch, 5 fixed-seed samples at tt: calibrated gain 11.86, 11.61, 11.76, 11.97, 11.91 dB. Offset of the detector pair and comparator at the detector inputs, 12 samples at tt on the offset bench at the loop's cadence, extracted: sigma 1.76 mV at 27 C and 2.00 mV at 85 C, both missed against 1.5 mV and listed.

The state machine meets timing after routing with the kit's slow (ss_100C_1v60) and fast (ff_n40C_1v95) Liberty and a 5% derate, with a worst slack of 0.283 and 0.122 ns (hold), no routing or DRC violation, and about 0.1 mW at the slow corner by the flow's estimate with default activity.

Gate-source, gate-drain and drain-source voltages are held within 1.98 V up to the largest safe input. Gate-bulk and junction voltages are not: the drains sit at vdd, so drain-bulk reaches 2.52 V at -10 dBm at ff_hot. The rail clamp is the chip's, and no discharge was simulated.

Rows still missed, with their best figures and the attempts made, are listed in signoff/pending: the detector's settling error 260 ns after an 8-step change (0.019 to 0.105 dB against 0.01 dB) and the offset at 27 and 85 C. The stretch row for gain TC (826 ppm/C at ss_hot) is missed; S11 (-10.2 dB at ff_hot) and balance (-0.19 dB at ss_hot) meet their stretch rows. The one-trim window from the model reaches 13.95 dB at ss_cold and ss_hot, 0.05 dB under its limit.

## Curves

The curves are generated by scripts/plots.py (`make plots`) from fresh simulations of the front end through signoff, one calibration and its sweeps at each corner, with the drawn blocks extracted. Each curve uses the code that its own calibration chose. The pictures below were made on 2026-12-23 with the circuit and state machine of commit def8186, before the load, bias, driver, detector and pad changes of 2026-12-24, and were not made again for the present circuit.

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
