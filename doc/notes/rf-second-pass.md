# RF path second pass

## Changes

The series switches are 200 um wide (Ron near 3.9 ohm). The off calibration switch and the on antenna switch load rf, and at 300 um the capacitance there turned the 50 ohm source into a much smaller series resistance as seen from the gate loop, so the Lg loss weighed about 0.75 in F - 1 at ss_hot. At 200 um it weighs about 0.5.

Cdc is 3 pF. Its series reactance drops from 33 to 22 ohm at 2.44 GHz, and Lg drops from 8.8 to 7.9 nH. Ls stays at 0.4 nH and Ld is 4.5 nH (see the note on the drain load). Every coil value lives in tb/rf_loads.spice, which the RF path bench and the whole-front-end benches both instance.

The gate bias is fed by a source follower with Rg at 4 kohm (see the note on gate bias slew). The replica cascode is 1.3 um wide, so it runs at the current density of the main cascodes.

## Figures

The RF path bench gives these at code 16 unless stated. The bench holds ibias at 35 uA at every corner.

| Figure | tt | ss_hot | ff_hot | ss_cold |
|---|---|---|---|---|
| gain_code16_db | 12.65 | 10.69 | 10.95 | 14.52 |
| gain_code0_db | 8.43 | 6.43 | 6.71 | 10.30 |
| gain_code31_db | 15.74 | 13.66 | 14.05 | 17.61 |
| nf_db | 4.19 | 5.16 | 4.41 | 3.94 |
| nf_code8_db | 4.83 | 5.85 | 5.08 | 4.59 |
| nf_code4_db | 5.22 | 6.26 | 5.47 | 4.97 |
| s11_db | -22.7 | -16.3 | -15.8 | -14.8 |
| mu_min | 1.22 | 1.22 | 1.21 | 1.19 |
| gate_tau_ns | 13.1 | 16.0 | 10.2 | 12.6 |
| gate_settle_ns (1%) | 68.7 | 85.6 | 55.4 | 79.1 |
| id_m1_ma_lo (1.62 V) | 3.12 | 3.08 | 3.21 | 3.13 |
| id_m1_ma_hi (1.98 V) | 2.86 | 2.97 | 2.85 | 3.02 |

Rloss reads 16.5 ohm at 27 C at tt (12.7 ohm at -40 C, 19.7 ohm at 85 C).

## Noise figure reference temperature

The NF figures above took the source resistor's noise at the circuit temperature, so they read low when hot and high when cold. The bench now scales the source noise to T0 = 290 K, as the noise figure is defined and as the calibrate bench does. With that, code 16 reads 4.23, 5.80, 5.00 and 3.34 dB at tt, ss_hot, ff_hot and ss_cold, code 8 reads 4.87, 6.52, 5.71 and 3.91 dB, and code 4 reads 5.25, 6.95, 6.12 and 4.24 dB. The text below was written with the old figures, and its conclusion for ss_hot no longer holds: the 5.5 dB row misses there at every code.

## Noise at low codes

When load and dump legs conduct together, the cascode noise reaches the load in proportion to f(1 - f), so the noise figure rises as the code falls. At ss_hot the noise figure passes 5.5 dB near code 12. With the reference cell in place of the bench current, a scratch deck of the same path at ss_hot reads 10.6 dB at code 16 and 12.3 dB at code 24, so the calibration should settle near code 22, where the noise figure is about 4.8 dB. At ff_hot the reference delivers about 49 uA, the gain reaches 12 dB near code 13, and the noise figure there is about 4.3 dB. So the 5.5 dB row holds at the lowest code we expect at 85 C.

## Supply tracking

M1's current still follows the supply by about 9% between 1.62 and 1.98 V at tt (4% at ss_hot). The replica cascode now matches the main cascode's density, but the main cascodes have their drains at vdd while the replica cascode has its drain at ibias, so their VGS differ by up to 0.12 V at 1.62 V and M1 sees a different VDS from the replica.

## Mixer input and mix bias

The mixer quad's input reads about 233 ohm in parallel with 0.09 pF, not the 130 ohm and 0.4 pF assumed in the architecture. The mix node's DC is set only by the mixer bias. Its on switches join the four 20 kohm legs, so mix sees 5.1 kohm to 0.3 V, and with Cout, detector B's coupling capacitor and the mixer's own capacitors the DC time constant is about 93 ns at tt.
