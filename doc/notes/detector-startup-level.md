# Detector level at the first strobe

## What failed

In the calibration transient det_a and det_b sat at 1.538 V from enable until about 450 ns and reached their working level near 1.10 V only before the third strobe. At the first strobe det_b less det_a read +0.09, +0.31 and -0.21 mV in three runs, whatever the gain, so the MSB was decided by offset. The detector_enable row passed because both outputs were dead alike. In the loop the pair also read about 2 mV (0.8 dB) high at the last strobes, and the loop settled 0.4 to 1.0 dB below balance.

## Causes

- nbias came up slowly (see the note on the reference nbias slew), so the tails ran short for several hundred ns.
- With det_en low the holds rest at hold_rest, and hold_rest came from a replica follower whose tail was a mirror of nbias. Before en the reference is off, so hold_rest floated to 1.54 V, and on enable each hold had to come down about 0.43 V on its tail alone.
- The carrier shifts each follower gate when the follower starts to conduct at the peaks. With 100 kohm gate feeds and the 10 pF coupling caps this shift (about 14 mV at tt) decayed with a time constant near 1.2 us, through the whole calibration. It differed at cal and mix, because the two tones differ by the trial gain and because mix floats on the mixer bias while cal sits on 50 ohm and the pad. This slow, unequal tail was the 2 mV that the loop read high.
- With the gate bias divider at 5 Mohm, the gates took about 50 us after vdd to reach their bias.

## Fix

- The rest replica (W 3 um, L 1 um) is loaded by a 5.5 Mohm poly chain, so hold_rest stands near the working level (1.11 V at tt) whenever vdd is up, reference or not. On enable the holds start where they settle, and the follower gate-body voltage barely moves.
- The gate feeds are 20 kohm. The difference between the two gates settles with a time constant near 0.2 us.
- The divider is 0.5 Mohm (3.6 uA). The gate bias settles in about 1 us after vdd, so en may rise 10 us after vdd reaches its level.
- The state machine waits 14 cycles and gives each bit 16 (WAIT_CYCLES, BIT_CYCLES). The first strobe comes 580 ns after det_en, the code settles for 300 ns before each later strobe, and done rises 94 cycles after the first edge. An earlier version read WAIT_CYCLES 16 and BIT_CYCLES 14 but never reset its 4-bit count after a bit, so the count wrapped and gave exactly this timing. The count is now reset at the end of each bit, and the parameters say what the logic does.

## Remaining

- Both outputs still drift together by about 2 mV over the first microsecond. The preamplifier rejects it, so decisions do not see it, but the single-ended settling figure does unless the step waits for it.
- Detector B loads mix more with det_en high at the calibration amplitude than the small-signal admittance shows. A short run at tt puts 99.8 mV at mix per mA of drive with the detectors off and 95.4 mV with them on, 0.39 dB apart, while cal moves by less than 0.01 dB. The loop therefore trims with mix 0.4 dB low, and the gain rises by about that much when det_en falls. The small-signal on and off admittances agree within 11 fF and 5 uS. This is not yet mended.

## Gate difference in the loop

The first strobe still reads the pair high. A scratch copy of the tt calibration deck of 2026-12-23 (circuit of commit cd9edb4, every drawn block extracted) with the state machine replaced by fixed sources, code 16 held, and sel_cal and det_en raised at 110 ns, gives det_b less det_a of +1.56 mV at 500 ns, -0.67 mV at 700 ns (the first strobe comes at about 690 ns), -3.44 mV at 1000 ns and -4.78 mV at 1900 ns. The filters follow the same curve divided by the preamplifier's gain, and gate_b less gate_a moves from -0.08 to -1.01 mV over the same time. The pair is therefore about 4 mV (about 1.4 trim steps) short of its settled level at the first strobe, which is why the tt calibration and samples 2 and 5 drop the MSB with the gain within two steps of the target. The carrier's shift of each follower gate differs at cal and mix and decays with a time constant near 250 ns, through the 20 kohm feeds and the shared divider node, whose own impedance (about 45 kohm) adds to the feeds'.

