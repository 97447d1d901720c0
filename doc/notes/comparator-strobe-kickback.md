# Strobe kickback on the hold nodes

## What failed

In the calibration transient every strobe pulled det_a and det_b from 1.49 V down to 0.85 V. After the comparator reset they stood 0.2 V to 0.6 V above their level and recovered at the tails' slew rate over most of the next bit, so det_b less det_a wandered by 1 to 3 mV (0.4 to 1.1 dB) from one decision to the next.

## Cause

The StrongARM input pair (W 300 um, L 2 um each, W*L 600) sat directly on the 1 pF filter caps behind 8 kohm. When strobe fires, both input devices go from cut off to fully inverted with source and drain near 0 V, so each gate draws about Cox*W*L*(Vin - Vt), roughly 2.5 pC, from its filter node. The filter node fell, the follower recharged the hold at the dips, and on reset the charge came back and left the hold high. A peak detector discharges only through its tail, so the error decayed at 1.5 V/us.

## Fix

- A static preamplifier now sits between the filters and the comparator inside envelope_detectors. It is an NMOS pair (two W 100 um, L 4 um units a side) on a 20 uA tail from nbias, with 29 kohm res_high_po_1p41 loads and 0.25 pF on each output. The pair is cross-wired, so det_b rises with filt_b, and its gain is about 6 at tt. Its gate charge does not change with strobe, and its outputs are resistive, so a kick on det_a or det_b recovers linearly in a few ns and never reaches the hold.
- With the preamplifier gain ahead of it, the StrongARM pair shrank to W 16 um, L 2 um (W*L 32). Its gate charge is about 0.15 pC a strobe, taken from the preamplifier outputs.
- The preamplifier is off with det_en low (tail switch at the top of its stack), and its outputs then rest at vdd.
- The comparator bench now feeds each input through the preamplifier's load (29 kohm, 0.25 pF) at about vdd less 0.29 V.

The detector outputs proper are filt_a and filt_b. det_a and det_b keep their names as the ports that the comparator reads.
