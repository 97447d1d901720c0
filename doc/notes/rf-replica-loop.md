# RF path: replica loop that tracks the supply

## What failed

M1's current rose 6.1 to 8.3% from 1.62 to 1.98 V (rf_path id_m1_ma_lo and id_m1_ma_hi), against 1.5% at most. The reference's ibias moved 0.7 to 1.0%, and the rest came from lna_core's fold mirror and replica (note on supply tracking). With the off-current clamps in place the same bench read:

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| M1 current rise, 1.62 to 1.98 V | 6.72% | 8.26% | 6.14% | 7.87% |

## Cause

Every output of the old chain sat on a node held from vss while its input sat on a node held from vdd, or the other way round. The fold NMOS drained into pfold, one PMOS VSG below vdd, while its diode sat at one VGS above vss. The PMOS outputs drained into rdrain, which the follower held at gbias plus one VGS, so their source-drain voltage was vdd less about 1.4 V, 0.19 V at ss_cold and 1.62 V, while the diode had a full VSG. The replica's cascode also drained into rdrain, while M1's cascodes drain into vdd. Each of these moved by the whole 0.36 V of the supply step.

## Fix

The follower is gone. The replica's drain now carries five low-Vt PMOS diode units, so rdrain sits one VSG below vdd, as M1's drain side does. A sixth unit (xprc) copies a fifth of the replica current into ycmp, where a copy of ibias (xmfold) takes it away. ycmp drives a low-Vt PMOS pull-up (xpu) on gbias, which is loaded by a diode-connected finger of M1 (xmsink). The loop keeps the replica at five times ibias, as the old one did.

- xpu carries the sink's current, one finger of M1, which is the current of one diode unit. ycmp then sits at rdrain's level, so xprc and its diode see the same source-drain voltage at every supply.
- The ibias copies are self-cascodes, a low-Vt W/L 48 upper device over the old 12/3 um lower one, so they hold while ycmp moves with vdd, without a cascode bias or more headroom.
- The sink is a diode, so gbias is a low-impedance node and the loop has one high-impedance node, ycmp.
- Rg went from 3.0 to 2.5 kohm to keep the gate time constant under 20 ns at ss_hot.

In the reference, the pcas feed is cascoded, with its cascode gate on nbias, and the ncas feed went from 6/1 to 12/2 um. Their currents rose 10% and 4% over the supply at ff_hot, and pcas then fell against vdd and opened the output units' source-drain voltage.

## Attempts

Each figure is M1's current rise from rf_path with lna_core as a schematic (`signoff sim ... --schematic`, 2026-12-24), at ss_cold unless a corner is named.

| Attempt | Rise | Result |
|---|---|---|
| PMOS diode replica and pull-up, plain 12/3 um fold, standard-Vt pull-up | 3.4% | fold and pull-up density left |
| Fold 24/6 um | 2.8% | longer L alone is not enough |
| Self-cascode fold, standard-Vt upper 48/1 um | 2.2% | upper device's DIBL left |
| Low-Vt pull-up at the diode density | 1.7% | ycmp now follows rdrain |
| Upper 96/2 um | 1.6% | gate_tau_ns 20.5 at ss_cold, not kept |
| Low-Vt upper 48/1 um | 1.3%, 1.8% at ff_hot | kept |
| Sink as a mirror of ibias instead of a diode | 0.9 to 1.3% | rejected: gbias lost its low impedance, mu_min read -1.2 near 0.35 GHz at every corner |
| The same with 1.8 pF from gbias to ycmp | 0.9% at tt | rejected: gate_tau_ns 91 at tt |
| Low-Vt upper 24/0.5 um | 1.5% at ff_hot | gate 1.4 ns faster at ss_hot, tracking lost, not kept |
| Reference: pcas feed cascoded | 1.45% at ff_hot (ibias 1.07 to 0.68%) | kept |
| Reference: ncas feed cascoded as well | 1.33% at ff_hot (ibias 0.56%) | kept |
| Reference: pcas feed's cascode gate moved from ncas to nbias | 1.32% at ff_hot (extracted lna_core) | with ncas each cascode bias depended on the other, and a second state with both off existed |
| Reference: ncas feed cascoded from pcas or from pbias | 1.32% at ff_hot | rejected: the gain_tc bench's temperature sweep at ss_hot needed true gmin stepping at one point, which its script counts as a failed run (ngspice with ngbehavior=hsa, as signoff runs it) |
| Reference: ncas feed uncascoded at 12/2 um | 1.37% at ff_hot (extracted lna_core) | kept, the sweep converges |
| Rg 2.5 kohm | gate_tau_ns 18.4 to 16.0 at ss_hot, NF at code 16 +0.04 dB | kept |

