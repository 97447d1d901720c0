# Antenna switch isolation

## What failed

In calibration mode the drawn switch held ant to rf at 36.7 dB at tt with kit buffers on the selects (the review of the second landing, P4). A -10 dBm signal at the antenna then reached rf 19.6 dB under the calibration tone and moved the trim by up to four codes. For a beat on detector B well under 0.1 dB the interferer must stay about 39 dB under the -27.7 dBm tone at rf, so we aimed for 60 dB from ant to rf in calibration mode at every corner.

## Cause

Two paths carried the antenna's signal past the off series switch.

- The gate. Each series gate sat on its select line, which the kit buffer holds through a few hundred ohm. Drain and source both couple to that node through Cgd and Cgs, so the node passes the signal on. With the gates tied to an ideal ground the same schematic gave 69.5 dB instead of 42.5 dB between 50 ohm ports (scratch deck, tt, 1 kohm select feeds).
- The wiring. The extracted switch puts 35 fF between ant and rf, nearly all of it metal1 sidewall between the interleaved source and drain strips of the series device. It is part of any finger layout of this device, and moving the metal2 bands apart (split 6 um) took off only 4 fF. With this capacitance the isolation is set by how far the shunt at ant pulls ant down: 60 dB needs about 1.9 ohm there.

## Fix

- Each series gate is fed through 21 kohm (res_high_po_0p35, l = 20 um), so the gate of the switch that is on floats at RF, which also lowers its loss.
- A 40 um gate shunt holds the gate of the series switch that is off at vss, about 20 ohm against the 0.4 kohm of its gate capacitance. This is worth 3 dB over a floating gate.
- The shunts at ant and pad_out are 560 um (about 1.4 ohm) and are fed through 21 kohm too. The fed gate keeps the antenna's swing on the off shunt's drain away from the select buffer. Without it the small-signal transient of the calibration bench at tt stalled on xfe.sel_cal (timestep too small at 93 ns, with the stepped tone near -8 dBm).
- The calibration arm has the same devices, so the arms stay alike.

Series-shunt-series was tried first: two 400 um series devices (3.9 ohm together) with a 100 um shunt at the middle node in each arm, gates fed through 21 kohm. It isolated by 84 dB on the schematic, but its junctions cost 0.4 dB more available loss than the old switch between 50 ohm ports, and the RF path's noise figure at code 16 rose from 3.85 to 4.76 dB at tt and from 5.18 to 6.40 dB at ss_hot (`signoff sim signoff/didztc.toml rf_path --corner tt,ss_hot --schematic`, 2026-12-24, both with the pad and Lg at 7.5 nH). Each 100 um of shunt costs about 0.05 dB of available loss, and the off shunt's junctions reach the source through the kit's body resistors, so it adds loss as well as capacitance.

| Switch (extracted unless noted) | iso_ant_db tt | ss_cold | ff_hot | loss_available_db tt |
|---|---|---|---|---|
| Drawn before, kit buffers (review) | 36.7 | | | |
| Series-shunt-series 400/400/100, fed gates (schematic) | 84.1 | 86.3 | 82.0 | 1.00 |
| 200 um series, 400 um shunts, fed series gates | 56.6 | 57.1 | 55.2 | 0.454 |
| The same, short bands on the series devices | 57.2 | 57.8 | 55.8 | 0.454 |
| 800 um shunts | 63.5 | 64.2 | 62.1 | 0.564 |
| 600 um shunts and gate shunts | 63.9 | 64.5 | 62.5 | 0.510 |
| 560 um shunts, gate shunts, fed shunt gates | 63.3 | 63.9 | 61.9 | 0.490 |
| The same without the n+ diodes at ant and pad_out (kept) | 63.3 | 63.8 | 61.9 | 0.481 |

The figures are from `signoff sim signoff/antenna_switch.toml switch --corner tt,ss_cold,ff_hot` on 2026-12-24, with the 150 fF bond pad at every driven port. The switch bench feeds each select through 1 kohm in place of its buffer.

In the front end at tt, code 16, with the detectors on and the pads in, the isolation from ant to rf in calibration mode is 64.1 dB, and from cal to rf in antenna mode 73.2 dB. A -10 dBm signal at the antenna arrives at mix 43.8 dB under the -15 dBm tone, a beat of 0.056 dB at its peak (.ac deck build/fe_iso/fe_iso.sp on the netlists of `signoff sim signoff/didztc.toml calibrate --corner tt --samples 0`, 2026-12-24).