The detector bench's enable figure (-0.06 mV at the filters, 630 ns) does not show this, because its mix feed is a resistive source and not the LNA's drain.

Scratch runs of the detector bench at tt on 2026-12-23, with the schematic and the extracted netlist edited alike:

| Gate feeds | Divider | settle_err_db | settle_pair_err_db | enable_err_mv | gin_on_us |
|---|---|---|---|---|---|
| 20 kohm | shared, 10 x 50 kohm (now) | 0.034 | 0.025 | -0.059 | 147 |
| 5 kohm | shared, 10 x 50 kohm | 0.040 | 0.051 | 0.008 | 250 |
| 5 kohm | shared, 10 x 10 kohm | 0.006 | 0.052 | 0.029 | 250 |
| 5 kohm | one 10 x 10 kohm divider a detector | 0.005 | 0.034 | 0.055 | 254 |
| 20 kohm | one 10 x 10 kohm divider a detector | -0.009 | 0.020 | -0.037 | 149 |

The last row at ss_cold read 0.038 dB and a pair error of 0.092 dB (0.089 dB now). A stiff divider for each detector takes most of the single-ended tail at tt but not at ss_cold, and the pair error, which is what the comparator sees, does not improve at ss_cold. None of these was drawn or run in the loop. The fix that the loop needs is a gate bias whose carrier shift settles well inside the 580 ns wait at both inputs alike, and that is still open.

## Event by event after the reference change

We read det_a, det_b, strobe, decision, nbias and M1's gate from the loop_nodes file of one calibration at tt and of mismatch sample 2 (`signoff sim signoff/didztc.toml calibrate --corner tt --samples 2 -j 3`, commit 5555433, 2026-12-23), every 100 ns and at each strobe.

- en rises at 105 ns, and sel_cal and det_en on the next edge. nbias reaches 0.62 V by 200 ns and 0.70 V by 400 ns, M1's gate its final level by 200 ns.
- Both preamplifier outputs leave the supply near 300 ns, when the preamplifier's tail comes up with nbias, and stand at 1.51 V from 500 ns, 180 ns before the first strobe.
- Each strobe pulls both outputs down by about 0.23 V, and they recover before the next 100 ns mark. The levels just before strobes 2 to 5 sit within 20 mV of the first.
- The pair before each strobe reads +0.25, -27.35, -14.98, -8.64 and -6.20 mV at tt (code 15), and +2.49, -27.39, -14.00, -7.16 and -4.33 mV in sample 2 (code 15). The decision after each strobe follows the sign every time, so the comparator decides what it is given.
- The first strobe reads the pair slightly positive at code 16 in both runs, while the pair at code 16 settles near -4.8 mV (section above). The MSB is cleared in both, and the later bits climb back to code 15 without reaching 16, which puts the code about two steps under balance (cal_balance_db -0.58 dB at tt, -0.31 dB in sample 2).

The loop therefore behaves as the open-loop figures say. The miss at balance comes from the pair at the first strobe, which is still the carrier's shift of the follower gates settling, and not from the comparator or from strobe residue.

Detector A sees the calibration tone from time zero in the calibration deck, while detector B sees it only once sel_cal rises, so the two gates start from different histories. Two scratch copies of the tt calibration deck (commit 5555433, 2026-12-23) started the tone at en or at sel_cal instead. Both gave +0.54 mV at the first strobe (+0.25 mV with the tone from time zero), the same later strobes within 0.02 mV and code 15. The tone's start is therefore not the cause. What is left is the enable transient of the two gates, which relax through different networks: gate_a's coupling capacitor ends on the stiff calibration port, while gate_b's ends on mix, whose DC level is held only by the mixer's 20 kohm bias and Cout, and both feeds return to the shared divider node.

## Longer wait, shorter bits

