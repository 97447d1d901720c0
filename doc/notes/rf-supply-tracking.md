# RF path: M1's current follows the supply

## What failed

The RF path bench printed M1's current falling 9% from 1.62 to 1.98 V at tt (3.12 to 2.86 mA). With ibias from the reference and every logic level at the supply, the same first-cut circuit reads 2.77, 2.95 and 3.10 mA at 1.62, 1.8 and 1.98 V at tt, so it rises by 12%, and by 18% at ss_cold.

## Cause

- The old bench stepped vdd with `alter` while the code sources and en stayed at the 1.8 V parameter, so the steering cascode gates did not follow the supply, and ibias came from an ideal source. Both errors hid the real dependence. The bench now sets every level from one parameter, vsup, and steps it with `alterparam`.
- The reference's ibias itself rose 8.6% at tt and 11.7% at ss_cold from 1.62 to 1.98 V into the fold mirror. The core gave about 6.5% of it, mostly through DIBL of the K devices (L 0.5 um), whose drains sat on pgate and followed vdd, and the rest came from the uncascoded PMOS mirror and the L 2 um output units.
- The fold mirror adds the rest. With an ideal 36 uA in place of the reference, M1 still rises 6.0% at tt and 9.7% at ss_cold (schematic lna_core, operating points at 1.62 and 1.98 V). At tt the fold NMOS gives 1.9%, the PMOS replica mirror 2.3% and M1 against its replica 1.7%. At ss_cold the PMOS mirror gives 5.8%, because its outputs keep only 0.19 V between vdd and rdrain at 1.62 V.

## Attempts

| Attempt | M1 current, 1.62 to 1.98 V | Result |
|---|---|---|
| PMOS mirror 20/1 um, NMOS fold 8/1 um | +16% tt, +22% ss_cold | the fold NMOS and the PMOS outputs leave saturation at 1.62 V |
| PMOS mirror pfet_01v8_lvt 96/1 um | +21% tt | lower VSG, but DIBL at L 1 raises the ratio by 10% |
| PMOS 48/2 um, NMOS 16/4 um (kept) | +13% tt, +17% ss_cold, +12% ss_hot, +12% ff_hot | the mirror adds 2 to 3%, the rest is ibias |
| NMOS 0.42/6 um in triode from ibias to vss, gate at vdd | -2% ss_cold to +6% ff_hot | rejected: it takes a third of ibias at ss_cold, and gm then rises 24% from -40 to 85 C instead of 1.4%, so M1 leaves the zero-TC law |
| Reference: NMOS cascode on the K devices only (gate from an ideal source) | ibias +4.9% tt | core down to +2.6%, PMOS mirror and outputs left |
| Reference: NMOS and PMOS cascodes in the core, cascoded L 2 um outputs | ibias +0.3% tt, M1 +6.4% tt, +8.1% ss_cold | rejected: tc_ppm 1284 at ss against 1113, because the L 2 outputs and the L 1 core units drift apart with temperature |
| Reference cascoded, outputs L 1 um, pcas held low while kick is high (kept) | M1 +6.7% tt, +8.3% ss_cold, +6.1% ss_hot, +7.9% ff_hot | ibias within 1.0% at every corner, the rest is the fold mirror |
| Fold mirror changed in the schematic lna_core only: PMOS 48/1 um, then also NMOS 24/6 um, or PMOS 48/2 um | +7.6%, +6.8% and +7.1% ss_cold, against +8.3% | not taken: the PMOS mirror still adds 2 to 3% and M1 against its replica 1.4%, and lna_core's layout would have to follow |

## Reference cascoded

The reference core and its ibias output are now cascoded, as described in PTAT reference. Figures from rf_path and startup at each corner, `signoff sim signoff/didztc.toml BENCH --corner CORNER --samples 0`, schematic reference and extracted lna_core, on 2026-12-23, before and after the change:

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| ibias rise, 1.62 to 1.98 V | 8.6, 0.7% | 11.7, 1.0% | 7.7, 0.7% | 6.9, 1.0% |
| M1 current rise, 1.62 to 1.98 V | 14.5, 6.7% | 19.1, 8.3% | 13.0, 6.1% | 13.6, 7.9% |
| id_m1_ma at 1.62 V | 3.94, 4.09 | 2.87, 2.92 | 4.12, 4.21 | 5.28, 5.61 |
| gain_code16_db, 1.62 and 1.98 V, after | 11.29, 11.81 | 11.40, 12.02 | 10.20, 10.66 | 11.40, 11.88 |
| tc_ppm | 1128, 1050 | 1113, 1102 | 1113, 1102 | 1192, 1045 |
| tc_gm_ppm | 2348, 2407 | 2508, 2514 | 2508, 2514 | 2160, 2278 |
| gate_tau_ns | 12.0, 10.5 | 13.1, 11.9 | 17.1, 14.8 | 8.4, 6.7 |
| startup ten_ns | 115.4, 73.8 | 133.2, 91.3 | 144.1, 77.8 | 102.2, 56.0 |

The detector bench's enable_err_mv reads -0.016, -0.044, -0.053 and -0.010 mV at tt, ss_cold, ss_hot and ff_hot after the change, against -0.059 mV at tt and -0.073 mV at ss_hot before (ss_cold and ff_hot were not run before). The gain_frozen rows were not run.

## Status

Open. The reference now moves ibias by 1% at most, and the rise left in M1's current (6 to 8%) comes from the fold mirror and the replica in lna_core. Under 4% needs a fold mirror with more headroom at ss_cold and 1.62 V (the PMOS outputs keep 0.19 V) and cascoded or longer fold devices, so lna_core's schematic and layout would both change.
