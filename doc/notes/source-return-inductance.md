# Source return inductance

## What failed

The RF benches took M1's source return as an ideal 0.4 nH to ground. That inductance is the whole path from M1's source to the board's ground plane, on-chip return, ground bonds and package included, so it spreads with the assembly. With 0.5 nH more, less than one bond wire, the gain at code 16 fell from 11.57 to 9.19 dB at tt and from 10.20 to 8.35 dB at ss_hot, and the noise figure at ss_hot rose from 5.45 to 6.00 dB (review of the second landing, P7).

## What changed

- rf_loads takes Ls as a parameter (default 0.4n). Its comment states what it stands for: the on-chip return, about four ground bonds in parallel to the package's exposed pad, and the package. It uses the coil subcircuit of the other coils (Q of 10 at 2.44 GHz).
- rf_path runs, at every corner, Ls at its nominal value and 0.1 and 0.2 nH either side. For each it prints the change of gain and noise figure at code 16, and the trim code that reaches 12 dB. The code comes from a search in .ac made as the loop's SAR makes it, one bit at a time from the MSB, then read between the code found and the next (or past code 0 or 31). With 0.2 nH more it also prints the noise figure at the code nearest 12 dB.
- Three rows hold this: the 12 dB code with 0.2 nH more at most 31 (ls_trim_plus), the same with 0.2 nH less at least 0 (ls_trim_minus), and the noise figure with 0.2 nH more at the code nearest 12 dB at most 5.5 dB (ls_noise_plus), at every corner.

The target is 12 dB, not the code that the loop picks. The loop balances the calibration arm and lands a little away from 12 dB (by up to three codes above the 12 dB code at ss_hot in the sign-off run of d215909), and rf_path does not run the loop. The shift of the code with Ls is what matters, and it is nearly the same for both targets.

## Results

`signoff sim signoff/didztc.toml rf_path --corner CORNER --samples 0`, 2026-12-24:

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| Gain at code 16, nominal Ls (dB) | 11.66 | 11.91 | 11.14 | 11.86 |
| Gain change at code 16, -0.2 / -0.1 / +0.1 / +0.2 nH (dB) | +1.06 / +0.52 / -0.49 / -0.95 | +0.95 / +0.46 / -0.44 / -0.86 | +0.93 / +0.45 / -0.43 / -0.84 | +1.18 / +0.57 / -0.54 / -1.05 |
| NF at code 16, nominal Ls (dB) | 4.18 | 3.62 | 5.62 | 4.55 |
| NF change at code 16, -0.2 / -0.1 / +0.1 / +0.2 nH (dB) | -0.23 / -0.12 / +0.12 / +0.24 | -0.20 / -0.10 / +0.11 / +0.21 | -0.23 / -0.12 / +0.12 / +0.25 | -0.25 / -0.13 / +0.13 / +0.27 |
| 12 dB code, -0.2 / -0.1 / 0 / +0.1 / +0.2 nH | 12.4 / 14.8 / 17.5 / 19.8 / 22.0 | 12.0 / 14.1 / 16.4 / 18.5 / 20.4 | 15.5 / 17.9 / 20.0 / 22.1 / 24.3 | 11.0 / 13.6 / 16.6 / 19.0 / 21.4 |
| NF with +0.2 nH at the code nearest 12 dB (dB) | 3.98 (code 22) | 3.54 (code 20) | 5.24 (code 24) | 4.44 (code 21) |

Each 0.1 nH moves the gain by about 0.45 to 0.55 dB and the 12 dB code by about 2.1 to 2.5 codes. The trim covers 0.2 to 0.6 nH at every corner with at least 6.7 codes to spare at the top (ss_hot) and 11 at the bottom (ff_hot). The noise figure at code 16 at ss_hot is already over 5.5 dB with the nominal Ls, but the loop does not stay at code 16 there: at the code that restores 12 dB with 0.2 nH more the noise figure is 5.24 dB, because a higher code steers more of M1's signal current into the load, above the noise of the load and the mixer.

The loop sees Ls as part of the LNA's gain and trims it out, so the spread costs trim range and, with less Ls, noise margin only at the low codes. The datasheet states the allowed range of the source return and the bonds assumed.
