# Gain temperature law: diffusion load on a tuned drain

## Design

M1 stays at its Gg zero-TC point with a PTAT current, so its gm is nearly flat over temperature. Every passive term in the path falls when hot, and with the code frozen the gain fell about 1000 ppm/C. We set one term with the opposite law against them: the load resistor xrl1 is now n+ diffusion (res_generic_nd, w 6 um, l 7 um, 141 ohm at 27 C), and Ld is 5.5 nH instead of 2.75 nH, so the drain is tuned near 2.44 GHz and the load sets most of its real conductance. The load's resistance rises with temperature, so the drain impedance and the gain rise hot while the input loss and Ld's loss pull them down.

The gain TC at the frozen code is now 270, 433 and 380 ppm/C at tt, ss_hot and ff_hot, against 1017, 1029 and 1012 ppm/C before. The stretch row (500 ppm/C) is met at all three corners. The 300 ppm/C aim is met at tt only.

## Choice of lever

We had three levers in reach.

- The load's material. The kit's laws (tc1 in its resistor models) are +1422 ppm/C for n+ diffusion, +1259 ppm/C for p+ diffusion (with a larger tc2), +892 ppm/C for the generic poly and +514 ppm/C for the body of res_high_po, whose heads have none. The old 413 ohm poly load gave only +55 ppm/C of gain, because its heads dilute the body's law and the detuned drain passed about half of any conductance change to |Zd|. n+ diffusion is the steepest law, and a mix with poly would only dilute it, so the load is diffusion alone.
- A designed slope of the bias current. About +1000 ppm/C of extra current slope would be needed at a gm weight near 0.7. It belongs in the reference or lna_core's mirror, and it moves M1 off the PTAT law that the zero-TC bias rests on. Not taken.
- The input loss. Lg's loss is the largest falling term (about -520 ppm/C), and its law is the coil's. A smaller Lg needs a larger gate-source capacitance to hold the match, which lowers wT and the gain. Not taken.

A load with a positive law only helps where it dominates the drain's conductance and the drain is near resonance. Scratch decks of the RF path (code 16, rf_path's netlist, 2026-12-24) with the load and Ld swept gave:

| Load | Ld (nH) | Gain at 27 C, tt (dB) | TC tt (ppm/C) | TC ss_hot | TC ff_hot | NF at 27 C, tt (dB) |
|---|---|---|---|---|---|---|
| 413 ohm poly (before) | 2.75 | 11.57 | 1067 | 1121 | 1075 | 3.95 |
| 413 ohm, ideal, +1400 ppm/C | 2.75 | 11.57 | 921 | | | 3.95 |
| 150 ohm, ideal, +1400 ppm/C | 4.0 | 11.78 | 474 | | | 4.13 |
| n+ diffusion 6/8 um | 5.0 | 12.32 | 429 | | | 4.11 |
| n+ diffusion 6/7 um | 5.0 | 11.69 | 339 | 543 | 107 | 4.15 |
| n+ diffusion 6/7 um (kept) | 5.5 | 11.62 | 319 | | | 4.15 |
| n+ diffusion 6/6.7 um | 5.5 | 11.41 | 291 | 484 | 160 | 4.17 |
| n+ diffusion 6/6.5 um | 5.5 | 11.26 | 271 | 459 | 169 | 4.18 |

The TC here is (max - min)/(mean * 125 C) at code 16, and for the two ideal loads the slope from -40 to 85 C. A lower load flattens ss_hot further but steepens ff_hot the other way, lowers the gain at code 16 below the range where the trim centres, and costs noise. 141 ohm keeps the gain at code 16 near 11.6 dB at tt.

## Budget before and after

rf_path now takes gm from M1's operating point and every other quantity from its own law (loss probes, a copy of the load, the coil's loss, and the admittance of a second mixer quad, of a detector copy and of the switch from each side), puts them into the gain equation, and prints each term's swing from -40 to 85 C with the others held at 27 C. Figures from `signoff sim signoff/didztc.toml rf_path --corner C` on 2026-12-24 (after), and from the same bench run on the earlier load and Ld in a scratch deck (before), code 16, in ppm/C.

| Term | tt before | tt after | ss_hot before | ss_hot after | ff_hot before | ff_hot after |
|---|---|---|---|---|---|---|
| gm, M1's operating point | +168 | +168 | +271 | +270 | +42 | +41 |
| M1's gate-source capacitance | +21 | +20 | +40 | +39 | -1 | -1 |
| Cascode share | -52 | -53 | -43 | -45 | -75 | -76 |
| Switch, Ron and shunts | -106 | -107 | -108 | -109 | -159 | -161 |
| Lg loss | -523 | -527 | -549 | -553 | -485 | -490 |
| Ls loss | -9 | -10 | -8 | -10 | -10 | -12 |
| Load resistor | +55 | +786 | +48 | +792 | +65 | +779 |
| Ld loss | -343 | -326 | -327 | -360 | -359 | -291 |
| Mixer quad input | -75 | -194 | -122 | -483 | +155 | +424 |
| Detector B input | -115 | +58 | -140 | +72 | -89 | +50 |
| Sum of the terms | -979 | -185 | -939 | -387 | -917 | +263 |
| Rest | -78 | -138 | -154 | -117 | -140 | -126 |
| Gain slope, -40 to 85 C | -1056 | -323 | -1093 | -503 | -1056 | +136 |

