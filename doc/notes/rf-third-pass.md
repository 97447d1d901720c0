# RF path third pass

## Design

M1 grows to 125 fingers of 2.5 um and carries about 4.3 mA at tt, at the same current density as before, so it stays at the Gg zero-TC bias. Cex drops to 0.35 pF, so wT rises by about 60% and the drain noise of M1 referred to the input falls with it. Lg is 7.5 nH, Ls 0.4 nH and Cdc 3 pF. Rg is 3 kohm, because the larger M1 brought the gate time constant to 19.8 ns at ss_hot with 4 kohm.

The trim has 32 fixed cascode units and 31 steered units, each unit one 2.5 um finger, so f = (32 + code)/63. The untrimmed gain is centred just under 12 dB at code 16 at every corner. The calibration then lands at code 16 or above, where the dump legs carry at most 15 of the 63 units. Code 31 adds 2.5 dB at the weakest corner (ss_hot).

The drain is detuned with Ld = 2.8 nH instead of being loaded with a lower resistor. At a fixed gain the load noise referred to the input goes as the load's parallel conductance, so detuning removes gain without adding noise.

The replica is five fingers of M1 with its own cascode of three unit fingers, which holds the replica's drain within 20 mV of M1's at tt (70 mV at ff_hot). ibias is folded once by an NMOS pair (16/4 um) and multiplied by five in a PMOS mirror (48/2 um a device), so the replica runs at M1's density. Reference and replica draw about 0.30 mA at tt.

## Figures

From `signoff sim signoff/didztc.toml rf_path --corner C` on 2026-12-23, schematic, ibias from the reference, code 16 unless stated.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| gain_code16_db | 11.54 | 11.10 | 10.11 | 11.90 |
| gain_code0_db | 8.00 | 7.56 | 6.58 | 8.34 |
| gain_code31_db | 14.13 | 13.61 | 12.64 | 14.57 |
| nf_db | 3.47 | 2.89 | 4.83 | 3.89 |
| nf_code8_db | 3.88 | 3.29 | 5.32 | 4.30 |
| nf_code4_db | 4.14 | 3.55 | 5.63 | 4.56 |
| s11_db | -16.8 | -21.3 | -21.7 | -13.2 |
| mu_min | 1.20 | 1.16 | 1.20 | 1.19 |
| gate_tau_ns | 12.2 | 13.6 | 17.5 | 8.6 |
| id_m1_ma at the corner supply | 4.32 | 2.96 | 4.21 | 6.07 |
| id_m1_ma at 1.62 and 1.98 V | 4.04, 4.57 | 2.96, 3.47 | 4.21, 4.70 | 5.40, 6.07 |
| ibias_ua at 1.62 and 1.98 V | 34.7, 37.6 | 25.3, 28.2 | 35.9, 38.6 | 46.9, 50.1 |
| gain_code16_db at 1.62 and 1.98 V | 11.14, 11.84 | 11.10, 11.97 | 10.11, 10.74 | 11.29, 11.90 |
| vgs_m1_v (gg_ztc vgs_ztc_v) | 0.789 (0.809) | 0.835 (0.872) | 0.802 (0.872) | 0.761 (0.773) |
| lna_power_mw (path, reference, detectors off) | 8.30 | 5.12 | 7.28 | 12.83 |

A scratch deck of the whole front end (rx_frontend with its buffers and wire loads, .ac and .noise at fixed codes) reads 11.66, 11.17, 10.24 and 12.04 dB at code 16 and 3.47, 2.92, 4.82 and 3.87 dB of NF, with 8.45 mW at tt. At code 31 it reads 12.77 dB and 4.16 dB of NF at ss_hot.

Five mismatch samples at tt (`signoff sim signoff/didztc.toml rf_path --corner tt --samples 5`) give M1 4.05 to 4.63 mA. ibias alone moves with a sigma of 4.6% in those samples, and M1's current over ibias with a sigma of about 4%, against 8% for the whole current before.

## Noise budget at code 16

Shares of F - 1, from the bench's noise contributors.

| Group | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| Lg loss | 0.29 | 0.23 | 0.27 | 0.33 |
| M1 | 0.26 | 0.28 | 0.28 | 0.23 |
| Steering legs | 0.13 | 0.15 | 0.13 | 0.12 |
| Switches | 0.08 | 0.08 | 0.09 | 0.09 |
| Fixed cascode | 0.07 | 0.08 | 0.07 | 0.06 |
| Rg | 0.04 | 0.05 | 0.03 | 0.04 |
| Load resistor | 0.04 | 0.04 | 0.03 | 0.03 |
| Ld loss | 0.03 | 0.03 | 0.04 | 0.03 |
| Mixer quad | 0.03 | 0.03 | 0.03 | 0.02 |
| Everything else | 0.03 | 0.02 | 0.02 | 0.03 |

F - 1 referred to 290 K is 1.22 at tt and 2.04 at ss_hot. ss_hot is worst because the reference gives only 35.9 uA there, so M1's gm is 14% below its tt value, and every resistor is at 85 C.

## Gain TC budget at code 16

Each term is its swing from -40 to 85 C over 125 C, in ppm/C. The gm weight is (Rs + Rloss)/(2*Rs), about 0.66.

| Term | tt | ss (1.62 V) | ff (1.98 V) |
|---|---|---|---|
| gm | +73 | +195 | -101 |
| Drain impedance magnitude | -215 | -296 | -256 |
| Input loss Rloss (12.2 to 19.0 ohm at tt) | -542 | -553 | -596 |
| Rest (match, capacitances) | -241 | -255 | -114 |
| Gain, -40 to 85 C slope | -925 | -910 | -1067 |
| TC by the specification's definition | 923 | 905 | 1058 |

The gain at code 16 is 12.07, 11.54 and 11.07 dB at -40, 27 and 85 C at tt. Every passive term falls when hot and gm stays flat, as the zero-TC bias intends, so nothing is left to set against the input loss except the drain. Lg alone is about 400 ppm/C of the Rloss term (Q = 10 with the top-metal TC). A variant with Cdc at 4.5 pF, Rg at 2.35 kohm and Lg at 6.4 nH read 846, 829 and 990 ppm/C, but S11 rose to -10.4 dB at ff_hot and the gate time constant to 18.1 ns at ss_hot. A lower load resistor with a larger Ld made the drain term worse (-299 ppm/C with 242 ohm), because the drain's conductance is then set more by Ld's loss, whose TC is the coil's. The stretch row of 500 ppm/C stays missed.

## Compression

A scratch transient of the RF path with a 2.44 GHz tone, read from the peak-to-peak swing of mix, put the gain 0.2 dB high at -20 dBm, 0.9 dB high at -5 dBm and 0.2 dB high at 0 dBm at tt, and 0.9 dB low at 0 dBm at ss_hot. The input 1 dB compression point is therefore near 0 dBm or above, and the calibration tone at -27 dBm sees less than 0.1 dB of expansion.
