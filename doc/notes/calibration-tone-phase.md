# Calibration at three tone phases

The calibration tone's phase against the 50 MHz clock is arbitrary in use, so the closed loop was repeated at tt with the tone at 0, 120 and 240 degrees (`make cal-phases`, which runs `signoff sim signoff/didztc.toml calibrate --corner tt --samples 0 --at tone_phase=0,120,240`).

## What failed

The first version added the phase inside the sine, sin(2*pi*f*time + phase), with the tone present from time zero. On 2026-12-23 (commit 78a4990 with the option added) it gave:

| Phase (degrees) | Pair at strobes 1 to 5 (mV) | Code | cal_balance_db |
|---|---|---|---|
| 0 | -0.45, -27.98, -15.43, -8.67, -5.81 | 15 | -0.58 |
| 120 | +22.87, -21.28, -13.47, -8.34, -5.75 | 15 | -0.58 |
| 240 | -23.91, +21.47, +7.17, +0.24, -2.73 | 17 | -0.21 |

The pair read about +49 and -51 mV at 500 ns at 120 and 240 degrees, and the difference decayed with a time constant near 250 ns, with the sum of det_a and det_b unchanged.

## Cause

A sine source that is not zero at time zero enters the operating point with a DC value of 0.87 times its amplitude. Detector A's 10 pF coupling capacitor charges to that value, and the offset then decays through the 20 kohm gate feed while the first strobes are read. A tester's tone that has been on for a while has no such step. The decision bench already ramps its tones in over 20 ns for the same reason.

## Fix

The tone is now delayed by phase/(360*f) and starts at a zero crossing (scripts/calibrate.py); at 0 degrees the deck is as before. The runs at 120 and 240 degrees were repeated the same day, and the 0 degree row is the run above:

| Phase (degrees) | Pair at strobes 1 to 5 (mV) | Code | cal_balance_db |
|---|---|---|---|
| 0 | -0.45, -27.98, -15.43, -8.67, -5.81 | 15 | -0.58 |
| 120 | -0.65, -27.87, -15.21, -8.75, -6.26 | 15 | -0.58 |
| 240 | -0.04, -27.43, -14.88, -8.49, -5.61 | 15 | -0.58 |

The loop picks the same code at the three phases, and the first strobe moves by 0.6 mV between them. The miss at balance is the same at every phase and comes from the first strobe (note on the detector level at the first strobe).
