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
