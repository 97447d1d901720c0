# Offset bench timing and sources

## What failed

The offset bench strobed once, 290 ns after det_en, with cal fed from 50 ohm without the pad and mix from 80 ohm. The loop's first strobe comes 740 ns after det_en, cal reaches the detectors through the tester's 50 ohm with the calibration pad behind it, and mix is driven by the LNA's drain (review of the second landing, minor findings). The bench thus read the detectors before they settled from enable, with source impedances that the loop never sees.

## What changed

- Cal is fed as in the decision bench: the tester's 50 ohm source, cal_pad and the calibration arm of the switch into a 50 ohm stand-in for the LNA input. Mix is driven by the decision bench's drain stand-in: a current source into the load resistor, Ld and the legs' capacitance, coupled through Cout to mix with the mixer quad on it.
- The search runs in one transient at the state machine's cadence: the first strobe 740 ns after det_en, then one every 280 ns. The transient stops after each strobe, reads the decision 19 ns after the strobe rose, sets the drive's level for the next strobe with alter, and resumes. Every strobe after the first therefore also carries the residue of the strobes before it, as in the loop.
- The drive puts the first strobe within about 0.1 mV of balance at tt, its decision takes a bracket 8 mV wide on its side, and five more strobes leave 0.25 mV. Six strobes in 2.17 us replace seven transients of 320 ns.
- Ld of the drain stand-in made the solver reject about one time point in seven at the 20 ps maximum step (18,845 of 135,560 at tt), which cost about 13% of the run. The bench sets trtol to 20, which keeps the step at 20 ps as everywhere else in the run (36 rejected). The offset at tt without mismatch moved from -0.376 to -0.408 mV, inside the 0.25 mV bracket.

## Results

`signoff sim signoff/didztc.toml offset --corner tt --samples 12 -j 1`, which runs both offset rows, on this machine with other runs beside it, 2026-12-24:

| Figure | Before | After |
|---|---|---|
| Sigma at 27 C, 12 samples (mV, at most 1.5) | 1.440 | 1.143 |
| Mean at 27 C (mV) | +2.17 | -0.49 |
| Sigma at 85 C, 12 samples (mV, at most 1.5) | 1.566 | 1.320 |
| Mean at 85 C (mV) | +2.05 | -0.48 |
| Run time of the 24 samples, one at a time (s) | 2956 | 3160 |
| Run time per sample (s) | 123 | 132 |

The run time per sample grew by 7%.

The mean moved by 2.6 mV, which was the old bench's unequal source impedances and early strobe. The sigma figures do not compare sample for sample: the bench now holds the pad, the switch and the mixer quad, so a fixed seed gives the detectors and comparator other mismatch draws. A sigma from 12 samples has a standard error of about 21%, so part of the fall from 1.57 to 1.32 mV at 85 C may be the draw. `make offset-48` gives the sigma from 48 samples.
