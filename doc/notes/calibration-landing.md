# Where the calibrated gain lands

The loop balances the tone at mix against the tone at the calibration port. Detector A reads the port node itself, so the trim sets mix/V(cal) to the pad's ratio, while the gain rows refer mix to half the antenna source's voltage. The two agree only while the LNA sees the same source impedance through the pad as through the antenna arm.

## What was found

The ff_hot trim lands about 1 dB below the ss trims, which is most of the margin that gain_frozen_low and gain_frozen_high share. We split the gain into its parts with .ac decks on the netlists of the .ci/run of 2026-12-23 (commit 4e4e53e), each corner at the code it calibrated to, and with a test current into rf to read the impedances there.

| Corner | Code | Gain (dB) | 2 V(rf)/Vs (dB) | V(rf)/V(cal), cal mode (dB) | Gain at balance (dB) | Source at rf, antenna | Source at rf, cal | LNA at rf |
|---|---|---|---|---|---|---|---|---|
| tt | 15 | 11.38 | +0.19 | -11.83 | 12.02 | 43.3 - j19.3 | 40.7 - j20.1 | 28.8 + j31.1 |
| ss_cold | 20 | 12.17 | +0.93 | -11.46 | 12.39 | 42.4 - j19.9 | 41.7 - j23.6 | 23.4 + j36.4 |
| ss_hot | 27 | 12.33 | +0.70 | -11.90 | 12.60 | 43.1 - j20.9 | 43.1 - j25.9 | 28.9 + j35.9 |
| ff_hot | 13 | 11.22 | -0.37 | -11.90 | 11.53 | 44.7 - j18.5 | 39.2 - j16.3 | 33.8 + j25.6 |

The core's gain from rf to mix cancels between the two paths, so the gain at balance is the difference of the two input transfers. The LNA's impedance at rf moves with process (S11 -5.2 to -9.2 dB there, before the switch's capacitance), and the antenna transfer follows it by 1.3 dB. The cal transfer follows it by only 0.44 dB, because the pad's source impedance moves with the poly corner (about 39 ohm at ff with res_low, 43 ohm at ss) and with its own capacitance, so it does not stay equal to the antenna arm's. The gain at balance therefore spans 11.5 to 12.6 dB before any balance error of the loop.

## Consequence

Centring the pad higher would lift ff_hot's lowest frozen gain but push ss_hot's highest toward 14 dB. With the reference cascoded (note on supply tracking) the sign-off run of 8e997ac (2026-12-23) reads 10.04 dB lowest at ff_hot and 13.42 dB highest at ss_hot, so both frozen rows are met, the low one by 0.04 dB. More margin needs the spread inside each corner to shrink further (the fold mirror in lna_core) or a loop that lands at balance (note on the detector level at the first strobe). A pad whose source impedance equals the antenna arm's at every poly corner is not possible with poly alone, so the 1.1 dB spread of the gain at balance is kept.
