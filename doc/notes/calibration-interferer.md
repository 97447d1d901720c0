# Calibration with a signal at the antenna

In calibration mode the antenna arm of the switch is off, but a phone transmitting near the wearable still reaches rf through it. The interferer bench (scripts/interferer.py) calibrates the front end three times at one corner: clean, and with -10 dBm at the antenna from 50 ohm at 1 MHz and at 5 MHz above the calibration tone. The tones start together at a zero crossing, so every run is repeatable. Each run's gain is read from .ac at the code that it picked (benches/frontend/interferer_ac.sp), which also prints the isolation from ant to rf in calibration mode with lna_core loading rf.

## What failed

`signoff sim signoff/didztc.toml interferer --corner tt --samples 0` at commit daa0035 (2026-12-24) gave:

| Run | Code | Gain (dB) | Shift (dB) |
|---|---|---|---|
| clean | 18 | 11.773 | |
| -10 dBm, 1 MHz | 13 | 10.736 | -1.037 |
| -10 dBm, 5 MHz | 18 | 11.773 | 0.000 |

The row cal_interferer_db (within 0.2 dB) fails at -1.04 dB. The isolation from ant to rf as loaded is 35.2 dB, and the calibration port reaches rf at -11.9 dB, so the interferer arrives 18.3 dB under the tone and the envelope at mix beats by about +1.0 and -1.1 dB. Detector A sees the tone alone.

The 5 MHz run keeps the clean code only through the beat's phase at the strobes. With the calibration tone moved by 180 degrees against the clock and the interferer (`--at tone_phase=180`), the clean run still picks code 18 and the 5 MHz run picks 15 (-0.57 dB), as the table of levels below shows.

The row runs at tt alone, because three calibrations take about 13 minutes a corner. The other corners fail as well (`signoff sim signoff/didztc.toml interferer --corner ss_cold,ss_hot,ff_hot -j 2 --samples 0`, commit 552bf20, 2026-12-24), and ss_hot is the worst, with 3.3 dB less isolation than tt:

| Corner | Isolation as loaded (dB) | Code clean, 1 MHz, 5 MHz | Shift at 1 MHz (dB) | Shift at 5 MHz (dB) |
|---|---|---|---|---|
| tt | 35.2 | 18, 13, 18 | -1.04 | 0.00 |
| ss_cold | 34.6 | 15, 13, 14 | -0.46 | -0.22 |
| ss_hot | 31.9 | 23, 15, 22 | -1.61 | -0.19 |
| ff_hot | 35.3 | 17, 13, 18 | -0.80 | +0.23 |

## Reading the loop

det_a and det_b are the preamplifier's outputs, so they move equally and oppositely and the pair det_b less det_a is what the comparator reads. Up to the first strobe both runs hold code 16, and the pair of the 1 MHz run differs from the clean one by a beat that reaches +17 mV near 800 ns. The 5 MHz beat is about 6 mV peak at the pair, because the detector passes less of it. Near code 18 one trim step is 0.21 dB and 4.4 mV at the pair, so the 1 MHz beat spans about four steps each way.

Strobe by strobe (pair in mV, decision high when the gain reads high):

| Strobe | Time (ns) | Clean: code tried, pair, decision | 1 MHz: code tried, pair, decision |
|---|---|---|---|
| 1 | 892 | 16, -2.81, low | 16, +11.02, high |
| 2 | 1172 | 24, +24.17, high | 8, -37.28, low |
| 3 | 1452 | 20, +6.41, high | 12, -25.81, low |
| 4 | 1732 | 18, -2.77, low | 14, +2.35, high |
| 5 | 2012 | 19, +1.50, high | 13, -11.97, low |

The clean run decides the MSB with 2.8 mV to spare. The beat adds 13.8 mV at the first strobe and clears the MSB, after which no code above 15 can be reached. At strobe 4 the beat, near its next peak, again reads code 14 as high, and the search ends at 13. One wrong early decision is enough, because the binary search has no redundancy.

## Level that the loop tolerates

The same calibrations were repeated with the level moved, at the bench's phase and with the calibration tone moved by 180 degrees (`make interferer-levels` runs both sets with their clean runs; the figures here come from the interferer calibrations run alone through the bench's functions at tt, 2026-12-24). The bench itself with `--at interferer_dbm=-30 --at tone_phase=180` at tt gave the same codes and strobe levels, clean run included (commit daa0035, 2026-12-24). The clean run picks code 18 at both phases, and one step there is 0.21 dB.

| Level at the antenna (dBm) | Same as an isolation of (dB) | 1 MHz, 0 deg | 5 MHz, 0 deg | 1 MHz, 180 deg | 5 MHz, 180 deg |
|---|---|---|---|---|---|
| -10 | 35.2 | 13 (-1.04 dB) | 18 | 19 (+0.21 dB) | 15 (-0.57 dB) |
| -20 | 45.2 | 15 (-0.57 dB) | 18 | | 19 (+0.21 dB) |
| -25 | 50.2 | 17 (-0.22 dB) | 18 | 18 | 18 |
| -30 | 55.2 | 18 | 18 | 18 | 18 |
| -35 | 60.2 | 18 | 18 | 18 | 18 |

