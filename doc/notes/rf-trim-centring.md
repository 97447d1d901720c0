# RF path: trim range short of the loop's target at ss_hot

## What failed

With 32 fixed cascode units and the gain at code 16 centred just under 12 dB, the first calibration at ss_hot (calibrate, 2026-12-23) ended at code 15 with 10.10 dB, 2.60 dB below balance. The RF path reached only 12.64 dB at code 31 there.

## Cause

- The loop balances the calibration arm, and at ss_hot that arm needs about 12.65 dB of antenna gain: the pad at high resistance and the asymmetry of the two arms add about 0.65 dB (arm error +0.71 dB in the same run). The centring had been aimed at the printed pad attenuation as loaded, which is not what the loop holds.
- With f = (32 + code)/63, codes 16 to 31 span only 2.5 dB, while the untrimmed gain spreads 1.8 dB across corners.
- The MSB was cleared although every later bit was kept. The first strobe comes before the detectors have reached their working level (design review, finding L1), so the MSB was decided by offset. Centring at code 16 makes that decision count.

## Fix

The trim is back to 24 fixed units, f = (24 + code)/55, so codes 16 to 31 span 2.8 to 3.0 dB, and Ld is 2.95 nH. The whole front end then reads 10.20 dB at code 16 and 13.15 dB at code 31 at ss_hot, with the calibration arm 0.48 dB above balance at code 31, and 11.96 dB at code 16 at ff_hot. The MSB decision still depends on the detectors settling before the first strobe. With the present detectors the calibration (calibrate, 2026-12-23, 24 fixed units) still clears the MSB and ends at code 13 with 10.98 dB at tt (balance -1.01 dB) and at code 15 with 10.04 dB at ss_hot (balance -2.67 dB), against the codes near 18 and 28 that .ac puts at balance. The noise figure at those codes is 3.73 and 4.99 dB. Until the first strobe carries signal, the calibrated gain at ss_hot stands only 0.04 dB above the 10 dB limit.
