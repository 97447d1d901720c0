# Off current with en low

## What failed

With en held low the whole front end drew 37.8 uA at ff_hot, as found at the review of the second landing (P3). M1 carried 32.6 uA with its gate at 0.398 V, and ibias floated at 0.359 V. The startup bench, which loads ibias with one small diode, read 0.5 nA and never saw it.

## Cause

- The reference clamped pgate, ngate, nbias, pbias and pcas, but not ibias. The pcas clamp went to vss, which turned the output cascode on, so the leakage of the nine low-Vt output units reached ibias.
- lna_core had no enable. The fold mirror multiplied whatever reached ibias, and nothing pulled gbias down. The gate sat on the follower's source with only the subthreshold diode xmsink to discharge it, so it decayed over tens of microseconds. The first run of the new off_current bench at tt, with a 1 us supply ramp, still had the gate at 0.40 V and M1 at 2.0 uA after 60 us.

## Fix

- The reference clamps ibias to vss with en low, and pcas now parks at vdd, so the output cascode is off in series with the output units.
- lna_core takes en as a port (just before ibias). A small inverter drives two clamps, one on rdrain, which keeps the follower off, and one on gbias, which holds M1's gate at vss through Rg.

The gate now starts its step from vss rather than from about 0.3 V, and the gate time constant (rf_path gate_tau_ns) grew to 20.2 ns at ss_cold and 22.7 ns at ss_hot. The slow node was pfold, which starts near vdd and was slewed down by ibias alone. A low-Vt PMOS (2/0.5 um) from pfold, with its gate on rdrain, now helps pull pfold down while rdrain is still low, and turns off as rdrain reaches its working level, about 0.6 V above pfold. An NMOS switch in series opens it with en low, because rdrain is then clamped to vss and the helper would turn the mirror on.

## Figures

off_current bench (`signoff sim`, extracted lna_core, detectors, switch and comparator, schematic reference, 2026-12-24), 50 us transient, supply averaged over the last 10 us:

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| off_current_ua | 3.75 | 3.18 | 2.98 | 4.99 |
| divider_ua (detector gate divider) | 3.55 | 2.98 | 2.81 | 4.28 |
| rest_string_ua (detector rest string) | 0.20 | 0.15 | 0.16 | 0.26 |
| other_ua (everything else) | 0.004 | 0.054 | 0.014 | 0.44 |
| m1_off_ua | 0.0002 | 0.00003 | 0.001 | 0.013 |

Without the detectors' divider and rest string the front end draws 0.44 uA at ff_hot, mostly the leakage of the kit buffers and the reference, against the 1 uA row.

rf_path after the change (same runs):

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| gate_tau_ns, gate clamp only | 15.8 | 20.2 | 22.7 | |
| gate_tau_ns, with the pfold helper | 12.1 | 19.6 | 16.9 | 6.4 |
| id_m1_ma at 1.62 and 1.98 V | 4.09, 4.37 | 2.92, 3.16 | 4.21, 4.47 | 5.61, 6.05 |
| tc_ppm | 1069 | 1085 | 1085 | 1060 |

At ss_cold the gate's tail follows an undershoot of the reference's own output just after its start, so a larger helper (4/0.5 um) gave no gain there (17.8 against 17.9 ns, schematic lna_core).

The startup bench reads ten_ns of 73.9, 91.8, 77.5 and 54.6 ns at tt, ss_cold, ss_hot and ff_hot with pcas parked at vdd (73.8, 91.3, 77.8 and 56.0 ns before).
