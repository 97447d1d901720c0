# Calibration pad in n+ diffusion

## What failed

After the load moved to n+ diffusion with Ld at 5.5 nH, the calibration landed 0.80 dB below 12 dB at ff_hot, outside the 0.5 dB we aim for. The landing split of `signoff sim signoff/didztc.toml calibrate --corner C --samples 0` (2026-12-24, commit d788fa8) read:

| Corner | Code | Gain (dB) | landing_db | landing_pad_db | landing_arm_db | cal_balance_db | Gain at balance, less 12 dB |
|---|---|---|---|---|---|---|---|
| tt | 18 | 11.78 | -0.22 | -0.74 | +0.54 | -0.03 | -0.20 |
| ss_cold | 19 | 11.84 | -0.16 | -0.95 | +1.10 | -0.30 | +0.14 |
| ss_hot | 23 | 12.16 | +0.16 | -0.74 | +1.08 | -0.19 | +0.34 |
| ff_hot | 13 | 11.20 | -0.80 | -0.83 | +0.17 | -0.14 | -0.66 |

The last column (arm_error_db, the pad and arm terms together) is where the gain would land if the loop balanced exactly. It spreads over 1.0 dB.

## Cause

Detector A reads the port node cal, so the loop holds mix against V(cal), and the LNA sees only the pad's series and output arms as its source. With V(cal) taken as the reference, the pad's output is a source of R_se R_so/(R_se + R_so) behind the ratio R_so/(R_se + R_so). The ratio holds over the resistor corner, but the source resistance does not, while the antenna's source stays at 50 ohm.

We split the two effects with .ac decks of the front end (each corner at the code it calibrated to, the netlists of the runs above). With the pad replaced by ideal resistors at their tt values, the gain at balance reads -0.20, -0.20, -0.18 and -0.18 dB at tt, ss_cold, ss_hot and ff_hot. The LNA's input impedance moves with process, but both arms follow it alike, so the whole 1.0 dB spread came from the pad's resistance moving with the corner.

res_high_po_5p73 at the pad's leg length moves by about +/-16% between the resistor corners, most of it in its heads, and by about +2% at 85 C. n+ diffusion (res_generic_nd) moves by +/-7% between the corners, but has a temperature coefficient of +1422 ppm/C. Against tt its source resistance stands at about 0.97 at ss_cold, 1.16 at ss_hot and 1.01 at ff_hot. For poly the same figures are 1.13, 1.18 and 0.86. None of the kit's resistors stays put at ss_hot, where the high corner and the heat add.

## Fix

The series and output arms are single n+ diffusion devices (w 6 um, l 5.03 and 5.05 um, about 100 ohm each at tt). The input shunt sets only the port's match and keeps its three poly legs. The two arms give a 50 ohm source at pad_out behind a ratio 0.03 dB below the 12 dB one, which puts the ss_hot landing and the ff_hot landing about equally far from 12 dB. The diffusion's junctions add about 21 fF at each end, so each device is kept at 6 um width.

Gain at balance less 12 dB from the same .ac decks:

| Pad | tt | ss_cold | ss_hot | ff_hot | Spread |
|---|---|---|---|---|---|
| Poly, 83.5, 93.3 and 83.5 ohm (before) | -0.20 | +0.17 | +0.36 | -0.67 | 1.03 |
| Ideal resistors at the tt values | -0.20 | -0.20 | -0.18 | -0.18 | 0.03 |
| n+ diffusion, 12 um wide, 99.5 and 100.5 ohm | -0.32 | -0.41 | +0.35 | -0.34 | 0.76 |
| n+ diffusion, 6 um wide, 101 and 99 ohm, extracted | -0.11 | -0.18 | +0.53 | -0.15 | 0.71 |
| n+ diffusion, 6 um wide, 100 and 100 ohm, extracted (kept) | -0.21 | -0.29 | +0.43 | -0.25 | 0.68 |

The first cut (101 and 99 ohm) calibrated to -0.22, -0.18, +0.53 and -0.33 dB at tt, ss_cold, ss_hot and ff_hot, so ss_hot was 0.03 dB outside, and the arms were trimmed to 100 ohm each. The calibrations with the kept pad (`signoff sim signoff/didztc.toml calibrate --corner C --samples 0`, 2026-12-24, commit 884f389) read:

| Corner | Code | Gain (dB) | landing_db | landing_pad_db | landing_arm_db | cal_balance_db | Gain at balance, less 12 dB |
|---|---|---|---|---|---|---|---|
| tt | 18 | 11.78 | -0.22 | -0.76 | +0.55 | -0.01 | -0.21 |
| ss_cold | 18 | 11.61 | -0.39 | -1.40 | +1.08 | -0.07 | -0.32 |
| ss_hot | 23 | 12.16 | +0.16 | -0.69 | +1.11 | -0.26 | +0.41 |
| ff_hot | 15 | 11.67 | -0.33 | -0.43 | +0.18 | -0.08 | -0.25 |

The landing now spreads over 0.54 dB (0.96 dB before) and the gain at balance over 0.74 dB (1.01 dB before). Every balance is inside the stretch limit of 0.3 dB. At ss_hot the loop ended two codes under balance, because the pair read +0.7 mV at code 24 and cleared the bit, so its landing sits 0.26 dB below its gain at balance. Mismatch samples 1 and 2 at tt (`--samples 2 -j 2`, same commit) calibrated to codes 18 and 15, 11.81 and 11.61 dB, with balances of +0.01 and -0.17 dB. Their gain at balance reads -0.20 and -0.21 dB, so the pad adds no spread between samples. The other three samples were not run.

With the pad's source at 50 ohm, landing_pad_db and landing_arm_db move against each other with the LNA's input impedance, so only their sum, the gain at balance, shows what the pad does.

The pad's own row (`signoff run signoff/cal_pad.toml`, 2026-12-24) is met with DRC and LVS clean: 12.02, 11.73 and 12.32 dB at tt, ss_cold and ff_hot, against 12.01, 12.03 and 12.04 dB with the poly pad. Its attenuation between 50 ohm ports now follows the diffusion's temperature law.

## Other terms found

Two smaller terms in landing_arm_db come from the detectors, and both push the landing down at every corner alike.

- The extracted detectors carry 26.7 fF between gate_a and gate_b, where the follower units of the two detectors are interleaved. In calibration mode the tone at cal reaches mix through it, about 2.7% of V(cal) at 71 degrees with the LNA's input shorted (.ac, tt, code 18). Removed from the netlist, the gain at balance rises by 0.14 dB at every corner.
- Detector B loads mix less with det_en high. Through a stiff source at 2.44 GHz (extracted detectors, tt) it reads 153 uS and 702 fF enabled at 56 mV, 182 uS and 709 fF enabled at 5 mV, and 161 uS and 745 fF disabled at 5 mV. In the front end at code 18, cal mode, with the -15 dBm tone (400 ns transient), mix less cal reads -0.003 dB with det_en high and -0.103 dB with it low. About 0.05 dB of this is in .ac already, and the amplitude itself adds only about 0.01 dB.

Neither is mended. The gate coupling sits in the common-centroid arrangement that sets the detector offset, whose 12-sample sigma at tt has 0.02 mV to spare.
