# Device stress at large inputs

The thin-oxide devices of the switch and the LNA are rated for 1.98 V across any two terminals.
The stress bench drives the antenna from 50 ohm with a tone stepped from -30 to +5 dBm in 1 dB
steps of 4 ns, at codes 0, 16 and 31, in antenna mode. It takes every MOSFET of lna_core and
antenna_switch from the netlist that signoff hands over (the extracted, finger-merged blocks),
follows each terminal up to the top of the deck, and reads the largest |Vgs|, |Vgd| and |Vds| in
each step. The row device_stress judges these three pairs at -10 dBm at ff_hot. Gate-bulk and the
two junctions are printed beside them but not judged against 1.98 V: the gate of an on device
rides some millivolts above vdd on coupled RF while its inverted channel shields the bulk, and
the drain sits at vdd with the tone on top of it, so its junction sees up to 2.7 V at -10 dBm,
far below junction breakdown.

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
  and that ripple reaches the shunt device of the other arm, which shares the select line, so
  xhcal read 2.05 V at -10 dBm.
- The fixed cascode and the on legs read 1.55 V across drain and source at -10 dBm, within the
  rating.

## What changed

Both fixes are in the drivers of the assembled front end, so the drawn blocks and their ports
are unchanged.

- The ten trim drivers take their low rail from a park node at 0.45 vdd (0.89 V at 1.98 V),
  below the cascode node (about 1.05 V at ff_hot), so an off leg stays off with its gate about
  0.15 V under its source while its gate-drain voltage falls by 0.89 V.
- The two select drivers take their high rail from a node at 0.9 vdd, so the switch gates sit
  at 1.78 V at 1.98 V.
- One 400 kohm res_high_po string makes both rails and draws 5 uA at 1.98 V. Each trim step
  dumps about 1.2 pC of gate charge into park, so park carries 40 pF and the select rail 10 pF.

After the change (stress bench, ff_hot, 2026-12-24) the largest pair at -10 dBm is 1.850 V
(Vgd of xhcal), and every pair stays within 1.98 V up to -6 dBm at codes 16 and 31 and up to
-2 dBm at code 0. Past -6 dBm the on legs' drain-source voltage is the first pair over.

The string is always on, so it adds 5 uA to the supply current with en low.