At 0 degrees and -30 or -35 dBm every decision is the clean one, so the pair less the clean pair is the beat itself, sampled at the five strobes. A fit of a sine at the offset gives 1.93 and 1.08 mV peak at 1 MHz and 0.65 and 0.37 mV at 5 MHz. Both scale with the interferer's amplitude, so at -10 dBm the beat is 19.3 mV (4.4 steps, 0.9 dB) at 1 MHz and 6.5 mV (0.3 dB) at 5 MHz. At -25 dBm the 1 MHz beat adds about 3 mV at strobe 4, past the clean margin of 2.8 mV, and the search ends one step low.

The row allows 0.2 dB, just under one step, so it holds only while no decision flips. The clean run's smallest margin is 1.5 mV, at the last strobe. A beat under it flips nothing at any phase, which needs the 1 MHz beat 22 dB under its level at -10 dBm, so an isolation of at least 57.4 dB as loaded. -35 dBm (60.2 dB) meets it with 0.4 mV to spare. The 60 dB aimed at for a series-shunt-series antenna arm meets it by about as much, provided that it holds with lna_core loading rf, where the present arm reads 1.5 dB less than the 36.7 dB measured between 50 ohm ports (design review, Review of the second landing, P4). A mismatch sample with a smaller margin would need more, and so does ss_hot, whose isolation is 3.3 dB lower. A beat under half a step (2.2 mV) moves the code by one step at most, whatever the margins, which needs 54 dB.

## What the state machine can do

Nothing useful within 2 us, and the logic is left as it is.

- The beat is a slow gain error, not noise. A sign decision loses it only if the strobes behind one decision spread evenly over a whole beat period, which is 1 us at a 1 MHz offset. Five bits at 1 us each need over 5 us.
- The calibration takes 97 cycles (1.94 us) against the 2 us limit, so at most three cycles are free. Several strobes at the end of a bit, one cycle apart, cover 20 to 60 ns, under a sixteenth of a 1 MHz beat. They see the same error and vote the same way.
- Strobing earlier in the bit reads the detector before it settles. A bit already waits 14 cycles, and the detector's error 260 ns after an eight-step change is 0.055 dB at tt and up to 0.105 dB at ss_cold (the open detector_settling row, work-tree sign-off run of d215909, 2026-12-24).
- Repeating a decision that disagrees, or a redundant search with an extra bit, corrects a wrong early decision only if the later ones are right. The last decisions see the same beat, up to four steps at -10 dBm, so the final code is still wrong by that much, and each extra bit costs 14 cycles (111 cycles, 2.22 us).
- Reading detector B with the tone off can detect the interferer but not remove it. The tone comes from the tester, and a second calibration after a disturbed one cannot fit in 2 us.

The fix therefore lies in the switch's isolation in the antenna arm.

## With the new switch, and the MSB's margin

The antenna switch now isolates ant from rf by 64.0 dB as loaded at tt (note on the antenna switch's isolation). With it the 1 MHz run kept the clean code, but the 5 MHz run did not: `signoff sim signoff/didztc.toml interferer --corner tt --samples 0` at f402f02 (2026-12-24) gave code 15 clean and 17 at 5 MHz, a shift of +0.36 dB, with the pair at the first strobe +0.26 mV clean and -0.26 mV at 5 MHz.

The beat had become small, and the clean run had lost its margin instead. The re-centred Lg moved the balance at tt to about code 16.6, just above the MSB's threshold, and the first strobe read the pair about 2.3 mV high. Read every 50 ns in the loop nodes of the clean run, the pair swings to -43 mV as the arms change over and the detectors start, crosses zero near 600 ns, overshoots to +2.7 mV at 700 ns and is still falling by 2.5 mV each 100 ns at the first strobe (892 ns). So the MSB read +0.26 mV where its settled value was near -2 mV, and a 0.5 mV beat flipped it. The tt calibration then landed on code 15, 0.62 dB under 12 dB.

The state machine now waits 27 cycles before the MSB's bit, not 24, so the first strobe comes 800 ns after det_en. The calibration takes at most 100 cycles, 2.00 us at 50 MHz (1.987 us in the bench's phase). The benches that follow the loop's cadence (decision, offset and the detector's enable case) moved with it. With the wait (signoff sim at tt on the tree committed as c879910, 2026-12-24, run before the bond pads went into the bench's .ac deck, which the codes do not depend on):

| Run | Code | Pair at the first strobe (mV) | Shift (dB) |
|---|---|---|---|
| clean | 17 | -1.10 | |
| -10 dBm, 1 MHz | 17 | -0.94 | 0.00 |
| -10 dBm, 5 MHz | 17 | -1.32 | 0.00 |

The clean calibration at tt lands at -0.26 dB with the balance at -0.10 dB, and ff_hot keeps code 17 with its first strobe at -1.40 mV. The smallest margin left in the clean run is 0.35 mV, at the fourth strobe, which both interferer runs kept.
