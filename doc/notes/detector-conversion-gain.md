# Detector conversion gain below the architecture estimate

## What failed

The first cut of the envelope detectors (3 pF coupling, 2 pF hold, follower W*L 210 um2, 5 uA tails) gave a slope of only 1.0 mV/dB at 27 C for a 56 mV tone at the source. The architecture expects a conversion gain k of about 0.54, or 3.5 mV/dB. A second cut (5 pF coupling, 4 pF hold, W*L 120 um2) reached 1.9 mV/dB, still k of about 0.35 at the detector input, and its offset over 12 mismatch samples at tt was 1.38 mV against the 1.5 mV row.

## Cause

Three losses add up on top of k = I1(x)/I0(x):

- The follower gate presents about 0.55 pF (W*L 120 um2) or 0.9 pF (W*L 210 um2) to ground at 2.44 GHz, because the hold cap holds the source still at the carrier. With 3 pF of coupling only 77 to 85% of the input amplitude reaches the gate.
- The same gate-source capacitance couples the carrier onto the hold cap, so the gate-source swing is a further 10 to 20% smaller.
- The nfet_01v8 slope factor in weak inversion is about 1.6 (gm/ID of 23.5 /V at 6 uA and W/L 120), not 1.35. With 45 mV left across gate and source, x is near 1.1 and I1/I0 is about 0.5.

The detector input also loads its source. With about 0.53 pF at 2.44 GHz, the node amplitude is 92% of the open-circuit value behind 50 ohm and 84% behind 80 ohm.

## Fix

- The follower is W = 120 um, L = 1 um, which keeps the gate load near 0.5 pF.
- The coupling cap is 10 pF and the hold cap 4 pF. The gate then sees about 95% of the input, and the hold ripple takes less of the gate-source swing.
- The tails carry 7.5 uA each from six L = 2 um devices in series (W*L 432 um2), which keeps the settling time constant near 30 ns with the extra hold capacitance.
- The comparator input pair is W*L 600 um2 and its latch devices W = 16 um, L = 0.5 um. Alone, with DC inputs, it showed 0.25 mV sigma over 16 scratch mismatch samples (0.32 mV with W*L 400 um2 and W = 8 um latch devices).

The benches drive 56 mV at the detector inputs rather than at the sources.

| Design | Slope at 27 C (mV/dB) | Offset sigma, 12 samples, tt (mV) |
|---|---|---|
| 3 pF coupling, 2 pF hold, W*L 210, 5 uA tails, 56 mV at the source | 1.0 | not run |
| 5 pF coupling, 4 pF hold, W*L 120, 7.5 uA tails, 56 mV at the source | 1.9 | 1.38 |
| 10 pF coupling, 56 mV at the inputs | 2.8 | 1.21 |
| as above, top divider switch (mismatch draws shifted) | 2.7 | 1.66 |
| final: comparator W*L 600, tails W*L 432 | 2.7 | 1.33 |

The fourth row changed only common-mode parts, but it moved the instance list and so the mismatch draw of every sample. The spread between the third and fourth rows shows how loosely twelve samples fix a sigma (about 20%).

Our estimate of the terms referred to the inputs is about 1.1 mV for the follower pair, 0.6 mV for the comparator and 0.25 mV for the tails, so the true sigma sits near 1.3 mV and the row has little margin. The 85 C slope is about 10% lower than at 27 C, and the offset referred to the inputs is about 10% higher when hot. The mismatch run covers tt only.

A larger follower would cut its term but adds gate load at cal and mix. A further gain would need a detector with a slope factor near 1.
