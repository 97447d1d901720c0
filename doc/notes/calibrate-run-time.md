# Calibration transient run time

## What failed

With the reworked detectors and the drawn comparator, `signoff sim signoff/didztc.toml calibrate --corner tt --samples 2` stopped at the bench's 20 minute limit in all three runs (2026-12-23, eight simulations sharing eight cores). The plan caps the transient at 6 minutes on one thread.

## Cause

The configuration's reltol of 1e-4 sets the truncation error limit, and on the 2.44 GHz nodes that holds the step near 7 ps, a third of the 20 ps maximum step. A 400 ns slice of the calibration deck took 53,033 time points, 14,049 of them rejected, and 159 s of analysis; raising trtol to 20 changed neither figure. With reltol at 1e-3 the same slice took 21,214 points, 656 rejected, and 45 s.

## Fix

The calibration transient alone runs at reltol 1e-3 (calibrate.py, TRANSIENT_RELTOL). The small-signal deck, the detector, decision, offset and comparator benches keep 1e-4, so every figure that compares two detector outputs to a fraction of a millivolt open loop is still taken at the tighter tolerance. The code that the loop picks is held against the .ac balance at that code (cal_balance_db). The bench time-out is 50 minutes, because eight such runs share the cores in CI.

## Check of the tolerance

One calibration deck at tt (the circuit of 2026-12-23 03:32, lna_core and detectors as schematics, comparator drawn) was run at both tolerances. Both pick code 15 with the same five decisions, and det_b less det_a at the five strobes reads +2.99, -26.60, -13.88, -6.63 and -3.49 mV at 1e-4 and +3.19, -26.56, -13.76, -6.45 and -3.26 mV at 1e-3. These are the preamplifier outputs, where one trim step is about 3 mV, so the two tolerances differ by less than a tenth of a step. The 1e-4 run took about 32 minutes and the 1e-3 run about 17 minutes, each sharing the cores with eight other simulations.

## Time-out of the decision bench

The CI run of the commit that added the decision bench stopped at its 30 minute default at ss_cold, with eight simulations sharing the cores (it took 24 minutes a corner in the sign-off run before). The whole .ci/run took 98 minutes, close to CI's 120.

A 300 ns slice of the calibration deck at tt, run alone, has 1,632 equations, 15,876 time points and 47,083 iterations in 79 s, of which 60 s are device evaluation. The step stays at the 20 ps maximum. KLU, bypass, trtol 15 and 30, and reltol 2e-3 each changed the time by less than 5%, and gear was slower, so the cost is set by the number of devices and the carrier. The deck then held 287 MOSFETs, 110 of them fingers of the extracted switch and comparator.

What changed:

- make merged folds each group of parallel fingers of the extracted switch, comparator and lna_core into one device with the summed width, areas and perimeters, and keeps every capacitor (note on the RF path with the drawn core). The switch goes from 50 MOSFETs to 4, the comparator from 60 to 32, and lna_core from 292 to 20, which lets lna_core be simulated extracted.
- The decision bench has a 50 minute limit, and the long benches (calibrate, decision, gain_tc, detector, offset) come first in the configuration, so the short ones fill the cores beside them.
- The offset search stops after seven steps, with a bracket of 0.125 mV. At 27 C, samples 1 to 12 of make offset-48 read within 0.06 mV of the ten-step figures of the sign-off run.
- gain_tc ends its calibration transient 20 ns after done, since it needs only the code.

One calibration at tt with all of this (`signoff sim signoff/didztc.toml calibrate --corner tt --samples 0`, 2026-12-23, about eight simulations on eight cores) took 16 minutes for the transient and 18.5 minutes in all.
