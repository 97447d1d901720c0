# Whole front end: first calibration runs

## Calibration converged far from 12 dB

The first whole-front-end run at tt trimmed to code 3. The small-signal gain at that code
read 10.6 dB, while the RF path alone read 12.0 dB at code 16. Detector B's 5 pF input
coupling, which the RF path bench did not carry, tuned the LNA drain and raised the gain
at code 16 to 13.8 dB. Ld was lowered to 4.5 nH so that the drain runs below resonance
with the detector load on it, which brought code 16 back near 12 dB (note on the drain
load).

## Transient gain and small-signal gain disagreed

After calibration the transient read 11.5 dB against 12.1 dB from .ac at the same code.
When det_en fell, detector B's follower gate stepped down and pulled the DC of mix from
0.306 V to 0.21 V through its coupling capacitor. mix is held only by the mixer's bias
(about 5 kohm), so it recovered over several hundred nanoseconds, and the mixer's input
resistance, and with it the gain, moved during the measurement window. The fix belongs
to the detector, whose enable must not step the DC of mix.

## The MSB decision was wrong

At the first strobe, 460 ns after det_en rose, det_b read 10.9 mV below det_a, while the
settled difference at that code was +5.5 mV. Both outputs were still rising, and B more
slowly than A, because its coupling capacitor also kicks the DC of mix. The MSB was kept
and every later bit cleared, so the code stuck at 16.

## The arms differ with the detectors on

With the detectors enabled (calibration mode) the LNA gain read about 1.5 dB higher than
with them off (antenna mode), because detector B's input admittance changes when its
follower turns off. The plan books 0.1 dB for this. The calibrate bench prints
cal_balance_db (mix against cal in calibration mode at the chosen code) and arm_error_db
(the antenna gain less the gain the calibration believes it set).
