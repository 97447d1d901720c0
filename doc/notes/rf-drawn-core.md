# RF path with the drawn core

## What failed

- With the switch and lna_core drawn, rf_path stopped on its first device probe. It read M1's current, gm and ibias from @m.xlna.* and grouped the noise by device names, and an extracted netlist renumbers its devices.
- With lna_core extracted (capacitance only), M1's gate time constant at ss_hot rose from 17.5 to 25.3 ns against the 20 ns row, and code 31 reached only 12.80 dB at ss_hot, about 0.15 dB above the gain the loop needs there. The extracted core adds about 65 fF gate to source and 74 fF gate to vss.

## Fix

- rf_path reads M1's current through the bench coil Ls (@r.xloads.xls.r1[i]), ibias from the reference's output devices (the reference stays a schematic), and gm as the real part of the Ls current over the gate-source voltage at 2.44 GHz. The noise plot goes to a file and scripts/noise_contributors.py ranks its devices, whatever their names.
- Ld is 3.05 nH (was 2.95 nH), which lifts the gain about 0.3 dB at every code. rf_path at ss_hot then reads 13.14 dB at code 31.
- Rg at 2.2 and 1.65 kohm brought the ss_hot time constant only to 23.3 and 22.0 ns and raised NF at code 16 by 0.1 dB, so the time constant is not set by Rg alone. Rg stays at 3 kohm. The slow node was the reference mirror's gate (note on gate bias settling), and the smaller mirror brought the row within its limit.

## Figures

rf_path, 2026-12-23, switch, pad, comparator and lna_core extracted, Ld 2.95 nH and Rg 3 kohm:

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| gate_tau_ns | 17.9 | 17.9 | 25.3 | 13.3 |
| gain_code16_db | 11.41 | 10.96 | 9.87 | 11.81 |
| gain_code31_db | 14.40 | 13.88 | 12.80 | 14.87 |
| nf_db (code 16) | 3.80 | 3.31 | 5.29 | 4.17 |
| s11_db | -13.7 | -9.8 | -11.7 | -18.6 |

## Merged extraction

Magic writes every finger as a device, 292 MOSFETs for lna_core against 24 in its schematic, and the calibration transients with that netlist ran past 30 minutes. `make merged` now takes Magic's capacitance extraction (`signoff extract layout/extraction.toml`) and scripts/merge_fingers.py folds each group of fingers with the same model, terminals and length into one device, with the widths, areas and perimeters summed per terminal. Every capacitor that Magic found is kept. The merged devices take the names of their schematic devices, so probes such as xlna.xm1 still work. The front end's configuration simulates the switch, the comparator and lna_core from these netlists and the pad from Magic's own.

rf_path, 2026-12-23 (`signoff sim signoff/didztc.toml rf_path --samples 0` at the four corners), switch, pad, comparator and lna_core extracted, lna_core merged, reference mirror 24/1 and 12/3 um:

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| gate_tau_ns | 11.9 | 13.1 | 17.0 | 8.5 |
| gain_code16_db | 11.61 | 11.26 | 10.09 | 11.99 |
| nf_db (code 16) | 3.95 | 3.46 | 5.48 | 4.30 |
| s11_db | -14.0 | -10.2 | -12.2 | -18.9 |
| mu_min | 1.20 | 1.14 | 1.17 | 1.19 |

NF at code 16 stands 0.02 dB under the limit at ss_hot, where the untrimmed gain is lowest, so the loop picks a code well above 16 there, and the noise row is read at the code it picks.

## Drawn detectors on mix

With envelope_detectors simulated from its extraction as well, the untrimmed gain at code 16 rose by 1.2 to 1.6 dB at every corner (rf_path, 2026-12-23, 12.84 dB at tt), and the calibration at tt picked code 11 with NF 4.37 dB. The extracted detector input holds about 700 fF (the detector bench's cin_on_ff) against 470 fF in the schematic, mostly the 421 fF of wiring from each input to its follower gate beside the coupling MIM. That extra capacitance on mix pulls the drain tank, which Ld resonates above 2.44 GHz on purpose, toward the carrier.

Ld is now 2.75 nH (3.05 nH before). rf_path at tt reads 11.79 dB at code 16 with 2.80 nH and 10.85 dB with 2.60 nH, and with 2.75 nH it reads 11.57, 11.31, 10.11 and 11.82 dB at tt, ss_cold, ss_hot and ff_hot, with 13.04 dB at code 31 at ss_hot. NF at code 16 does not move. The least stability factor is 1.08 at ss_cold, against 1.14 with the schematic detectors.
