# Spread of the .ac solution between equivalent decks

The calibration, small-signal and frozen-code decks moved from Python strings into plain decks. At tt, gain_tc then read a TC of 1049 ppm/C where the sign-off run had read 1017 ppm/C, with the same code (17) and the same lowest and highest gain (11.05 and 12.67 dB).

## What was found

We ran both versions of the sweep in one run folder with signoff's .spiceinit, at code 17, tt, 1.8 V (gain as 2|V(mix)|, 2.44 GHz):

| Deck | -40 C | -15 C | 10 C | 35 C | 60 C | 85 C |
|---|---|---|---|---|---|---|
| earlier sweep deck, SPARSE | 4.16707 | 4.06855 | 3.94428 | 3.85818 | 3.75375 | 3.66974 |
| the same, stepped tone removed, SPARSE | 4.18336 | 4.06719 | 3.94360 | 3.85818 | 3.76096 | 3.66974 |
| frozen_sweep.sp, SPARSE | 4.17521 | 4.05136 | 3.94496 | 3.85818 | 3.74654 | 3.66276 |
| both earlier decks, KLU | 4.17586 | 4.06855 | 3.94496 | 3.85073 | 3.76096 | 3.66205 |
| earlier deck, SPARSE with pivrel 0.5 | 4.17521 | 4.06787 | 3.95265 | 3.85889 | 3.76168 | 3.66974 |

Every node of the operating point agreed within 2 uV between the decks (906 nodes at -40 C), and M1's current to ten digits. The spread is in the .ac solve itself: points move by up to 0.4% (0.035 dB) when lines are added, removed or reordered, and a tighter pivot threshold does not remove it. The matrix holds megohm strings (the detectors' rest string and keeper, the mixer's bias resistors) beside coils and ports of a few ohms, which is the likely cause.

The model's block decks show the same. After they moved into plain decks, the core and input decks gave the same values to the digit, while the load deck with the detectors on moved by up to 0.6% (ztdet at 27 C and 1.8 V), and model error_db at tt went from 0.117 to 0.123 dB.

## Consequence

Single .ac figures carry about +/-0.03 dB of solver spread, and a TC from six such points about +/-30 ppm/C. Every margin in the specification table is larger, so no row changes its verdict. We keep the default solver, because KLU breaks .noise, and read a difference under 0.05 dB between two decks as this spread, not as a circuit change.
