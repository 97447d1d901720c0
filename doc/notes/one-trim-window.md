# One trim over the temperature and supply ranges

The calibration runs once, at power-up, at whatever temperature and supply the radio meets, and its code is then held. The gain after that one trim must stay within 10 to 14 dB from -40 to 85 C and 1.62 to 1.98 V. The `retrim` bench calibrates the whole front end with its state machine at -40 C and 1.98 V and again at 85 C and 1.62 V, at the corner's process, and reads each frozen code by .ac over the ranges (-40 to 85 C in 25 C steps, 1.62, 1.8 and 1.98 V). Those two ends give the lowest and highest gains, because the gain falls hot and at low supply. The bench also runs the model bench in the same folder and compares the model's window after the same two trims.

## What failed

Before the mends the window failed at three corners (`signoff sim signoff/didztc.toml retrim`, 2026-12-24, main before the load and supply changes):

| Corner | Trim at -40 C, 1.98 V: code, landing, lowest | Trim at 85 C, 1.62 V: code, landing, highest | Model against transistors |
|---|---|---|---|
| tt | 12, 11.57 dB, 9.96 dB | 21, 11.90 dB, 13.53 dB | 0.33 dB |
| ss_hot | 17, 12.21 dB, 10.46 dB | 26, 12.28 dB, 14.04 dB | 0.39 dB |
| ff_hot | 8, 11.08 dB, 9.52 dB | 15, 11.28 dB, 12.86 dB | 0.30 dB |

Two causes added. With the code frozen, the gain spanned about 1.6 dB over the ranges, about 1.1 dB from temperature (near -1000 ppm/C) and 0.55 dB from supply (M1's current rose 6 to 8% from 1.62 to 1.98 V). And the point where the loop lands moves with process, about 1 dB between ff_hot and ss_hot.

## What changed

- The load is n+ diffusion on a drain tuned by Ld, so the gain's TC fell to a few hundred ppm/C (note on the gain temperature law).
- lna_core's replica loop tracks the supply, so M1's current moves 1.2 to 1.4% over the range (note on the replica loop).
- The pad's series and output arms are n+ diffusion, so the point where the loop lands spreads less over the resistor corners (note on the calibration pad in n+ diffusion).

With the load alone (main at 1fb4091, 2026-12-24), tt read 10.83 to 12.58 dB and ff_hot 10.29 to 11.68 dB, with the model within 0.15 and 0.26 dB.

## Result

`retrim` in the work-tree sign-off run of d215909 (2026-12-24):

| Corner | Trim at -40 C, 1.98 V: code, landing, lowest | Trim at 85 C, 1.62 V: code, landing, highest | Model against transistors |
|---|---|---|---|
| tt | 14, 11.33 dB, 10.66 dB | 21, 12.09 dB, 12.75 dB | 0.15 dB |
| ss_hot | 15, 11.57 dB, 10.68 dB | 23, 12.28 dB, 13.18 dB | 0.31 dB |
| ff_hot | 13, 10.93 dB, 10.42 dB | 18, 11.83 dB, 12.05 dB | 0.28 dB |

retrim_low and retrim_high are met at the three corners, and the model's window agrees within 0.31 dB. The aim of 10.5 to 13.5 dB is met except at ff_hot's low end (10.42 dB).

`make retrim-ends` calibrated at all four ends and at 27 C and 1.8 V at the same corners (signoff sim on the same tree, 2026-12-24, beside the sign-off run). Each cell gives the code, the landing and the lowest and highest gain over both ranges with that code frozen, in dB:

| Trim at | tt | ss_hot | ff_hot |
|---|---|---|---|
| -40 C, 1.62 V | 15, 11.27, 10.89 to 11.54 | 15, 11.34, 10.68 to 11.57 | 14, 10.84, 10.66 to 11.26 |
| -40 C, 1.98 V | 14, 11.33, 10.66 to 11.31 | 15, 11.57, 10.68 to 11.57 | 13, 10.93, 10.42 to 11.03 |
| 27 C, 1.8 V | 18, 11.78, 11.46 to 12.11 | 19, 11.86, 11.48 to 12.37 | 15, 11.30, 10.89 to 11.50 |
| 85 C, 1.62 V | 21, 12.09, 12.09 to 12.75 | 23, 12.28, 12.28 to 13.18 | 18, 11.83, 11.45 to 12.05 |
| 85 C, 1.98 V | 19, 11.90, 11.68 to 12.33 | 22, 12.31, 12.09 to 12.99 | 17, 11.83, 11.23 to 11.83 |

Over every trim point and corner the gain stays within 10.42 to 13.18 dB. The landing itself moves by about 0.8 dB between a trim at -40 C and one at 85 C, because the pad's diffusion arms rise about 8% when hot. That shift now sets most of the window, more than the frozen code's own swing of about 0.6 dB over the ranges.
