# StrongARM comparator layout: systematic offset from the wiring

The comparator is drawn as one row of devices under a channel of metal3 tracks, and every terminal rises to the track of its net on its own metal4 column. The StrongARM outputs and the input pair drains are sensitive to any difference between the two halves, and a 0.5 mV offset allows only a few tenths of a femtofarad between out_p and out_n, or a few hundredths between node_p or node_n and a net that swings at the strobe edge (strobe, tail). The half-millivolt row has failed on the extracted netlist twice, each time with DRC and LVS clean and the schematic making no wrong decision.

## Layout

- The row is mirrored about the tail. From the left end: the dummy output inverter, the set half of the NAND latch, the inp-side sense inverters, reset devices and latch, then the input pair halves inp, inn, tail, inn, inp, then the inn-side twins of the same devices in mirror order, the reset half of the NAND latch and the output buffer. Every device on the right is the mirror image of its twin on the left with p and n exchanged.
- Each input half has its drain column in the middle, beside its own gate column, and tail columns at both ends, so the four drain columns have the same neighbours whatever sits beyond the half.
- Every differential pair (out, node, in, hold) has a low and a high track with vss shields on both sides and between them. The two nets swap tracks at one crossing in the gap between the inner inn half and the tail, so a net on the left takes the track that its twin takes on the right. Both gaps beside the tail are 6 um, because the jogs at the crossing couple to the tail columns next to them.
- Nets that live on one side only share a track with their twin: sense_p and sense_n, set_b and reset_b, set_mid and rst_mid, decision and dummy_out. hold_q and hold_qb run the whole row at the top of the channel, under a shield.

The crossing is the one part that cannot be mirrored. The net that arrives on the high track jogs under the other on metal3 in the cut shield and ends up about 0.04 fF heavier, mostly to tail. With the inn-side net jogging in every pair, the extracted comparator leaned 50 to 100 uV towards 1 at tt. The node pair now jogs on its inp side, so the extra load on node_p cancels the one on out_n.

## First failure

The first drawn comparator, with the earlier W*L 600 pair, missed the row with 1 or 2 wrong decisions of 4 at every corner and decided right at 1 mV.

- The tracks were first in no particular order. out_n ran beside strobe (10 fF against 2 fF for out_p), node_n beside out_p (9.5 fF against 2.3 fF), and inp beside tail.
- With the pairs on neighbouring tracks between vss shields, out_n had every column 1.8 um longer than out_p and sat next to different columns near the reset and sense devices, about 3 fF above out_p, and the comparator decided 1 always. Coupling between out_p and out_n (14 fF) also slows the regeneration without slowing the common fall of both outputs.
- With the core mirrored, node_p and inp took their tracks across the whole input pair while node_n and inn spanned only the inner halves, about 11 fF more on the inp side, and the comparator decided 0 always.

Mirroring the core about the tail, a shield between out_p and out_n with one crossing for that pair, and equal stretches for both nets of every pair met the row.

## Second failure

After the input pair was resized to W 16 um, L 2 um, the same drawing missed the row again with 2 wrong decisions of 4, deciding 1 in all four strobes. The comparator bench at tt gave 2 and 0 wrong decisions at steps of 2 and 3 mV, so the wiring added a systematic offset between 2 and 3 mV. With the smaller pair the node and output nets carry far less device capacitance, so the same wiring differences weigh more.

- node_p and node_n, and inp and inn, still had fixed tracks with the inn-side net on top. Its columns were one track pitch longer, beside the same neighbours, among them the strobe columns of the reset devices.
- Each input half had its drain column at one end. The outer halves' node_p columns faced the tail columns of the inner halves, and the inner halves' node_n columns faced the tail device.
- The NAND latch sat at the inn end, so set_b ran the whole row past strobe, while reset_b was short. hold_q and hold_qb had different neighbours, and sense_p and sense_n sat on different tracks.

Extracted wiring capacitance (`signoff extract signoff/strongarm_comparator.toml strongarm_comparator`, capacitors of build/extracted/strongarm_comparator.spice summed by net), inp side against inn side:

| Nets | Before (fF) | After (fF) |
|---|---|---|
| node_p, node_n, total | 38.73, 38.99 | 42.28, 42.23 |
| node_p, node_n to strobe | 1.53, 1.87 | 1.71, 1.71 |
| node_p, node_n to tail | 4.86, 4.79 | 5.52, 5.50 |
| node_p to out_n, node_n to out_p | 1.77, 1.66 | 1.68, 1.65 |
| out_p, out_n, total | 53.13, 53.26 | 54.40, 54.45 |
| inp, inn, total | 21.82, 21.91 | 25.00, 25.03 |
| sense_p, sense_n, total | 15.91, 16.67 | 17.10, 17.10 |
| set_b, reset_b, total | 33.60, 23.91 | 20.76, 20.76 |
| set_b, reset_b to strobe | 2.89, 0 | 0, 0 |
| hold_q, hold_qb, total | 42.23, 40.99 | 74.63, 74.66 |

The extracted devices of the two sides are now identical, drain and source areas included. The block grew from 5762 to 6164 um2 and its wiring from 453 to 553 fF, most of it on the long hold tracks.

## Results

`signoff run signoff/strongarm_comparator.toml` on 2026-12-23 at 04:14 UTC ends in SIGNOFF PASS: zero DRC errors, a unique LVS match and 0 wrong decisions at tt, ss_cold and ff_hot.

We bounded the residual offset with the comparator bench at smaller steps (`signoff sim signoff/strongarm_comparator.toml comparator --corner tt,ss_cold,ff_hot --at step=...`, and the same with `--schematic`). Wrong decisions of 4:

| Step (mV) | tt | ss_cold | ff_hot | Schematic, every corner |
|---|---|---|---|---|
| 0.025 | 0 | 0 | 2 | 0 |
| 0.05 | 0 | 0 | 0 | 0 |
| 0.1 | 0 | 0 | 0 | 0 |

The extracted comparator therefore has a systematic offset below 25 uV at tt and ss_cold and between 25 and 50 uV at ff_hot, a tenth of the 0.5 mV step or less. The schematic stays below 25 uV at every corner. The mismatch offset of the W*L 32 pair (about 1.2 mV sigma) is far larger and is booked in the Detector and comparator offset budget (Terms).

The wiring still slows the decision. At 0.5 mV, decision crosses 0.9 V this long after the strobe rises (comparator bench with the crossing times measured, strobes 2 and 4):

| Corner | Extracted (ns) | Schematic (ns) |
|---|---|---|
| tt | 2.8, 3.7 | 0.8, 1.9 |
| ss_cold | 7.2, 8.5 | 1.8, 7.5 |

The StrongARM resets when strobe falls 20 ns after it rises, so the slowest decision leaves more than 11 ns. A shorter channel remains the first change for a second layout.