## Figures

rf_path with the drawn lna_core extracted and the reference as a schematic (`signoff sim signoff/didztc.toml rf_path --corner CORNER`, 2026-12-24). Before is the same bench with the off-current clamps and the old fold mirror.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| M1 current rise, 1.62 to 1.98 V | 1.16% | 1.31% | 1.15% | 1.37% |
| ibias rise | 0.64% | 0.95% | 0.58% | 0.60% |
| id_m1_ma_lo, id_m1_ma_hi | 4.35, 4.40 | 3.22, 3.26 | 4.45, 4.50 | 5.85, 5.93 |
| id_m1_ma at the corner's supply, before | 4.25 | 2.92 | 4.21 | 6.05 |
| id_m1_ma at the corner's supply, after | 4.38 | 3.22 | 4.45 | 5.93 |
| gate_tau_ns | 12.7 | 15.1 | 17.6 | 11.0 |
| gain_code16_db, 1.62 and 1.98 V | 11.51, 11.83 | 11.84, 12.11 | 10.45, 10.70 | 11.52, 11.76 |
| tc_ppm, before and after | 1069, 1163 | 1085, 1283 | 1085, 1283 | 1060, 1143 |
| tc_gm_ppm, before and after | 2408, 2314 | 2513, 2362 | 2513, 2362 | 2278, 2187 |
| nf_db at code 16 | 3.98 | 3.40 | 5.44 | 4.37 |
| s11_db | -13.8 | -10.3 | -12.1 | -18.3 |
| mu_min | 1.112 | 1.078 | 1.094 | 1.134 |
| lna_power_mw | 8.50 | 5.61 | 7.77 | 12.67 |

M1's current over ibias (rf_path id_m1_ma over ibias_ua) is now 122, 126, 122 and 119 at tt, ss_cold, ss_hot and ff_hot, where the old chain gave 117, 113, 115 and 120, so M1 runs 3.1% higher at tt, 10% higher at ss_cold, 5.8% higher at ss_hot and 2.1% lower at ff_hot. M1's VGS moves by at most 6.9 mV (0.8413 V at ss_cold against 0.8344 V), towards the Gg zero-TC point of the gg_ztc bench at tt and ss. The old ratio fell more at the cold end, which added a positive slope to M1's current over temperature. The gain's temperature coefficient at code 16 (rf_path tc_ppm) therefore rose by 80 to 200 ppm/C, and the gm term (tc_gm_ppm) fell by 90 to 150 ppm/C.

In the layout the follower and its deep n-well are gone, and the PMOS row holds the seven low-Vt units. The block measures 46355 um2 (44573 um2 before). The lna_core configuration passes DRC, LVS and its trim row (trim_range_db 7.226, 7.219 and 7.233 dB at tt, ss_cold and ff_hot). The startup bench reads ten_ns of 71.1, 94.5, 83.6 and 59.9 ns at tt, ss_cold, ss_hot and ff_hot with the cascoded feeds, and the planted start-up fault still drops iref_ua to 0.003 uA at tt. The off_current bench reads as before (3.75, 3.18, 2.98 and 4.98 uA).

## Whole front end

Runs of the final circuit on 2026-12-24 (`signoff sim`, drawn blocks extracted, reference as a schematic). Before is the sign-off run of def8186 as the README gives it.

| Figure | Before | After |
|---|---|---|
| gain_tc tc_ppm, tt and ss_hot | 1017, 1029 | 1133, 1293 |
| gain_tc gain_min_db, tt and ss_hot | 11.05, 11.72 | 11.20, 11.69 |
| gain_tc gain_max_db, tt and ss_hot | 12.67, 13.42 | 12.75, 13.38 |
| model retrim_gain_min_db, tt and ff_hot | 10.29, 9.58 | 10.44, 9.68 |
| model retrim_gain_max_db, tt and ff_hot | 13.78, 13.10 | 13.64, 12.86 |
| calibrate at tt: code, cal_balance_db, gain_db | 17, -0.21, 11.80 | 17, -0.11, 11.89 |
| calibrate at tt: nf_db, power_mw | 3.97, 8.36 | 4.00, 8.64 |

gain_tc was not run at ff_hot, the model not at ss_cold and ss_hot, and calibrate only at tt without mismatch samples.
