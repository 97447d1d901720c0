# Calibration transient run time

## What failed

With the reworked detectors and the drawn comparator, `signoff sim signoff/didztc.toml calibrate --corner tt --samples 2` stopped at the bench's 20 minute limit in all three runs (2026-12-23, eight simulations sharing eight cores). The plan caps the transient at 6 minutes on one thread.

## Cause

The configuration's reltol of 1e-4 sets the truncation error limit, and on the 2.44 GHz nodes that holds the step near 7 ps, a third of the 20 ps maximum step. A 400 ns slice of the calibration deck took 53,033 time points, 14,049 of them rejected, and 159 s of analysis; raising trtol to 20 changed neither figure. With reltol at 1e-3 the same slice took 21,214 points, 656 rejected, and 45 s.

## Fix

The calibration transient alone runs at reltol 1e-3 (calibrate.py, TRANSIENT_RELTOL). The small-signal deck, the detector, decision, offset and comparator benches keep 1e-4, so every figure that compares two detector outputs to a fraction of a millivolt open loop is still taken at the tighter tolerance. The code that the loop picks is held against the .ac balance at that code (cal_balance_db). The bench time-out is 50 minutes, because eight such runs share the cores in CI.
