# Reference start-up

We met five start-up problems while sizing the PTAT reference.

- **Kick stuck high.** When the NMOS pair was widened to W/L 80, the fixed sense device (W 5 um, L 1 um) carried less than the kick pull-up. Kick stayed high and xstart kept pulling the PMOS gate down, so the core sat near 15 uA with a negative temperature coefficient. The sense device is now a copy of half of xna, so it tracks the pair.
- **Weak sense at ss_cold.** A short sense device (L 0.2 um) has a higher threshold than the pair at ss and -40 C. Above 1.6 V the kick node rose to between 0.4 V and 0.7 V, and xstart conducted in normal operation. The sense device now has the same length as the pair, and kick stays under 10 mV from 1.0 V to 2.0 V.
- **Slow enable start.** The first sizing took 233 ns from en to 98% of ibias. The pull-up (0.5 uA, L 20 um) needed 60 ns to lift kick, and the large L 1 um pair and mirror gates gave a slow tail after the overshoot. The pair went to L 0.5 um at the same W/L, and the pull-up went to L 8 um (about 1 uA). The L 2 um ibias output devices, which compliance needs, later added about 50 ns, and the faster pull-up won back 15 ns to 40 ns. The en to ibias time was then 95 ns to 131 ns over the corners.
- **Self-start on the ramp.** The core starts during a 100 us supply ramp even with the start-up device removed. Displacement current through the mirror and MIM capacitors gives the loop enough current, and at low current the weak-inversion loop gain is K = 8, so it grows from there. A test of the ramp alone therefore cannot see a broken start-up device. With the supply steady and en raised, the core without its start-up device stays below 1 nA for 15 us at tt. The startup bench reports the lower of the two final currents.
- **Cascodes held off at en.** With the PMOS cascodes added, the pcas diode lifted pcas to about 0.95 V within 1 ns of en, before ngate carried current to pull it down. The cascodes then choked the core, and en to ibias took 2.0 us at ss_hot and 3.0 us at tt with pcas unclamped. Clamping pcas low only while en is low brought it back to 144 ns at ss_hot, but the late and larger overshoot of ibias put the LNA gate time constant at 19.1 ns at tt (rf_path gate_tau_ns, 12.0 ns before). xpcstart now holds pcas low while kick is high, and the en to ibias time is 56 ns to 91 ns over the corners, because the nine ibias units went from L 2 um to L 1 um at the same time and load pgate far less.

We checked the start-up device with its drain moved to ngate, vdd or vss. iref_ua drops below 0.1 uA at tt, ss_cold and ss_hot in each case. With the drain on ngate it also drops at ff_hot. At ff_hot with the drain on vdd or vss, leakage starts the core about 2.8 us after en, so iref_ua stays normal there. With the cascoded core and the drain on ngate, iref_ua reads 0.0002 uA at tt and 0.11 uA at ff_hot (the startup deck of the 2026-12-23 bench runs, run directly in ngspice with the drain moved). The other drains and corners were not rerun.
