# Detector enable transient and load on mix

## What failed

In the whole front end, det_b less det_a read -10.9 mV at the first strobe, 460 ns after det_en rose, against about +5.5 mV settled, so the MSB decision was wrong. When det_en fell, the DC of mix dropped from 0.306 V to 0.21 V and took several hundred ns to recover. The LNA gain with det_en high was also about 1.5 dB above its value with det_en low.

## Cause

- The gates rested at vss with det_en low and stepped to the gate bias on enable. Through the 10 pF coupling cap this kicked mix, whose DC is held only by the mixer bias (5.1 kohm, about 93 ns). cal sits on 50 ohm and the pad, so the two detectors settled differently.
- The tail enable switch was at the foot of the six-device stack. With det_en low the stack floated up to the hold level. On enable its internal nodes fell by about 1 V and pulled nbias down through the tail gate capacitance, so both tails ran short for about 150 ns.
- With det_en low the follower of detector B was cut off with its gate at vss. Its gate capacitance dropped from about 486 fF to 308 fF, and the conductance through the 2 kohm gate resistor rose from 0.36 to 0.68 mS.

## Fix

- The gate bias divider stays on (5 Mohm, about 0.36 uA) and feeds each gate through 100 kohm. The gates never move with det_en.
- Each tail has its enable switch at the top of the stack, so the stack rests at vss and nbias sees almost no step.
- With det_en low, a PMOS header cuts the follower drain, a small switch shorts drain to source, and the source is held at hold_rest by a replica follower (W = 3 um, L = 1 um, about 0.21 uA). At that level the follower gate capacitance with zero drain-source voltage matches its biased value. A 0.5 pF cap from drain to hold keeps the drain at AC ground in both states. Its charge moves between drain and hold when det_en falls, so it does not pile up on the hold node, which only the 0.21 uA replica can pull down.
- The follower still releases some gate charge when its drain comes up. A 2.5 um square MIM cap from each gate to det_en_b cancels part of it.

The detectors draw about 0.52 uA at tt with det_en low (0.61 uA at ff_hot, operating point), almost all of it in the divider and the replica.

The divider against the two coupling caps has a time constant near 10 us, so the gate bias needs about 50 us after vdd comes up. The replica is weak, so after det_en falls the holds approach hold_rest with a time constant of about 2 us. The load on mix just after calibration can therefore differ from the .ac figures by an estimated 10 to 20 fF for a few us. Transients with a high-impedance gate bias also need reltol 1e-4. At the default reltol the gates drifted by 20 mV/us in a scratch run.

## Results

Detector bench, with mix fed as in the front end and 56 mV tones at both inputs:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| enable_err_mv | -0.066 | -0.040 | -0.097 |
| mix_step_mv | 5.5 | 6.2 | 5.7 |
| cin_on_ff | 469.6 | 497.7 | 449.1 |
| cin_off_ff | 472.2 | 503.7 | 448.7 |
| gin_on_us | 144.1 | 138.3 | 149.4 |
| gin_off_us | 143.1 | 124.7 | 160.9 |
| slope_mv_db_27 | 2.68 | 2.72 | 2.62 |
| settle_err_db | 0.0004 | -0.0043 | 0.0034 |

Over 12 mismatch samples at tt the offset sigma is now 1.57 mV at 27 C and 1.83 mV at 85 C, against 1.33 mV before. The systematic offset with mismatch off is 0.05 mV. The follower, tail and comparator devices that set the offset are unchanged, but the new instances move the mismatch draw of every sample. The 1.5 mV row had little margin before this change (see the note on detector conversion gain), and it is now missed at both temperatures.

The mix step is now 5.5 mV at tt, down from about 100 mV. Most of what is left comes from the follower channel charge on enable. The compensation caps only cancel part of it, because the det_en_b edge arrives a few ns before the drain rises.
