# RF path: reference mirror out of saturation at 1.62 V

## What failed

The first fold mirror for the five-finger replica (NMOS 8/1 um, PMOS 20/1 um) let M1's current rise 22% from 1.62 to 1.98 V at ss_cold. At 1.62 V the replica took 4.50 times ibias instead of 5.

## Cause

The PMOS diode's VSG at ss_cold was about 1.28 V, so the fold NMOS had 0.34 V across it, and the PMOS outputs had only about 0.23 V between vdd and the replica's drain (1.39 V, one follower VGS above the gate bias). Both were at the edge of saturation. A low-Vt PMOS of W/L 96 lowered VSG, but at L 1 its drain-induced barrier lowering raised the ratio with the supply instead.

## Fix

The fold devices are NMOS 16/4 um and the PMOS mirror 48/2 um a device. The mirror ratio now moves 4.73 to 4.92 (4%) over the supply at ss_cold and 3% at tt. The remaining supply dependence comes from ibias itself (see the note on supply tracking).

These sizes were later cut to NMOS 12/3 um and PMOS 24/1 um, because the mirror's gate node set M1's gate settling (note on gate bias settling). M1's current then rises about 1% more over the supply at every corner.
