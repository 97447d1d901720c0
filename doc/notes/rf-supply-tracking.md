# RF path: M1's current follows the supply

## What failed

The RF path bench printed M1's current falling 9% from 1.62 to 1.98 V at tt (3.12 to 2.86 mA). With ibias from the reference and every logic level at the supply, the same first-cut circuit reads 2.77, 2.95 and 3.10 mA at 1.62, 1.8 and 1.98 V at tt, so it rises by 12%, and by 18% at ss_cold.

## Cause

- The old bench stepped vdd with `alter` while the code sources and en stayed at the 1.8 V parameter, so the steering cascode gates did not follow the supply, and ibias came from an ideal source. Both errors hid the real dependence. The bench now sets every level from one parameter, vsup, and steps it with `alterparam`.
- The reference's ibias itself rises 8.6% at tt and 11.7% at ss_cold from 1.62 to 1.98 V into a node held at 0.77 V. With its output node tracking vdd it still rises 6%, so most of it is the core's own line sensitivity.
- The fold mirror adds 2 to 3%, because its PMOS outputs see 0.35 to 0.75 V while their diode sees about 1 V.
- M1 against its replica adds about 1% once the replica cascode keeps the replica's drain near M1's.

## Attempts

| Attempt | M1 current, 1.62 to 1.98 V | Result |
|---|---|---|
| PMOS mirror 20/1 um, NMOS fold 8/1 um | +16% tt, +22% ss_cold | the fold NMOS and the PMOS outputs leave saturation at 1.62 V |
| PMOS mirror pfet_01v8_lvt 96/1 um | +21% tt | lower VSG, but DIBL at L 1 raises the ratio by 10% |
| PMOS 48/2 um, NMOS 16/4 um (kept) | +13% tt, +17% ss_cold, +12% ss_hot, +12% ff_hot | the mirror adds 2 to 3%, the rest is ibias |
| NMOS 0.42/6 um in triode from ibias to vss, gate at vdd | -2% ss_cold to +6% ff_hot | rejected: it takes a third of ibias at ss_cold, and gm then rises 24% from -40 to 85 C instead of 1.4%, so M1 leaves the zero-TC law |

## Status

Open. A few percent needs either a reference with a lower line sensitivity or a cascoded mirror, and at ss_cold and 1.62 V the PMOS outputs have only about 0.23 V above the replica's drain. The gain at code 16 moves 0.6 to 0.9 dB over the supply range at each corner and stays between 10.1 and 12.0 dB (rf_path gain_code16_db_lo and _hi, at the corner temperature).
