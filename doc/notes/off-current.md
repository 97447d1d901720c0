# Off current with en low

## What failed

With en held low the whole front end drew 37.8 uA at ff_hot, as found at the review of the second landing (P3). M1 carried 32.6 uA with its gate at 0.398 V, and ibias floated at 0.359 V. The startup bench, which loads ibias with one small diode, read 0.5 nA and never saw it.

## Cause

- The reference clamped pgate, ngate, nbias, pbias and pcas, but not ibias. The pcas clamp went to vss, which turned the output cascode on, so the leakage of the nine low-Vt output units reached ibias.
- lna_core had no enable. The fold mirror multiplied whatever reached ibias, and nothing pulled gbias down. The gate sat on the follower's source with only the subthreshold diode xmsink to discharge it, so it decayed over tens of microseconds. The first run of the new off_current bench at tt, with a 1 us supply ramp, still had the gate at 0.40 V and M1 at 2.0 uA after 60 us.

## Fix

- The reference clamps ibias to vss with en low, and pcas now parks at vdd, so the output cascode is off in series with the output units.
- lna_core takes en as a port (just before ibias). A small inverter drives a clamp that holds gbias, and M1's gate behind Rg, at vss. In the first version a second clamp held rdrain low to keep the follower off.

The gate now starts its step from vss rather than from about 0.3 V, and the gate time constant (rf_path gate_tau_ns) grew to 20.2 ns at ss_cold and 22.7 ns at ss_hot with the fold mirror of that time. The slow node was pfold, which starts near vdd and was slewed down by ibias alone. A low-Vt PMOS from pfold, gated by rdrain and switched off with en low, brought it back to 19.6 and 16.9 ns. That fold mirror was replaced soon after for supply tracking (note on the replica loop), and the new loop has no such node. With en low it holds ycmp at vdd, so the pull-up is off, and gbias at vss.

## Figures

off_current bench (`signoff sim`, extracted lna_core, detectors, switch and comparator, schematic reference, 2026-12-24), 50 us transient, supply averaged over the last 10 us:

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| off_current_ua | 3.75 | 3.18 | 2.98 | 4.99 |
| divider_ua (detector gate divider) | 3.55 | 2.98 | 2.81 | 4.28 |
| rest_string_ua (detector rest string) | 0.20 | 0.15 | 0.16 | 0.26 |
| other_ua (everything else) | 0.004 | 0.054 | 0.014 | 0.44 |
| m1_off_ua | 0.0002 | 0.00003 | 0.001 | 0.013 |

Without the detectors' divider and rest string the front end draws 0.44 uA at ff_hot against the 1 uA row. This is leakage of the kit buffers, the reference and the blocks, which we have not split further.

The startup bench reads ten_ns of 73.9, 91.8, 77.5 and 54.6 ns at tt, ss_cold, ss_hot and ff_hot with pcas parked at vdd (73.8, 91.3, 77.8 and 56.0 ns before). The off current is unchanged by the later replica loop (3.75, 3.18, 2.98 and 4.98 uA, the same bench on 2026-12-24 after that change).
