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
- The offset search stops after seven steps, with a bracket of 0.08 to 0.17 mV (the first step lands about 3 mV from the trip point). At 27 C, samples 1 to 12 of make offset-48 read within 0.06 mV of the ten-step figures of the sign-off run.
- gain_tc ends its calibration transient 20 ns after done, since it needs only the code.

One calibration at tt with all of this (`signoff sim signoff/didztc.toml calibrate --corner tt --samples 0`, 2026-12-23, about eight simulations on eight cores) took 16 minutes for the transient and 18.5 minutes in all.

## Step and length of the long benches

The CI run took 45 to 56 minutes against 30, nearly all of it in the models configuration, where the calibrate, decision, gain_tc, detector and offset runs add up to about 375 core-minutes. We counted each bench's cost with `rusage` after every transient (the lines stay in the decks and in the calibration transient, so every log carries its counts). The counts below come from single runs at tt, 2026-12-23: `signoff sim signoff/didztc.toml BENCH --corner tt --samples 0`, and `--samples 2 -j 1` for offset.

| Bench | Transients | Time points | Rejected | Iterations |
|---|---|---|---|---|
| calibrate | calibration, 2355 ns | 124,962 | 3,980 | 370,371 |
| decision | 300 + 2510 + 3 x 1920 ns | 532,863 | 72,137 | 1,593,380 |
| detector | 6 x 600 + 3000 + 2200 ns | 440,209 | 5 | 1,321,403 |
| offset, one sample | 7 x 340 ns | 119,481 | 105 | 358,782 |

The detector and offset benches run at the 20 ps maximum step throughout. The calibration transient averages 19.5 ps and the decision bench 18.6 ps, with 13% of its steps rejected, so the truncation error at reltol 1e-4 is already near the limit there.

### Maximum step

We ran each bench at a 40 ps maximum step, with everything else unchanged. The calibration went through `signoff sim`; the other three were copies of the tt run folders' decks with only the maximum step changed, run with `ngspice -b`, and were stopped once the figures below were printed:

- Calibration at tt: 133,540 time points, 34,330 of them rejected, and 390,018 iterations, against 124,962 and 370,371. The pair at the first strobe moved from -0.34 to -1.17 mV, the MSB went the other way and the code from 15 to 18.
- Detector bench at tt: 25,596 to 29,489 points a 600 ns slope run, a fifth of them rejected, against 30,021. The 27 C slope moved from 2.033 to 1.965 mV/dB and settle_err_db from 0.0336 to 0.0211 dB, more than its whole limit of 0.01 dB.
- Offset bench, sample 1 at 27 C: 15,832 points a step (4,490 rejected) against 17,067, and the first step's input difference moved from -3.122 to -3.209 mV, more than the 0.05 mV the search may move.
- Decision bench, balance run: 22,337 points (6,861 rejected) against 18,661.

An 18 ps maximum in the decision bench's balance run halved the rejected steps but left 18,575 points and 55,447 iterations. The maximum step therefore stays 20 ps in every bench. Where the step could grow, the detectors' conversion and the tone readings move by more than the figures allow, and elsewhere the truncation error holds the step near 20 ps anyway.

### Lengths

The transients were read for time that no figure uses:

- The calibration's gain window after done is 100 ns instead of 200 ns (GAIN_WINDOW), which ends the transient at 2255 ns. From the waveforms of the 20 ps runs above, the gain over done + 150 to 250 ns reads 11.283 dB against 11.277 dB over 150 to 350 ns at tt, and 11.136 against 11.132 dB at ff_hot (`--corner ff_hot --samples 0`, code 13). The transient up to 2255 ns is the same, so the code and the strobe levels cannot change.
- The offset search reads the decision at 319 ns, just before the edge that ends the strobe, on which the state machine reads it, and stops at 320 ns instead of 340 ns.

Two cuts were measured on a copy of the tt decision deck that printed the balance and reference runs' readings (`ngspice -b`), and left out:

- The decision bench's balance drive read at 200 ns is within 0.05% of its value at 250 ns, but a shorter balance run saves under 1% of the bench.
- The working levels at the end of the decision bench's reference run still move after 300 ns at +0.8 dB. Read after 300 and 450 ns instead of 600 ns, first_level_err_b_mv would be 2.26 and 2.42 mV against 2.56 mV, so the tail stays.

The runs with both changes (the same commands, 2026-12-23) gave:

| Bench | Time points | Rejected | Iterations | Figures |
|---|---|---|---|---|
| calibrate, tt | 119,644 (was 124,962) | 3,794 | 354,836 (was 370,371) | code 15 and the five strobe pairs as before, gain_tran_db 11.283 (was 11.277), every other figure the same |
| offset, sample 1 at 27 C | 112,377 (was 119,481) | 83 | 337,436 (was 358,782) | offset_mv 0.724227, as before |
| offset, sample 2 at 27 C | 112,391 (was 119,497) | 90 | 337,525 (was 358,881) | offset_mv -0.138273, as before |
| offset, sample 1 at 85 C | 112,350 (was 119,455) | 70 | 337,288 (was 358,626) | offset_mv 0.761653, as before |
| offset, sample 2 at 85 C | 112,350 (was 119,455) | 70 | 337,290 (was 358,629) | offset_mv -0.0925394, as before |

### What is left

These changes take about 4% from each calibration and 6% from each offset sample, roughly 12 of the 375 core-minutes, so the configuration is still far over 200. The decision, detector and gain_tc benches are unchanged. Within these benches the time step cannot grow and we found no other transient time that a figure does not use, so the rest has to come from the cost of each time point (devices in the calibration deck), the state machine's cycle counts, or the number of runs that the rows ask for.

The detector bench's settle_err_db moved by 0.0125 dB between a 20 and a 40 ps maximum step, more than the row's limit of 0.01 dB, so that figure is not settled in the time step at 20 ps either. It should be checked at a finer step before it is trusted in either direction.
