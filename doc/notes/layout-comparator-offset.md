# StrongARM comparator layout: systematic offset from the wiring

## What failed

The first drawn comparator passed DRC and LVS but missed the half-millivolt row on the extracted netlist: 1 or 2 wrong decisions of 4 at every corner, where the schematic makes none. It decided right at 1 mV, so the layout added a systematic offset between 0.5 and 1 mV. Two later versions decided 1 on every strobe and then 0 on every strobe.

## Cause

Every terminal rises on its own metal4 column to a metal3 track of its net, in one channel above a single row of devices. The StrongARM outputs and the input pair drains are sensitive to any difference between the two halves, and a 0.5 mV offset allows only a few tenths of a femtofarad on out_p against out_n.

- First version: the tracks were in no particular order. out_n ran beside strobe (10 fF against 2 fF for out_p), node_n beside out_p (9.5 fF against 2.3 fF), and inp beside tail.
- Second version: the pairs were put on neighbouring tracks between vss shields. out_n then had every column 1.8 um longer than out_p and sat next to different columns near the reset and sense devices, which left out_n about 3 fF above out_p, enough to decide 1 always. Coupling between out_p and out_n (14 fF) also slows the regeneration without slowing the common fall of both outputs.
- Third version, mirrored: node_p and inp took their tracks across the whole input pair, while node_n and inn spanned only the inner halves, about 11 fF more on the inp side (node_p 125 fF against 114 fF), and it decided 0 always.

## Fix

- The core is mirrored about the tail: sense inverters, reset devices and latch of the inp side on the left, the same devices of the inn side mirrored on the right. The NAND latch and the output buffer sit at the right end, two inverters away from the outputs.
- The input pair halves are placed inp, inn, tail, inn, inp, and the right two halves are wired as mirror images of the left two.
- out_p and out_n have a vss shield on either side and one between them. They swap tracks at one crossing in the gap between the first two input halves, so each output has half of its columns on the low track and half on the high one.
- Both nets of every pair (out, node, inp) span the same stretch of the channel.

The extracted totals are then out_p 79.63 fF and out_n 79.82 fF, node_p 134.01 fF and node_n 134.36 fF, inp 134.6 fF and inn 134.7 fF, and the row is met at every corner (comparator bench, 0 wrong decisions at tt, ss_cold and ff_hot).

The long channel puts about 51 fF of track on each output, where the schematic has only device capacitance. The row holds with it, but at tt and 0.5 mV the decision crosses 0.9 V 4.2 and 4.8 ns after the second and fourth strobes, against 2.1 and 2.2 ns on the schematic (the comparator bench with the crossing times measured, 2026-12-23). The bench reads decision 15 ns after each strobe. A shorter channel is the first change for a second layout.
