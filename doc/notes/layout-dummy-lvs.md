# Input pair dummies in LVS

## What failed

The first comparator layout with dummy fingers failed LVS: 18 nfet_01v8 in the layout against 15 in the schematic, three of them with their gates on vss, and tail, node_p and node_n unmatched.

## Cause

Each input half is one kit device with two extra fingers, one at either end. Their gates were tied to the guard ring (vss) and their outer columns to the neighbouring column, so each dummy had drain and source on the same net but its gate on vss. netgen drops a dummy only when all of its terminals are on one net, so these stayed in as extra devices from tail, node_p and node_n to a vss gate.

## Fix

The dummy's gate contact and its outer column are joined on local interconnect to the neighbouring column, so gate, drain and source of the dummy are on one net and it is off. netgen drops it and the match is unique. A dummy gated from vss would be an extra device between tail or drain and vss that the schematic does not have.

The dummies at the drain ends load node_p and node_n with their gate-to-body capacitance. Both nets carry two such dummies, so the load is symmetric.
