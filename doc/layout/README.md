# Drawn blocks

Each block is drawn by one Magic Tcl script, layout/NAME.tcl, from the kit's device generators (sky130:: procedures of the sky130A Magic technology). Shared drawing steps are in layout/common.tcl. `make layout` writes build/layout/NAME.gds, and `signoff run signoff/NAME.toml` checks DRC, LVS and the block's row on the extracted netlist. Results are in the note "First drawn blocks", and each failure met has a layout note of its own.

The pictures below are generated from the GDS by scripts/layout_png.py (`make layout-png`) and are not edited by hand.

## antenna_switch

![antenna_switch](antenna_switch.png)

The four devices sit in one row, shunt xhant, series xsant, series xscal and shunt xhcal, each in its own guard ring. The source and drain strips of each device join on two metal2 bands, and neighbouring bands join across the gaps, so ant, rf and pad_out are short 4.6 um wide metal2 runs. sel_ant runs on metal3 above the row and sel_cal below it. vss is a metal1 rail over the bottom sides of the guard rings.

| Port | Layer |
|---|---|
| ant, pad_out, rf | metal2 |
| sel_ant, sel_cal | metal3 |
| vss | metal1 |

## cal_pad

![cal_pad](cal_pad.png)

Input shunt, series arm and output shunt are each three res_high_po_5p73 legs side by side in one guard ring, with the heads of each end joined on metal1. A metal2 plate carries pad_out from the series arm to the output shunt. Both shunts return to a metal1 vss rail.

| Port | Layer |
|---|---|
| cal, vss | metal1 |
| pad_out | metal2 |

## strongarm_comparator

![strongarm_comparator](strongarm_comparator.png)

All devices sit in one row with a channel of metal3 tracks above it, and every terminal rises to its track on its own metal4 column. The row and the channel are mirror images about the tail. The input pair is split into four halves, inp, inn, inn, inp, with the tail in the middle, and each half has a dummy finger at either end. Each differential pair has a low and a high track between vss shields and swaps tracks once between the inner inn half and the tail, and one-sided nets share a track with their twin. The NAND latch is split, its set half with the dummy inverter at the inp end and its reset half with the output buffer at the inn end.

| Port | Layer |
|---|---|
| inp, inn, strobe, decision, vdd, vss | metal3 |

## lna_core

![lna_core](lna_core.png)

The devices sit in one row above a vss rail: Rg, M1 as one 125-finger device, the fixed cascode and the five steering pairs from the MSB down, the load resistor, the replica and its cascode, the follower load and the reference mirror. The follower stands in deep n-well to the right, and the PMOS fold mirror closes the row on its own vdd rail. The odd columns of M1 and of every cascode are cas, joined on one metal2 and metal3 bus along the row that widens below it into an 8 um plate on metal3 and metal4, so cas never leaves the devices. M1's gate is a metal1 plate over its upper poly contacts with stacks between the source stacks. Every other terminal rises on a metal4 column to a metal3 track of its net in the channel above the row, and the MIMs (Cdc and Cex over M1, Cout over the cascodes, then the ten gate decouplers in code order) come down to the same tracks from the row above. src, gate, lg, drain and mix have 2 to 3 um tracks.

| Port | Layer |
|---|---|
| rf, lg, src, drain, mix, c0 to c4, c0b to c4b, ibias, vdd, vss | metal3 |

## envelope_detectors

![envelope_detectors](envelope_detectors.png)

The devices sit in one row under a channel of metal3 tracks, and every terminal rises to the track of its net on its own metal4 column. Detector A's switches, clamps and short resistors are at the left end and detector B's at the right end in mirror order. Between them, the tails, the follower units and the preamplifier units are interleaved about the enable inverter, the replica and the preamplifier tail in the middle. The tails run A B A B A B on the left and B A B A B A on the right, and the followers and the preamplifier are A B outside B A, so each group has both centroids on the middle of the row. Each follower is two units of six fingers, and every unit stands in its own deep n-well, because its body is its hold node. The replica has a deep n-well of its own for the same reason. Every interleaved unit has a dummy finger at either end, tied to its outer column and dropped by netgen. Each A net has its B twin on the next track up.

The MIMs come down to the channel from a row above it, with the input coupling, hold, drain, filter and output caps of each side in mirror order about the gate bias cap, and the 29 kohm loads at both ends. The divider is one bank of ten 50 um legs at the right end. The 5.5 Mohm rest string is one bank of eleven 500 um legs, turned on its side above the whole block.

The block measures 803 by 215 um (172691 um2). `signoff run signoff/envelope_detectors.toml` on 2026-12-23 at 09:26 UTC ends in SIGNOFF PASS, with zero errors in the KLayout deck and in Magic's full rules, a unique LVS match and the pair balance row met at every corner. The extracted wiring is 5232 fF.

| Figure (mV at the detector inputs) | tt | ss_cold | ff_hot |
|---|---|---|---|
| Pair balance, extracted (sign-off run) | -0.112 | -0.128 | -0.103 |
| Pair balance, schematic (`signoff sim` with `--schematic`, same day) | -0.051 | -0.067 | -0.042 |

The pair balance is det_b less det_a with equal 2.44 GHz tones at cal and mix, divided by the pair's gain, and must stay within 0.5 mV. The bench (benches/detector_match.sp) drives cal through 50 ohm and mix through 80 ohm at 0.3 V, feeds nbias from 15 uA into a bench diode, and averages the last 48 carrier periods of a 350 ns run. The gain comes from a second run with mix about 1 mV larger, and the measured amplitude difference between the two inputs is taken out of the figure.

| Port | Layer |
|---|---|
| cal, mix, det_a, det_b, nbias, det_en, vdd, vss | metal3 |
