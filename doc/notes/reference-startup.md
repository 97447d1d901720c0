# Reference start-up

We met four start-up problems while sizing the PTAT reference.

- **Kick stuck high.** When the NMOS pair was widened to W/L 80, the fixed sense device (W 5 um, L 1 um) carried less than the kick pull-up. Kick stayed high and xstart kept pulling the PMOS gate down, so the core sat near 15 uA with a negative temperature coefficient. The sense device is now a copy of half of xna, so it tracks the pair.
- **Weak sense at ss_cold.** A short sense device (L 0.2 um) has a higher threshold than the pair at ss and -40 C. Above 1.6 V the kick node rose to between 0.4 V and 0.7 V, and xstart conducted in normal operation. The sense device now has the same length as the pair, and kick stays under 10 mV from 1.0 V to 2.0 V.
- **Slow enable start.** The first sizing took 233 ns from en to 98% of ibias. The pull-up (0.5 uA, L 20 um) needed 60 ns to lift kick, and the large L 1 um pair and mirror gates gave a slow tail after the overshoot. The pair went to L 0.5 um at the same W/L, and the pull-up went to L 8 um (about 1 uA). The L 2 um ibias output devices, which compliance needs, later added about 50 ns, and the faster pull-up won back 15 ns to 40 ns. The en to ibias time is now 95 ns to 131 ns over the corners.
- **Self-start on the ramp.** The core starts during a 100 us supply ramp even with the start-up device removed. Displacement current through the mirror and MIM capacitors gives the loop enough current, and at low current the weak-inversion loop gain is K = 8, so it grows from there. A test of the ramp alone therefore cannot see a broken start-up device. With the supply steady and en raised, the core without its start-up device stays below 1 nA for 15 us at tt. The startup bench reports the lower of the two final currents.

We checked the start-up device with its drain moved to ngate, vdd or vss. iref_ua drops below 0.1 uA at tt, ss_cold and ss_hot in each case. With the drain on ngate it also drops at ff_hot. At ff_hot with the drain on vdd or vss, leakage starts the core about 2.8 us after en, so iref_ua stays normal there.
