# lna_core layout

lna_core is drawn by layout/lna_core.tcl from the kit's device generators. All devices sit in one row on a vss rail: Rg, M1 as one 125-finger device, the fixed cascode and the five steering pairs, the load resistor, the replica and its cascode, the follower load, the reference mirror, the follower in deep n-well and the PMOS fold mirror on a vdd rail of its own. The odd columns of M1 and of every cascode are cas, and they join on one bus that widens below the row into an 8 um plate on metal3 and metal4. Every other terminal rises on a metal4 column to a metal3 track of its net in a channel above the row, and the MIMs come down to the same tracks from a row above the channel. The block measures 44462 um2.

## Sign-off

`signoff run signoff/lna_core.toml` on 2026-12-23 at 04:01 UTC ends in SIGNOFF PASS in 21 s: zero errors in the KLayout deck and in Magic's full rules, a unique LVS match, and the trim row met at every corner. The configuration extracts wire resistance (parasitics "rc"), because the RF nets carry milliamperes and their resistance bends the trim law (see below). The extracted wiring is 2213 fF.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Trim range, code 31 over code 0 (dB), extracted | 5.922 | 5.916 | 5.942 |
| Trim range (dB), schematic | 6.008 | 5.970 | 6.047 |
| M1 current (mA), extracted | 4.256 | 3.895 | 4.515 |
| M1 current over ibias, extracted | 118.2 | 108.2 | 125.4 |

The row holds the trim range within 0.2 dB of 63/32 (5.883 dB), the term that the gain-after-trim budget (architecture, Budgets) books for one step of SAR truncation. The trim bench (benches/lna_trim.sp) drives rf from 50 ohm through the bench Lg coil, feeds ibias with the 36 uA that the reference gives at tt, and loads mix with 233 ohm. The schematic sits about 0.1 dB above the unit law at 2.44 GHz but within 0.02 dB of it at 500 MHz (the same bench swept from 500 MHz, run once on 2026-12-23), so the excess comes from the finite gate decoupling of the steering pairs and not from the layout. The M1 current over ibias is printed and not held. It is below the 125 of the mirror ratios, because M1 and the replica do not share their drain voltage exactly.

## RF path with the drawn core

`signoff sim signoff/didztc.toml rf_path --corner tt` on 2026-12-23 with the switch, pad and comparator drawn in every column. The lna_core column is the schematic, the drawn core extracted with capacitance only (as the drawn-block entry in signoff/didztc.toml does), or the drawn core with wire resistance (the same entry with parasitics "rc", run once and not kept).

| Figure at tt | All schematic | lna_core schematic | lna_core drawn, C | lna_core drawn, RC |
|---|---|---|---|---|
| Gain at code 16 (dB) | 11.54 | 11.66 | 11.42 | 10.12 |
| Gain at code 0 (dB) | 8.00 | 8.12 | 7.93 | 6.63 |
| Gain at code 31 (dB) | 14.13 | 14.25 | 13.97 | 12.66 |
| NF at code 16 (dB) | 3.47 | 3.32 | 3.69 | 4.83 |
| NF at code 8 (dB) | 3.88 | 3.73 | 4.15 | 5.44 |
| S11 (dB) | -16.8 | -18.0 | -13.9 | -16.4 |
| Run time | 8 s | 13 s | 28 s | 127 s |

With capacitance only, the drawn core costs 0.24 dB of gain, 0.37 dB of NF and about 4 dB of S11. The largest extracted couplings on the input are gate to src 65 fF, mostly at the edges of Cex, and gate to vss 74 fF, mostly under the bottom plate of Cdc. The gate to src coupling adds about 19% to Cex (0.35 pF), which moves the match. A smaller Cex would centre it again.

Wire resistance costs another 1.3 dB of gain and 1.1 dB of NF. From the extracted network, the resistance from the bottom plate of Cdc to all of M1's gates in parallel is 11.3 ohm, and from the src port to all of M1's sources it is 1.3 ohm. Most of the gate resistance is poly, because below 0.26 um of gate length the generator contacts every finger at one end only, alternating between the two ends, and Magic lumps each 2.5 um finger at about 830 ohm. A distributed finger contacted at one end presents a third of that, so the RC column is pessimistic, but the C column misses the gate resistance entirely. Halving the finger width (250 fingers of 1.25 um at the same total width) would divide the poly part by four and needs a change to the schematic.

The rf_path bench prints no device figures of the drawn core, because the extracted devices are renumbered finger by finger. The rows that need them (gate_bias_settling, rf_noise_code8) are not measured on the extracted netlist.

## Failures met

| Check | Cause | Fix |
|---|---|---|
| LVS, gbias shorted to vss | sky130::deep_nwell_draw reads the box in internal units and refused a box given in microns ("Deep-nwell region width must be at least 3.0um"), so the follower's p-well was the substrate | units internal around the call |
| LVS, mix lacks the Cout bottom plate | a net with a single drop got a track only as wide as the 0.48 um column, and the 0.5 um port label hung over its edge, so Magic did not attach it | every track at least 2 um long, with the label inside it |
| DRC m4.2, met4.2 at the follower | its ring drop stood 0.2 um from the first band drop | ring drop at the right-hand side of the ring |
| DRC via.5a, m2.5, met2.5, via.5a-via.4a at the follower | with 5 um fingers and a 1.2 um band split, the 1.9 um via1 boxes left the end cuts short of the 0.085 um enclosure on two adjacent sides | band split of 1.78 um for the follower, 1.61 um boxes |
| LVS, follower body open | after the move, the ring tie strip ended 0.15 um short of the ring drop | the strip reaches the drop |
| Trim bench, transient fallback at every operating point | rf has no device in lna_core and floated | rf driven through the bench Lg coil |
| Trim row with wire resistance, 5.685 dB at ss_cold against 5.683 | the cas bus was the 0.65 um lower bands on metal2 and metal3, about 3 ohm along the cascodes, which degenerated the far steering pairs against the fixed cascode | cas plate 8 um deep on metal3 and metal4 below the row, 5.916 dB |