The state machine's budget of 95 cycles from its release to done is kept, but the split moved from 14 cycles of wait and 16 a bit to 24 and 14 (WAIT_CYCLES, BIT_CYCLES). The first strobe now comes 37 cycles (740 ns) after det_en, 160 ns later, so about 1.5 mV of the pair's 4 mV shortfall is left at the MSB decision, and each later bit settles for 260 ns instead of 300 ns. The later bits follow steps of eight trim steps or less, which the gates' slow tail scales with, while the first decision follows the whole enable transient.

Calibrations at tt with five samples and at the other three corners (`signoff sim signoff/didztc.toml calibrate --corner tt --samples 5 -j 6` and `--corner ss_cold,ss_hot,ff_hot --samples 0 -j 3`, on a branch of commit 6e3e1dc with only the two counts changed, 2026-12-23) gave:

| Run | Code, 14/16 | Code, 24/14 | cal_balance_db, 14/16 | cal_balance_db, 24/14 | Pair at the first strobe, 24/14 (mV) |
|---|---|---|---|---|---|
| tt | 15 | 17 | -0.58 | -0.21 | -2.27 |
| sample 1 | 13 | 13 | -0.79 | -0.79 | +4.37 |
| sample 2 | 15 | 15 | -0.31 | -0.31 | -0.32 |
| sample 3 | 15 | 15 | -0.93 | -0.93 | -2.94 |
| sample 4 | 15 | 17 | -0.51 | -0.12 | -2.60 |
| sample 5 | 17 | 17 | -0.33 | -0.33 | -3.71 |
| ss_cold | 19 | 19 | -0.41 | -0.41 | -10.53 |
| ss_hot | 26 | 26 | -0.34 | -0.34 | -23.39 |
| ff_hot | 13 | 13 | -0.21 | -0.21 | +6.87 |

The 14/16 columns are the sign-off run of 78a4990. Sample 1 reads +4.4 mV at the first strobe and clears the MSB. Sample 3 reads -2.9 mV and still clears it, so its comparator's own offset is larger than that. The rest of their miss is the offset of the detector pair and comparator, which the budget allows up to 0.6 dB at three sigma.

We read the loop nodes again at the new split, every 100 ns and at each strobe, in the tt calibration of `make plots` and in mismatch sample 2 of the sign-off run of def8186 (2026-12-23). At tt both outputs stand at 1.51 V from 500 ns, the first strobe comes at 892 ns and reads the pair at -2.52 mV, and the MSB is kept. Codes 24, 20, 18 and 17 then read +26.68, +9.45, +0.71 and -2.59 mV, and each decision follows the sign, so the loop ends at code 17 between the two codes that straddle balance. nbias stands at 0.699 V and M1's gate at 0.774 V through the search, and each strobe pulls both outputs down by about 0.19 V and leaves them back at their level before the next 100 ns mark. In sample 2 the first strobe reads -0.57 mV and the comparator still clears the MSB, which is that sample's own offset; the later strobes read -28.07, -15.09, -7.23 and -3.92 mV and the loop ends at code 15.

After the second landing's mends (diffusion load, replica loop, en clamps, parked drivers, switched detector divider and diffusion pad) we read the loop nodes strobe by strobe again in the tt calibration and in mismatch sample 3 of the work-tree sign-off run of 2026-12-24. At tt both outputs stand at 1.80 V before enable, 1.51 V from 500 ns and 1.73 V after done. The first strobe comes at 892 ns and reads the pair at -2.80 mV, and the MSB is kept. Codes 24, 20, 18 and 19 then read +24.25, +6.44, -2.82 and +1.43 mV, about 4 mV a code step, and each decision follows the sign, so the loop ends at code 18. nbias stands at 0.699 V through the search. In sample 3 the strobes read -8.38, +17.21, +0.85, -8.10 and -4.17 mV, each decision again follows the sign, and the loop ends at code 19, the pair and comparator offset reading about 4 mV against tt.
