# Decision bench: where the balance is set

The decision bench drives the drain with a current source and scales it so that the tone at mix equals the tone at cal, then steps the drive by +0.8, -0.8, +0.4, -0.4 and +0.2 dB about that balance and checks each comparator decision against the sign of the measured tone ratio.

## What failed

In the work-tree sign-off run of d215909 (2026-12-24) the bench read two wrong decisions at ss_cold, both at the +0.2 dB step. Every step reached the detectors about 0.2 dB low there (+0.60, -1.05, +0.22, -0.61 and -0.006 dB), so the +0.2 dB step arrived at balance, where the pair read +0.16 mV and the verdict turned on 0.04 dB. At tt, ss_hot and ff_hot the steps arrived 0.05 to 0.09 dB low.

## Cause

The drive was scaled linearly from a 1 mA run, where mix carries about 81 mV, down to the 55 mV of the calibration tone, and the tones were read 250 ns into the run. Detector B rectifies on the tone's peaks, so its load on mix depends on the amplitude, and at 250 ns it was still settling from enable. The stand-in for the drain now follows the front end's tuned drain, whose higher impedance passes that load change to mix more strongly than the old detuned one.

## Fix

The balance run reads the tones at 680 to 697 ns, just before the first strobe, and a second run at the scaled drive refines it. At ss_cold the steps then arrive at +0.81, -0.84, +0.43, -0.40 and +0.20 dB, and the bench reads no wrong decision at ss_cold and tt (`signoff sim signoff/didztc.toml decision --corner ss_cold,tt`, 2026-12-24). Reading at 680 ns alone moved the steps by only 0.02 dB. The two balance runs add about 1.4 us of simulated time a corner.
