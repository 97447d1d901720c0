# Reference nbias slew

## What failed

In the calibration transient, nbias stood at 0.57 V 200 ns after en and reached 0.70 V only after about 700 ns. The detector tails followed it, so det_a and det_b sat at 1.54 V until about 450 ns and came down only before the third strobe. The first two decisions read offset, not signal.

## Cause

nbias was one 5 uA mirror unit into one W 4 um, L 2 um diode, against the gates of twelve tail devices (W*L 432 um2 a detector) and the replica tails, several pF in all. The block benches fed nbias from a bench current that was present from time zero, so none of them showed the slew.

## Fix

- nbias is now fed by three mirror units into three repeated diodes, 15 uA at the same 2.5 uA per square, so every tail mirror keeps its ratio and its current.
- The 0.2 pF nbias cap was dropped. The tail gates are far larger.
- Six units (30 uA) brought nbias to 0.697 V within 200 ns of en at tt, but loaded pgate enough that the start after en took 149.5 ns at ss_hot against the 150 ns row. Three units give 144.1 ns there.
- The detector, offset and decision benches now take nbias from the reference, started by en.

The start-up device and its drain on pgate are unchanged, and the planted start-up fault still applies to the cell.
