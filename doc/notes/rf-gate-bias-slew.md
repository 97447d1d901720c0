# RF path: gate bias slews on ibias alone

## What failed

A smaller Rg did not bring the gate settling under 20 ns. With Rg at 4 kohm the gate still took about 40 ns to reach 63% of its final value after ibias stepped on, and about 110 ns to settle within 1%.

## Cause

At the bias time scale Cdc is grounded through Lg, the switch and the antenna source, so the gate node carries Cdc, Cex and Cgs (about 2.7 pF with Cdc at 2 pF). Charging that to 0.79 V takes about 2.1 pC, and the replica supplied it from ibias alone (35 uA), so the gate slewed for about 60 ns whatever the value of Rg.

## Fix

The gate charge now comes from vdd through a low-Vt source follower (80 um, body tied to its source) between the replica's drain and gbias. A diode-connected finger of M1 loads the follower with the replica current. Rg drops to 4 kohm, so the small-signal tail is set by Rg and the gate capacitance. The gate now reaches 63% in 10 to 16 ns over the corners (worst at ss_hot), with Cdc raised to 3 pF. The follower puts ibias about 0.5 V above M1's VGS, and with the reference cell at ss_cold that leaves about 0.18 V across its output device at 1.62 V.
