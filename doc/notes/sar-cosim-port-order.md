# State machine co-simulation: bit order of the vectors

## What failed

The first co-simulation of calibration_sar in ngspice left every output at 0, including
the trim code, which must rest at 16 while en is low.

## Cause

The wrapper has one input and one output vector, because vlnggen reorders ports. d_cosim
maps the first digital node of an instance to the highest bit of the vector, so the
clock listed first landed on the decision bit and the state machine never saw an edge.

## Fix

The instance lists its nodes MSB first: inputs as decision, en, clk and outputs as done,
strobe, det_en, sel_cal, code[4] to code[0], matching the comments in
sim/calibration_sar_cosim.v. With a behavioural decision source that reports high for
codes above 21, the state machine ends at code 21 with done 88 cycles after its first
edge with en high.

The state machine resets asynchronously on en low, but a reset that is low from time
zero only acts at the first clock edge in Verilator, so the code lines read 0 for the
first 10 ns of every run. The benches raise en at 105 ns, well after that.
