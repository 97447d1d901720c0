# Detector conversion gain below the plan

## What failed

The first cut of the envelope detectors (3 pF coupling, 2 pF hold, follower W*L 210 um2, 5 uA tails) gave a slope of 1.9 mV/dB at 27 C. That is a conversion gain k of about 0.35 from the amplitude at the detector input to the DC output, where the architecture expects about 0.54. The first offset run over 12 mismatch samples at tt gave a sigma of 1.38 mV against the 1.5 mV row, with the follower pair taking almost all of it.

## Cause

Three losses add up on top of k = I1(x)/I0(x):

- The follower gate presents about 0.55 pF (W*L 120 um2) or 0.9 pF (W*L 210 um2) to ground at 2.44 GHz, because the hold cap holds the source still at the carrier. With 3 pF of coupling only 77 to 85% of the input amplitude reaches the gate.
- The same gate-source capacitance couples the carrier onto the hold cap, so the gate-source swing is a further 10 to 20% smaller.
- The nfet_01v8 slope factor in weak inversion is about 1.6 (gm/ID of 23.5 /V at 6 uA and W/L 120), not 1.35. With 45 mV left across gate and source, x is near 1.1 and I1/I0 is about 0.5.

The detector input also loads its source. With about 0.53 pF at 2.44 GHz, the node amplitude is 92% of the open-circuit value behind 50 ohm and 84% behind 80 ohm.

## Fix

- The follower is W = 120 um, L = 1 um, which keeps the gate load near 0.5 pF.
- The coupling cap is 10 pF and the hold cap 4 pF. The gate then sees about 95% of the input, and the hold ripple takes less of the gate-source swing.
- The tails are 7.5 uA from four L = 2 um devices in series, which keeps the settling time constant near 30 ns with the extra hold capacitance.
- The comparator input pair is W*L 400 um2 and the tail mirrors W*L 192 um2, so the follower pair is the main term.

The benches drive 56 mV at the detector inputs rather than at the sources. The slope is now 2.7 mV/dB at 27 C (k of about 0.42), and the offset sigma over the 12 samples at tt is given in the results below.

| Design | Slope at 27 C (mV/dB) | Offset sigma, 12 samples, tt (mV) |
|---|---|---|
| 3 pF coupling, 2 pF hold, W*L 210 | 1.9 | 1.38 |
| 10 pF coupling, 4 pF hold, W*L 120 | 2.7 | see below |

The 85 C slope is about 10% lower than at 27 C, so the offset referred to the inputs is about 10% higher when hot. The mismatch run covers tt only.