About -90 ppm/C of the rest is on the input side at every corner and in both designs. Adding M1's source-body capacitance and gmbs to the degeneration did not reduce it, so it was left out. The switch's shunts matter because the switch is part of the input match: with an ideal resistor in its place the input reactance barely moves with temperature, while the drawn switch moves it by about 11 ohm from -40 to 85 C.

The mixer quad's term sets most of the spread between corners: -483 ppm/C at ss_hot against +424 ppm/C at ff_hot. Its switches sit at 0.9 V of gate drive, and the law of their input admittance changes sign between the two processes, which the tuned drain now passes to the gain. The quad is a bench model, so a real mixer's input will move this spread.

The old gm term read the real part of Ls's current over vgs, 38.0, 50.4 and 61.1 mS at -40, 27 and 85 C at tt, with Ls's loss taken at its nominal value. The coil's loss has a +3500 ppm/C law, so the current was under-read cold and over-read hot. Corrected for it, the same figure reads about 49.7, 50.4 and 50.8 mS. M1's operating-point gm reads 52.7, 53.8 and 54.3 mS. rf_path prints both (gm_ls_ms, gm_op_ms).

## Figures after the change

From `signoff sim signoff/didztc.toml BENCH --corner C` on 2026-12-24, with the earlier figures from the README's sign-off run of def8186 in parentheses.

| Figure | tt | ss_hot | ff_hot | ss_cold |
|---|---|---|---|---|
| gain_tc tc_ppm | 270 (1017) | 433 (1029) | 380 (1012) | |
| gain_tc code | 18 (17) | 22 (26) | 13 (13) | |
| gain_tc gain_min_db, gain_max_db | 11.42, 12.17 (11.05, 12.67) | 11.99, 13.01 (11.72, 13.42) | 10.30, 11.21 (10.04, 11.59) | |
| rf_path gain_code16_db | 11.65 (11.57) | 11.05 (10.20) | 12.03 (11.85) | |
| rf_path nf_db, code 16 | 4.14 (3.95) | 5.63 (5.45) | 4.45 (4.29) | |
| rf_path s11_db | -14.1 (-13.9) | -12.3 (-12.2) | -18.9 (-18.9) | |
| rf_path mu_min | 1.145 (1.112) | 1.124 (1.096) | 1.166 (1.137) | |
| calibrate code | 18 (17) | 23 (26) | 13 (13) | 19 (19) |
| calibrate nf_db | 4.09 (3.97) | 5.21 (4.90) | 4.71 (4.53) | 3.58 (3.37) |
| calibrate s11_db | -12.7 (-12.5) | -11.7 (-11.5) | -17.0 (-16.7) | -9.5 (-9.4) |
| calibrate mu_min | 1.134 (1.10) | 1.113 (1.09) | 1.154 (1.12) | 1.108 (1.07) |
| calibrate icp1db_dbm | -1.48 (1.61) | -3.77 (-0.88) | -1.55 (1.91) | -1.75 (1.25) |
| calibrate cal_balance_db | -0.02 (-0.21) | -0.18 (-0.34) | -0.13 (-0.21) | -0.31 (-0.41) |
| model error_db | 0.143 (0.138) | 0.131 (0.096) | 0.193 (0.116) | 0.124 (0.115) |
| model retrim_gain_min_db | 10.94 (10.29) | 11.29 (10.76) | 10.57 (9.58) | 11.29 (10.76) |
| model retrim_gain_max_db | 12.70 (13.78) | 13.42 (14.35) | 11.76 (13.10) | 13.42 (14.35) |

lna_core's own configuration ends SIGNOFF PASS with the diffusion load drawn (`signoff run signoff/lna_core.toml`, 2026-12-24, trim_range in range).

The price is noise. The tuned drain carries about 45% more real conductance for the same |Zd|, and the load alone three times as much, so the noise figure at code 16 rises by 0.16 to 0.19 dB. At tt the load now gives 0.19 of F - 1 (1.60), against 0.04 of 1.27 in the third pass of the RF path. At ss_hot the loop also lands three codes lower, because the gain at 85 C no longer falls as far, and the noise figure at the chosen code rises from 4.90 to 5.21 dB against the 5.5 dB limit. rf_path's code-16 figure at ss_hot (5.63 dB) is above 5.5 dB, but no row applies at that code. The input compression point falls by about 3 dB and stays far above its limit. The calibration lands closer to balance at every corner. At ss_cold the balance (-0.31 dB, stretch row) and S11 (-9.5 dB, stretch -10 dB) stay just outside their stretch limits, as before.

## Bench notes

- The rf_path post script ranked no device with the diffusion load in place, because it did not know the kit diodes inside res_generic_nd. It now groups the body and both diodes under the resistor.
- A second copy of envelope_detectors on the path's own nbias moved the gain at code 16 by 0.03 dB, because the detectors load nbias. The detector copy in the budget now has its own reference and supply, and the probes keep off the path's supply, so lna_power_mw is unchanged.
- The decision bench still carries its own copy of the drain (res_high_po l 6 and Ld 4.5 nH), which no longer matches the front end.
