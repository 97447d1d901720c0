# Comparator latch load and hysteresis

## What failed

The first StrongARM drove the NAND set-reset latch directly from its two outputs. In the comparator bench it returned 0 for all four strobes, including the two at +0.5 mV, and the offset bench found a systematic offset of about -3.2 mV at the detector inputs with no mismatch.

## Cause

Each StrongARM output sat on the gate of a NAND pull-down whose channel was on or off depending on the state held in the latch. The output whose NAND held the conducting stack carried more gate capacitance, fell more slowly and lost the race. The comparator therefore favoured its previous decision by about 1 mV at its own inputs.

## Fix

Each StrongARM output now drives an inverter pair before the latch. Both outputs rest high during reset, so both inverters are in the same state and the load is identical whatever the latch holds. The NAND inputs are also placed at the bottom of the pull-down stacks. With this change the comparator bench reports no wrong decision at plus and minus 0.5 mV in both orders, and the offset bench finds about 0.06 mV at tt with mismatch off.
