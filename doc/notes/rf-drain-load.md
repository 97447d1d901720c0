# RF path: detector B tunes the drain node

## What failed

The whole front end read 13.8 dB at code 16 at tt while the RF path bench read 12.0 dB, so the calibration trimmed down to code 3, where the noise figure is about 1 dB worse than at code 16.

## Cause

Detector B hangs on mix through its 5 pF coupling capacitor. The first-cut bench had no detector, so Ld (5.5 nH) was chosen against a drain node that is missing that capacitance. In the front end the added capacitance moves the drain tank toward 2.44 GHz and the gain rises by 1.7 dB.

## Fix

The RF path bench now instances envelope_detectors, switched off, on mix. Ld was lowered to 4.5 nH, which leaves the drain node below resonance and brings the gain at code 16 back near 12 dB at tt. We detune instead of lowering the load resistor because the noise referred to the input from the drain network depends on its real conductance and on the steered fraction f, not on its reactance. A lower resistor would add conductance, while detuning lets the calibration choose a higher code for the same gain.
