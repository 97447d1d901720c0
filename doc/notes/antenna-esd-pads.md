# ESD diodes, bond pads and the input match

## Design

cal carries a pair of the kit's diodes, an n+ diode to vss (diode_pw2nd_05v5) and a p+ diode to vdd (diode_pd2nw_05v5), 10 by 4 um each, drawn in cal_pad. ant carries the same p+ diode to vdd, drawn in antenna_switch. Toward vss, ant has the n+ drain of the 560 um shunt xhant, 92 um2 of n+ in p-well with 580 um of edge, the junction of diode_pw2nd_05v5 at 2.3 times the area of the diode at cal. The diodes steer a discharge into the rails, and the chip's rail clamp carries it. No discharge was simulated. The size was set by the capacitance the input match can take: the pair is about 75 fF at 0 V on the n+ diode and 1.8 V on the p+ diode, 55 fF of it in the n+ diode.

The benches model the bond pad as 150 fF to substrate at ant and at cal (tb/bond_pads.spice). An 80 um opening on metal5 with the stack down to metal2 gives 124 fF from the kit's extraction rules (17.5 aF/um2 and 38 aF/um of edge), and the lead to the block adds about 25 fF.

ant has a DC path of 11 kohm to vss in antenna_switch, so ant and rf no longer rest on the off switches' leakage in antenna mode. Its noise current is 0.45% of the 50 ohm source's, 0.02 dB of noise figure.

## What failed, and what changed

- Arm asymmetry. With the pad and the diodes at ant only, the calibration arm lost 0.30 dB less than the antenna arm between 50 ohm ports (row arm_asymmetry, +/-0.1 dB; 0.12 dB with the old switch). The LNA also saw a different source in each mode, so the calibration would not have held for the antenna path. pad_out now carries the same p+ diode and a 150 fF MIM for the pad, and xhcal matches xhant (`signoff sim signoff/antenna_switch.toml switch --corner tt,ss_cold,ff_hot`, 2026-12-24).
- Noise figure. The pad, the p+ diode and the 560 um shunt's junctions and strips put about 0.55 pF on ant. At ss_hot, code 23, 50 fF more at ant adds 0.046 dB of noise figure. With Lg at 7.5 nH the RF path's noise figure at code 16 rose from 4.18 to 4.58 dB at tt and from 5.62 to 6.24 dB at ss_hot (800 um shunts then). Lg was re-centred for the lower source resistance that the shunt capacitance leaves:

| Lg (nH) | nf_db tt | s11_db tt | nf_db ss_hot | s11_db ss_hot |
|---|---|---|---|---|
| 7.0 | 4.44 | -18.4 | 6.01 | -13.7 |
| 6.5 | 4.37 | -13.5 | 5.87 | -14.3 |
| 6.0 | 4.39 | -9.9 | 5.84 | -11.1 |
| 5.5 | 4.49 | -7.5 | 5.90 | -8.4 |

(`signoff sim signoff/didztc.toml rf_path --corner tt,ss_hot`, code 16, 600 um shunts, 2026-12-24.) The noise figure of the calibrated code at ss_hot read 5.63, 5.49, 5.45 and 5.45 dB with Lg at 7.0, 6.5, 6.2 and 6.0 nH (.noise of the small-signal deck at code 23). We kept 6.2 nH, and took the shunts from 600 to 560 um for another 0.04 dB.
- RF path operating point. With the DC path at 41 kohm the RF path bench's operating point failed at ff and -40 C in its temperature loop (singular matrix at rlr, then timestep too small), and passed with either the diodes or the DC path taken out. It passed at 21 kohm, failed again once the shunt gates were fed through resistors, and passes at 11 kohm (`signoff sim signoff/didztc.toml rf_path --corner ff_hot`, 2026-12-24). With the old switch as well, ngspice's gmin and source stepping fail at that point and its transient start carries the operating point, so the bench stays close to the edge there.
- Stalled transient at ss_cold. With diode_pw2nd_05v5 at ant, the small-signal deck of `signoff sim signoff/didztc.toml calibrate --corner ss_cold --samples 0` stopped at 93 ns (timestep too small, trouble with node vcode4#branch, 2026-12-24), as ant swung through -0.1 V on the -8 dBm step of the stepped tone. The deck ran to its end with that one diode taken out, with a linear 55 fF capacitor in its place, and with the _lvt or _nvt model of the n+ diode. It stalled with the diode 4 times larger, with 2 ohm in series, with the diode at pad_out taken out instead, with Lg at 6.1 or 6.3 nH, with gear integration and with a 10 ps maximum step (.tran decks on the netlists of that run, -40 C). The _lvt and _nvt diodes drawn by the kit's generators extract with their cathode unconnected, so LVS fails. The separate n+ diode at ant, and its copy at pad_out, were taken out, and xhant's drain junction takes that role.
- Gain TC. With Lg at 6.2 nH the gain TC reads 507, 826 and 247 ppm/C at tt, ss_hot and ff_hot, against 370, 613 and 294 ppm/C with 7.5 nH and the old switch (`signoff sim signoff/didztc.toml gain_tc --corner tt,ss_hot,ff_hot --samples 0`, 2026-12-24). The row's 1500 ppm/C still holds, and its 500 ppm/C stretch is now missed at tt as well as at ss_hot. The coil's loss and its temperature law weigh more against the lower source resistance. Not mended.
- Calibration at tt. The loop picked code 15 with cal_balance_db at -0.45 dB, so the balance lies near code 17 (`signoff sim signoff/didztc.toml calibrate --corner tt --samples 0`, 2026-12-24). Detector B less detector A read +0.26 mV at the first strobe, at code 16, where the path is about 0.45 dB under balance and the later strobes read about 12 mV/dB. Earlier runs in this work landed on codes 18 and 17 with -0.22 mV at that strobe. The first strobe does not yet follow the trim, so the MSB falls either way when the balance lies near code 16 to 18. Not mended here, since it sits in the detectors' settling at the first strobe.
- Noise ranking. The RF path's post script stopped on the kit diode's noise generators (onoise_d.xsw.xdn.dsky130_fd_pr__diode_pw2nd_05v5), which its patterns did not know. It now reads them as a part of the diode.
