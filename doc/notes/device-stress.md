# Device stress at large inputs

The devices of the switch and the LNA are rated for 1.98 V across their terminals. The stress
bench drives the antenna from 50 ohm with a tone stepped from -30 to +5 dBm in 1 dB steps of
4 ns, at codes 0, 16 and 31, in antenna mode. It takes every MOSFET of lna_core and
antenna_switch from the netlist that signoff hands over (the extracted, finger-merged blocks),
follows each terminal up to the top of the deck, and reads the largest |Vgs|, |Vgd| and |Vds|
in each step. The row device_stress judges these three pairs at -10 dBm at ff_hot, and the
bench prints the highest step at which all three stay within 1.98 V.

Gate-bulk and the two junctions are printed beside them but not judged against 1.98 V. The gate
of an on device rides some millivolts above vdd on coupled RF while its inverted channel
shields the bulk, and the drain sits at vdd with the tone on top of it, so its junction sees up
to 2.7 V at -10 dBm, far below junction breakdown.

## What failed

At ff_hot, 1.98 V (stress bench, ff_hot, 2026-12-24, before the change):

| Code | Largest pair at -10 dBm | Device |
|---|---|---|
| 0 | 2.290 V, Vgd | off steering leg xml0 |
| 16 | 2.494 V, Vgd | off steering leg xml0 |
| 31 | 2.049 V, Vgs | shunt switch xhcal |

Every code was over the rating already at -30 dBm, the lowest step.

- The off steering legs held their gates at 0 V under the drain, which sits at vdd and swings
  above it, so their gate-drain voltage was vdd plus the drain's swing.
- The switch's gates were driven to vdd while the series device's channel sits at 0 V and
  swings with the antenna. The series gate also picks up the antenna tone through its own Cgs,
  and that ripple reaches the shunt device of the other arm, which shares the select line.
- The fixed cascode and the on legs read 1.55 V across drain and source at -10 dBm, within the
  rating.

## What changed

Both fixes are in the drivers of the assembled front end, so the drawn blocks and their ports
are unchanged.

- The trim drivers' output inverters take their low rail from a park node, so an off leg's gate
  sits 0.06 to 0.2 V under the cascode node instead of at 0 V. park is two thirds of vdd less
  the Vgs of a diode-connected nfet. The cascode node sits near vdd less 0.95 V at every corner,
  so a plain share of vdd could not follow it: at 0.45 vdd park sat 0.07 V above the cascode
  node at ss_cold, and at 0.35 vdd it left only 0.69 V under the ff_hot drain (scratch operating
  points, 2026-12-24).
- The two select drivers take their high rail from sel_rail, 0.1 to 0.15 V under vdd (1.84 V at
  ff_hot, 1.52 V at ss_hot).
- One string of res_high_po with the diode makes both rails and draws 4.5 to 7 uA. Each trim
  step dumps about 1.3 pC of gate charge into park, so park carries 40 pF and the select rail
  10 pF. In a calibration at ss_cold park rose by 0.1 V and came to at most 0.03 V above the
  cascode node, which still leaves the off legs about 0.6 V under threshold (scratch calibration
  at ss_cold with the rails saved, 2026-12-24).

The first cut used the kit's buf_2 with its ground pin on park. At ss_cold its first stage then
swung only down to park, which left the output stage's hvt PMOS barely on, and an on-going gate
took over 1 us to rise (c4 at 1.17 V 400 ns after its step, scratch calibration at ss_cold,
2026-12-24). The loop landed on code 27 with the .ac balance at +1.10 dB (calibrate, ss_cold).
Every stage ahead of the park inverters now swings rail to rail.

## Results

| Corner | Largest pair at -10 dBm | Highest safe input | First pair over the rating |
|---|---|---|---|
| ff_hot | 1.904 V, Vgd of xhcal | -6 dBm | Vgd of xml0 (code 16) and Vds of xml4 (code 31) at -5 dBm |
| tt | 1.754 V, Vgd of xhcal | -7 dBm | Vds of xml4 at -6 dBm, code 31 |

These come from the stress bench at ff_hot and tt on 2026-12-24, with park and sel_rail from the
diode string and the final drivers. The safe input lies 8 to 9 dB below the input 1 dB
compression point (+1.6 dBm at tt, +1.9 dBm at ff_hot, calibrate bench on 2026-12-24), so the datasheet must state both. Past
the safe input the on legs' drain-source voltage and the off legs' gate-drain voltage go over
together, because the drain swings above vdd while the cascode node swings down.

The string was always on at first, so it added 4.5 to 7 uA to the supply current with en low. A header from the front end's inverted enable now cuts it, and both rails fall with en low.

## The enable inverter in lna_core

Once the off-current clamps were merged, the stress bench at ff_hot read 1.9805 V with no input at all, on lna_core's own enable inverter: a logic device between the rails at a 1.98 V supply, with the drain's swing coupled onto its output through the gbias clamp, 0.4 mV past the rating. Holding en at RF with 1 pF moved the excess from the NMOS's Vgs to the PMOS's Vgd. lna_core now takes en_b from the assembly's kit inverter, so neither block judged by the bench has a device between the rails. With that change (stress bench, ff_hot, 2026-12-24) the worst pair at -10 dBm is 1.895 V, a gate-source or gate-drain voltage of the switch and steering devices, and the largest safe input is -3 dBm at every code.

## The switch's gate level against the frozen gain

The lower select level raises the series switch's on-resistance, and the frozen-code gain at
ff_hot is lowest at 85 C and 1.62 V, where it had only 0.04 dB to spare. With sel_rail at
0.87 vdd gain_frozen_low read 9.967 dB, and with sel_rail 0.1 to 0.15 V under vdd 9.997 dB
(gain_tc, ff_hot, 2026-12-24), against 10.04 dB before. The second setting is kept because it
leaves the switch 0.08 V under the rating at -10 dBm. A wider series switch, or a select rail that
drops only near 1.98 V, would recover the gain at 1.62 V.
