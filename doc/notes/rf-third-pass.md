# RF path third pass

## Design

M1 grows to 125 fingers of 2.5 um and carries about 4.3 mA at tt, at the same current density as before, so it stays at the Gg zero-TC bias. Cex drops to 0.35 pF, so wT rises by about 60% and the drain noise of M1 referred to the input falls with it. Lg is 7.5 nH, Ls 0.4 nH and Cdc 3 pF. Rg is 3 kohm, because the larger M1 brought the gate time constant to 19.8 ns at ss_hot with 4 kohm.

The trim keeps 24 fixed cascode units and 31 steered units, each unit one 2.5 um finger, so f = (24 + code)/55 and a step near code 16 is 0.21 dB. The untrimmed gain is centred just under 12 dB at code 16 at the strongest corner (ff_hot), so the calibration lands at code 16 or above, where the dump legs carry at most 15 of the 55 units. A first centring with 32 fixed units left only 2.5 dB between codes 16 and 31. The loop's target at ss_hot is not 12 dB but about 12.65 dB of antenna gain, because the pad at high resistance and the arm asymmetry add about 0.65 dB there (calibrate, 2026-12-23: 10.10 dB plus a balance of -2.60 dB at code 15, arm error +0.71 dB). Code 31 then reached that target with less than 0.1 dB to spare.

The drain is detuned with Ld = 2.95 nH instead of being loaded with a lower resistor. At a fixed gain the load noise referred to the input goes as the load's parallel conductance, so detuning removes gain without adding noise.

The replica is five fingers of M1 with its own cascode of three unit fingers, which holds the replica's drain within 20 mV of M1's at tt (70 mV at ff_hot). ibias is folded once by an NMOS pair (16/4 um) and multiplied by five in a PMOS mirror (48/2 um a device), so the replica runs at M1's density. Reference and replica draw about 0.30 mA at tt.

## Figures

From `signoff sim signoff/didztc.toml rf_path --corner C` on 2026-12-23, schematic, ibias from the reference, code 16 unless stated.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| gain_code16_db | 11.49 | 11.10 | 10.07 | 11.82 |
| gain_code0_db | 7.07 | 6.68 | 5.65 | 7.40 |
| gain_code31_db | 14.52 | 14.04 | 13.02 | 14.93 |
| nf_db | 3.56 | 2.99 | 4.94 | 3.98 |
| nf_code8_db | 4.08 | 3.50 | 5.55 | 4.49 |
| nf_code4_db | 4.42 | 3.84 | 5.96 | 4.83 |
| s11_db | -17.3 | -21.6 | -22.4 | -13.5 |
| mu_min | 1.20 | 1.16 | 1.20 | 1.19 |
| gate_tau_ns | 12.2 | 13.6 | 17.5 | 8.6 |
| id_m1_ma at the corner supply | 4.28 | 2.94 | 4.18 | 6.02 |
| id_m1_ma at 1.62 and 1.98 V | 4.01, 4.54 | 2.94, 3.45 | 4.18, 4.67 | 5.35, 6.02 |
| ibias_ua at 1.62 and 1.98 V | 34.7, 37.6 | 25.3, 28.2 | 35.9, 38.6 | 46.9, 50.1 |
| gain_code16_db at 1.62 and 1.98 V | 11.09, 11.79 | 11.10, 11.98 | 10.07, 10.70 | 11.21, 11.82 |
| vgs_m1_v (gg_ztc vgs_ztc_v) | 0.789 (0.809) | 0.835 (0.872) | 0.802 (0.872) | 0.761 (0.773) |
| lna_power_mw (path, reference, detectors off) | 8.25 | 5.08 | 7.23 | 12.74 |

A scratch deck of the whole front end (rx_frontend with its buffers and wire loads, .ac and .noise at fixed codes) reads 11.62, 10.20 and 11.96 dB at code 16 at tt, ss_hot and ff_hot, with 3.56, 4.93 and 3.96 dB of NF, and 8.39 mW at tt. At ss_hot it reads 11.87 dB and 4.48 dB of NF at code 24, and 13.15 dB and 4.17 dB at code 31, where the calibration arm stands 0.48 dB above balance.

Five mismatch samples at tt with 32 fixed units (`signoff sim signoff/didztc.toml rf_path --corner tt --samples 5`) give M1 4.05 to 4.63 mA. The fixed share does not touch the bias. ibias alone moves with a sigma of 4.6% in those samples, and M1's current over ibias with a sigma of about 4%, against 8% for the whole current before.

## Noise budget at code 16

Shares of F - 1, from the bench's noise contributors.

| Group | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| Lg loss | 0.28 | 0.22 | 0.26 | 0.32 |
| M1 | 0.25 | 0.27 | 0.27 | 0.23 |
| Steering legs | 0.15 | 0.17 | 0.14 | 0.13 |
| Switches | 0.08 | 0.08 | 0.08 | 0.08 |
| Fixed cascode | 0.07 | 0.08 | 0.07 | 0.06 |
| Rg | 0.04 | 0.05 | 0.03 | 0.04 |
| Load resistor | 0.04 | 0.04 | 0.04 | 0.04 |
| Ld loss | 0.04 | 0.03 | 0.05 | 0.04 |
| Mixer quad | 0.03 | 0.03 | 0.03 | 0.03 |
| Everything else | 0.03 | 0.02 | 0.02 | 0.03 |

F - 1 referred to 290 K is 1.27 at tt and 2.12 at ss_hot. ss_hot is worst because the reference gives only 35.9 uA there, so M1's gm is 14% below its tt value, and every resistor is at 85 C.

## Gain TC budget at code 16

Each term is its swing from -40 to 85 C over 125 C, in ppm/C. The gm weight is (Rs + Rloss)/(2*Rs), about 0.66.

| Term | tt | ss (1.62 V) | ff (1.98 V) |
|---|---|---|---|
| gm | +74 | +195 | -101 |
| Drain impedance magnitude | -233 | -326 | -254 |
| Input loss Rloss (12.2 to 19.0 ohm at tt) | -542 | -553 | -596 |
| Rest (match, capacitances) | -258 | -276 | -130 |
| Gain, -40 to 85 C slope | -959 | -959 | -1080 |
| TC by the specification's definition | 956 | 954 | 1071 |

The gain at code 16 is 12.04, 11.49 and 11.01 dB at -40, 27 and 85 C at tt. Every passive term falls when hot and gm stays flat, as the zero-TC bias intends, so nothing is left to set against the input loss except the drain. Lg alone is about 400 ppm/C of the Rloss term (Q = 10 with the top-metal TC). With 32 fixed units, a variant with Cdc at 4.5 pF, Rg at 2.35 kohm and Lg at 6.4 nH read 846, 829 and 990 ppm/C, but S11 rose to -10.4 dB at ff_hot and the gate time constant to 18.1 ns at ss_hot. A lower load resistor with a larger Ld made the drain term worse (-299 ppm/C with 242 ohm), because the drain's conductance is then set more by Ld's loss, whose TC is the coil's. The stretch row of 500 ppm/C stays missed.

## Compression

A scratch transient of the RF path with a 2.44 GHz tone, read from the peak-to-peak swing of mix, put the gain 0.2 dB high at -20 dBm, 0.9 dB high at -5 dBm and 0.2 dB high at 0 dBm at tt, and 0.9 dB low at 0 dBm at ss_hot. The input 1 dB compression point is therefore near 0 dBm or above, and the calibration tone at -27 dBm sees less than 0.1 dB of expansion.
