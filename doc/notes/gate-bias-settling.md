# RF path: gate bias settling after ibias starts

## What failed

The gate time constant row (rf_path gate_tau_ns, at most 20 ns) read 16.1, 17.4, 22.9 and 12.3 ns at tt, ss_cold, ss_hot and ff_hot, and 20.2 ns at ss_lowrc_hot in the crossings configuration. Earlier runs with the drawn core had Rg at 2.2 and 1.65 kohm and read 23.3 and 22.0 ns at ss_hot, so Rg was not the limit.

## Cause

We saved every node of the bias chain in a copy of the rf_path deck at ss_hot (schematic, 1.62 V, 85 C) and timed each one from the moment the reference's output current reaches 63%.

| Node | Reaches 63% of its own step |
|---|---|
| ibias (NMOS fold gates) | 4.2 ns |
| pfold (PMOS mirror gates) | 11.6 ns |
| PMOS diode current | 14.1 ns |
| rdrain, gbias | 15.6 and 15.9 ns |
| gate, at the row's level | 22.9 ns |

The PMOS mirror gate node is the slow point. It carries six 48/2 um gates (0.48 pF each from .op) and is driven by one diode of 0.29 mS at 35 uA, so its small-signal time constant alone is about 10 ns. It also starts near 1.1 V, about 0.65 V from its working level, and the fold NMOS discharges it with ibias only. The ibias node adds about 3 ns (two 16/4 um gates of 0.36 pF on 0.22 mS). The replica loop and the follower then follow within about 1 ns.

Rg and the gate capacitance (about 11 ns) act last. Before en the gate rests at about 0.28 V, so only the upper 44% of its step falls inside the row's measure, and Rg costs about 7 ns of the 22.9 ns. This is why a smaller Rg moved the figure so little.

## Attempts

Each figure is gate_tau_ns at ss_hot from the copy of the rf_path deck with the chain's nodes saved, unless a run is named.

| Attempt | ss_hot | Result |
|---|---|---|
| Fold ratio 2 (two fold NMOS, two PMOS diodes) | 21.7 ns | the extra fold gate slows ibias as much as pfold gains |
| Fold ratio 3 | 22.0 ns | as above |
| PMOS mirror 36/1.5 um | 20.0 ns | not enough |
| PMOS mirror 24/1 um | 17.3 ns | ibias node now about a third of the delay |
| PMOS 24/1 um with fold ratio 2 | 17.6 ns | as fold ratio 2 |
| Low-Vt PMOS from pfold to vss, gate on rdrain | 13.8 ns | rejected: with en low it biases the mirror on its own, the gate rests at 0.50 V and M1 conducts |
| Same pull-down gated by an NMOS from ibias | 20.8 and 19.5 ns | the switch turns off once pfold falls within a threshold of rdrain, before the mirror conducts |
| PMOS 28/1 um in 8 fingers, NMOS 12/3 um in 4 fingers | 15.9 ns (rf_path) | the narrower fingers broke the layout script's bands: via1 enclosure errors and pfold merged with vss |
| PMOS 24/1 um in 4 fingers, NMOS 12/3 um in 3 fingers | 15.7 ns (rf_path) | kept |

## Fix

The PMOS mirror is 24/1 um a device and the fold NMOS 12/3 um. The PMOS keep their W/L and current density, so the headroom at 1.62 V is unchanged, and their gate area drops to a quarter. The NMOS keep their W/L with 44% less gate on ibias. Both keep the finger widths of the old layout (6 um and 4 um), so the layout script needed only its size parameters.

The shorter devices lose some output resistance, and M1's current now rises about 1% more from 1.62 to 1.98 V. The gate settles below 20 ns at every corner with about 4 ns to spare at ss_hot.

Figures from rf_path at each corner (signoff sim, schematic, before and after the change). The last column is rf_path at ss_lowrc_hot from the crossings configuration.

| Figure | tt | ss_cold | ss_hot | ff_hot | ss_lowrc_hot |
|---|---|---|---|---|---|
| gate_tau_ns before | 16.1 | 17.4 | 22.9 | 12.3 | 20.2 |
| gate_tau_ns after | 11.1 | 12.1 | 15.7 | 7.8 | 12.9 |
| id_m1_ma before, after | 4.28, 4.24 | 2.94, 2.87 | 4.18, 4.11 | 6.02, 6.00 | 5.38, 5.29 |
| M1 current rise 1.62 to 1.98 V, before, after | 13.3, 14.5% | 17.5, 19.1% | 11.8, 13.0% | 12.5, 13.6% | 12.6, 13.9% |
| gain_code16_db before, after | 11.99, 11.96 | 11.69, 11.56 | 10.59, 10.53 | 12.25, 12.25 | 11.21, 11.16 |
| nf_db after | 3.42 | 2.86 | 4.74 | 3.86 | 4.64 |
| s11_db after | -18.5 | -20.3 | -24.2 | -14.0 | -12.2 |
| lna_power_mw after | 8.19 | 4.98 | 7.15 | 12.74 | |

The untrimmed gain at code 16 moves by 0.13 dB at most (ss_cold). The gm term of the gain TC budget (rf_path tc_gm_ppm) reads 2354 ppm/C at tt against 2336 before, so the bias law is unchanged. The gg_ztc and startup benches do not contain lna_core and read as before. The lna_core configuration passes DRC, LVS and its trim row with the new sizes.
