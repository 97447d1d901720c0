# Real-number model of the front end

model/rx_frontend_model.sv computes the gain from the antenna pad, driven from 50 ohm, to mix, referred to half the source voltage, as the architecture writes it (section Design):

    G = 2 * S * f(code) * wT * RL / (w0 * |Rs + Rloss + wT*Ls + jX|)

with f(code) = F + (1 - F)*code/31, the binary law of the trim with the fixed share F fitted. Two terms are added to the equation of the architecture. S is the share of the source voltage that reaches rf open-circuited (about 0.88, the shunt capacitance at rf), and X is the reactance left in the input loop (about 12 ohm at tt), added in quadrature. Both come from the same block simulations as the other terms.

The model also gives the calibration path |V(mix)|/|V(cal)| with the calibration arm as the source, the detectors on, and the detector conversion n*phiT*ln(I0(x)) with n = 1.6 and a loss factor of 0.78. That factor is the architecture's measured k of 0.42 at 27 C against I1(x)/I0(x), taken from the architecture's section Signal levels. Both detectors use it, so it moves no decision. On each strobe with det_en high, decision goes to 1 after 1 ns when detector B, with OFFSET_MV added at its input, reads above detector A.

## Fit

scripts/model.py runs three block decks at the corner's process, each at -40, 27 and 85 C and 1.62, 1.8 and 1.98 V, nine points in all. Each quantity gets a law p0*(1 + t1*dT + t2*dT^2 + v1*dV + tv*dT*dV) by least squares about 27 C and 1.8 V. The reactances can pass through zero, so their terms are added in ohms.

| Parameter | Block simulation | What is read |
|---|---|---|
| WT_RAD_S and its law | lna_core with the reference, kit buffers on the cascode gates, bench Ls, current fed into lg, drain held at vdd | w0 times the current gain to the drain at code 31, where every leg feeds the load |
| FIXED_SHARE | the same | drain current at code 0 over code 31 (the MSB pair is never measured alone) |
| LS_H | the same | Re(Zin at lg) less the Ls coil's resistance, over wT |
| SHARE, RLOSS_OHM, X_OHM | antenna_switch in antenna mode with the cal_pad behind it, bench Lg and Ls alone, wire loads from the assembled front end | open-circuit voltage at rf, source impedance at rf plus Lg and Ls loss (less 50 ohm), and the loop's reactance with Zin |
| RL_OHM, RL_CODE | lna_core with Ld, the mixer quad and the detectors (off) on mix, current fed into the drain | V(mix) over the drain current at codes 0 and 31 |
| DETECTOR_LOAD | the same with det_en high | change of that load |
| CAL_SHARE, CAL_DR_OHM, CAL_DX_OHM, CAL_PORT_MV | antenna_switch in calibration mode with the cal_pad | V(rf)/V(cal) open-circuited, and the arm's source impedance at rf with the cal node held, against the antenna arm's |

The whole front end's .ac at codes 4, 16 and 28 at the corner is run last and only compared. The bench takes about 20 s a corner on one thread.

## Agreement

From `signoff sim signoff/didztc.toml model --corner CORNER --samples 0` at each corner on 2026-12-23, lna_core, the switch, the pad and the detectors extracted:

| Corner | Model at 4, 16, 28 (dB) | Transistors at 4, 16, 28 (dB) | error_db |
|---|---|---|---|
| tt | 8.55, 11.68, 14.01 | 8.51, 11.54, 13.99 | 0.138 |
| ss_cold | 8.36, 11.47, 13.79 | 8.32, 11.36, 13.76 | 0.115 |
| ss_hot | 7.22, 10.33, 12.65 | 7.20, 10.24, 12.64 | 0.096 |
| ff_hot | 8.82, 11.98, 14.33 | 8.84, 11.86, 14.37 | 0.116 |

The largest error is always at code 16, where only the MSB pair steers. The transistors read about 0.2 dB under the binary law through codes 0 and 31 there at tt, which the model cannot follow without measuring the MSB pair alone.

The temperature and supply laws were checked once outside the bench. The calibrate bench's frozen-code deck (.ac at -40, 25 and 85 C and 1.62 and 1.98 V) was run at codes 8 and 24 at the tt, ss_hot and ff_hot processes, and the model, read from its table, was within 0.13 dB of every point.

## Balance and the gain window

The model's balance point (model_balance_db) is 12.13 dB at tt, 12.57 at ss_cold, 12.74 at ss_hot and 11.60 at ff_hot. A scratch .ac of the whole front end at tt put it at 11.99 dB at code 16. The detector load change in the model is the small-signal one (about 0.1 dB). The 0.4 dB that detector B adds at the calibration amplitude is not in it.

For the gain window after one trim, the bench runs rtl/calibration_sar.sv in Icarus around four copies of the model, at -40 and 85 C and 1.62 and 1.98 V with no offset. It then holds each code over -40 to 85 C (5 C steps) and 1.62 to 1.98 V (five supplies). From the same runs:

| Corner | Codes (-40 C 1.62 V, -40 C 1.98 V, 85 C 1.62 V, 85 C 1.98 V) | retrim_gain_min_db | retrim_gain_max_db |
|---|---|---|---|
| tt | 16, 13, 22, 20 | 10.29 | 13.78 |
| ss_cold, ss_hot | 21, 18, 28, 26 | 10.76 | 14.35 |
| ff_hot | 10, 8, 16, 14 | 9.58 | 13.10 |

At a frozen code the gain moves 1.5 to 1.7 dB over the two ranges, and the balance spreads 1.1 dB over the processes. A trim at the hot, low-supply end then lands 14.35 dB at -40 C and 1.98 V at ss, and a trim at the cold, high-supply end lands 9.58 dB at 85 C and 1.62 V at ff. The rows gain_retrim_low and gain_retrim_high are listed as pending with these figures.

## Table for plots

Every run writes model_gain.csv to its run folder (spec/model/CORNER/ under --out) with the columns code, temp_c, vdd_v and gain_db, for codes 0 to 31, -40 to 85 C in 5 C steps and 1.62 to 1.98 V in five steps. model_parameters.txt beside it holds the fitted parameters. The model's defaults are the tt fit.

## Planted fault

tests/faults/msb_size.patch draws and netlists the MSB pair at the LSB's size. The bench at tt in a patched copy, after make merged, gave error_db = 2.26 dB. The model read 10.10, 12.00 and 13.58 dB and the transistors read 10.73, 9.74 and 13.25 dB at codes 4, 16 and 28.
