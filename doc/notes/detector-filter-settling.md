# Detector filter settling behind the preamplifier

## What failed

With the preamplifier on the filter nodes, the detector bench read settle_err_db of 0.09 dB at tt, against the 0.01 dB row, 260 ns after a 1.7 dB fall. Detector B was 5.5 mV from its final level at the step, 1.74 mV 100 ns later and 0.25 mV at 260 ns, a time constant near 85 ns. A copy with 100 kohm gate feeds read the same (0.096 dB), so the gate bias was not the cause.

## Cause

The preamplifier pair (two W 100 um, L 4 um units a side) hangs several pF of gate on each filter node, and the 8 kohm filter resistor then set a time constant near 50 ns on top of the hold's own 40 ns.

## Fix

The filter resistors are 2 kohm. The preamplifier gate capacitance itself keeps the carrier ripple off filt_a and filt_b (ripple_mv 0.073 at tt).

## Remaining

With 2 kohm the detector bench at tt reads settle_err_db 0.036 and settle_pair_err_db 0.032, still over the 0.01 dB row. The hold now discharges into about 9.5 pF (hold, drain cap, filter cap and preamplifier gates) on the 7.5 uA tail, a time constant near 50 ns, so 260 ns leaves about 0.7% of the step. The levers are a smaller preamplifier pair (which raises its offset share), a larger tail (which moves detector B's load on mix) or dropping the 1 pF filter caps.

| Attempt | settle_err_db at tt |
|---|---|
| 8 kohm filter, 20 kohm gate feeds | 0.090 |
| 8 kohm filter, 100 kohm gate feeds | 0.096 |
| 2 kohm filter, 20 kohm gate feeds | 0.036 |
