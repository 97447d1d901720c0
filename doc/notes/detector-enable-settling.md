# Detector settling after det_en rises

## What failed

The first gate bias divider had its enable switch at the bottom. With det_en low the divider tap, and with it both follower gates, rested at vdd, while the tails were off and the hold caps drifted up to about 1.45 V at tt. When det_en rose, the holds had to come down by about 0.35 V on the tail current alone, at about 1.5 V/us into 5 pF. At the first strobe, 460 ns after enable, det_b still sat 235 mV above its final level. Both followers were cut off and slewing, so the MSB decision depended on tail and capacitor mismatch rather than on the tone amplitudes.

## Cause

A peak detector recovers quickly when its hold node is below the gate (the follower charges it) and slowly when it is above (only the tail discharges it). The off state left both holds on the slow side.

## Fix

- The divider switch is a PMOS at the top, driven from det_en through an inverter in the cell. With det_en low the tap and both gates rest at vss, so on enable the followers charge the holds from below.
- The divider is about 2.5 kohm over 28.5 kohm and draws about 55 uA while enabled (the whole cell draws 69 uA at tt). Each gate is fed through 2 kohm. The gate bias then settles with a time constant of about 70 ns against the two 10 pF coupling caps.
- Both enable switches are L = 0.5 um. With L = 0.15 um the two switches leaked 0.46 uA at ff_hot.

In a 1.5 us run at tt with det_en rising at 10 ns, det_b is 17 mV below its final level at 470 ns, and det_b less det_a is within 0.06 mV of its final value. The remaining common-mode step is harmless for the comparator. With det_en low the detectors draw 11 pA at tt and 0.13 nA at ff_hot (operating point).

This arrangement still kicked mix through detector B's coupling cap and changed the load on mix with det_en. It was replaced by an always-on gate bias, as described in the note on the detector enable transient and load on mix.
