# Detector current with the front end off

With en low the front end must draw at most 1 uA. The detectors' gate bias divider had no enable, so it drew about 3.6 uA from a 1.8 V supply whatever the state of the radio, and the rest-level string about 0.2 uA more.

## What failed

The divider was left on by design: the follower gates never move, det_en does not kick mix or cal through the 10 pF coupling capacitors, and the gates settle about 1 us after vdd comes up. Switching it with en alone would put its settling (about 1 us through the 20 kohm feeds and the 0.5 Mohm divider, and more through mix's 20 kohm bias) in front of the first strobe, which comes about 800 ns after en.

## What changed

- The 0.5 Mohm divider is cut from vdd and from vss by a header PMOS (4/0.15) and a footer NMOS (2/0.15), both driven from en. Cut at one end only, the chain would pull gbias to the other rail. Each switch is near 0.5 kohm, 0.1% of the chain.
- A keeper divider of forty 0.5 Mohm legs, tapped after four, holds gbias at the same 9/10 ratio while en is low. It is always on and draws about 0.1 uA. A first keeper of twenty legs (10 Mohm, 0.2 uA) left the whole front end at 1.05 uA at ff_hot once the trim drivers' rails were added (off_current bench, 2026-12-24).
- The rest-level replica and its 5.5 Mohm string stay on, because hold_rest must be in place when det_en rises a few cycles after en.
- The detectors take en as a new port, and each bench drives it as it drives the reference's enable.
- The keeper is drawn as a second bank turned on its side above the rest string. Its tap sits on the left joint of legs 3 and 4, under the first leg's column, so it rises to a metal2 strip and leaves on a column 1.2 um to the right. A first version on a metal1 strip left a notch under 0.14 um against the heads and failed DRC (met1.2).

## Figures

Scratch transients of the detectors on their own supply branch, with the reference's nbias, the pad at cal and the mixer quad at mix (2026-12-24, schematic). The first three rows are with the 10 Mohm keeper, the last with the 20 Mohm keeper that was kept:

| Corner | Detector current, en low | gbias step when en rises |
|---|---|---|
| tt, 1.8 V, 10 Mohm | 0.38 uA | -1.3 mV |
| ss_cold, 1.62 V, 10 Mohm | 0.30 uA | -1.5 mV |
| ff_hot, 1.98 V, 10 Mohm | 0.48 uA | -3.0 mV |
| ff_hot, 1.98 V, 20 Mohm | 0.37 uA | -4.6 mV |

The step is common to both gates. 800 ns after en the two gates differ by 0.01 mV at tt.

After a 1 us supply ramp with en low and the 20 Mohm keeper, the two gates agree within 0.01 mV from 20 us on. Their common level is 6.5 mV short of its final value at 200 us and 0.45 mV at 300 us at tt. At ss_cold it is 14 mV short at 200 us, wanders 7 mV over it from 300 to 400 us and is within 0.3 mV at 600 us. Once en rises the 0.5 Mohm divider takes over within about a microsecond. In a scratch run at tt, a 250 mV common error at en left 2.1 mV between the detectors at the first strobe, so a few mV of common error leaves under 0.1 mV. en must therefore rise at least 300 us after vdd reaches its level, where it was 10 us before.

The whole front end with en low (off_current bench, signoff sim, 2026-12-24): 0.29 uA at tt and 0.85 uA at ff_hot with the 20 Mohm keeper.

With the 10 Mohm keeper, `signoff sim signoff/didztc.toml detector --corner tt` on the extracted block (2026-12-24) read enable_err_mv 0.019 (0.007 before, limit 0.5) and settle_err_db 0.0546 (0.0555 before, still the open row), and `signoff run signoff/envelope_detectors.toml` passed DRC and LVS with an area of 196880 um2 (172691 before), with pair balance and the planted LVS fault as before. With the 20 Mohm keeper the area is 210520 um2, DRC and LVS clean.
