# envelope_detectors layout

envelope_detectors is drawn by layout/envelope_detectors.tcl in the manner of lna_core: one device row under a channel of metal3 tracks, every terminal on its own metal4 column, and the MIMs and long resistors in a row above the channel coming down to the same tracks. The two detectors are mirror images about the shared devices in the middle of the row, and the tails, follower units and preamplifier units are interleaved about the same middle. Its floorplan and sign-off figures are in Drawn blocks (envelope_detectors).

DRC and LVS passed on the first build that completed. The failures met were in the drawing script and the floorplan.

| Failure | Cause | Fix |
|---|---|---|
| Script stopped, no clear place for a vss column of the upper row | vss was the lowest track, so every device column rose across it and blocked every column coming down to it | nets of the device row alone on the low tracks, nets of the upper row on the high ones, vss on top |
| Script stopped, no free column for gate_a at xcompa | the 2.5 um cap leaves 1.1 um for its top plate column, and the search for a free column looked only inside the plate | a cap with one top column moves right until that column and its bottom plate column are both clear |
| Script stopped, no gate column for a unit with dummies | the drops of the two bands alternate 1.5 um apart, and the gate stack needs 0.76 um from each | the gate takes the place of the high band's drop nearest the middle |
| Block 580 um tall, 467620 um2 | the rest string stood upright, eleven legs of 500 um | the bank turned on its side above the block, 803 by 215 um, 172691 um2 |
| Cell comment described the followers' fingers interleaved in one isolated p-well | the two followers have different bodies (hold_a, hold_b), so they cannot share a p-well | two six-finger units a side, each in its own deep n-well, A B outside B A, and the comment changed to match |

## Pair balance

The extracted pair reads -0.10 to -0.13 mV at the detector inputs against -0.04 to -0.07 mV for the schematic, so the layout adds about 0.06 mV. We expect most of it from the channel, where the A net of every pair runs one track below its B twin. A crossing as in the comparator was not drawn, because the row has margin of about 0.37 mV.

On the extracted netlist the tone at mix comes out about 3.1 mV below the tone at cal, against 0.3 mV above it on the schematic, with the same sources. The extracted wiring on cal and on mix is alike (447 and 444 fF), 421 fF of it from each input to its gate alongside the coupling MIM. An equal added load costs more amplitude behind the 80 ohm mix source than behind the 50 ohm cal source, which fits the difference. The bench measures both amplitudes and takes their difference out of the figure.

## Run time

The extracted netlist holds 271 devices against 54 in the schematic, every finger and every shorted dummy on its own. One 350 ns transient took about 100 s with two other workers' simulations on the machine, so a corner (two transients) took 257 s of CPU at tt and about 4.5 minutes in the sign-off run. The shorted dummies cost under 5% of that. The first cut without dummies ran a corner in 71 s on a quieter machine.
