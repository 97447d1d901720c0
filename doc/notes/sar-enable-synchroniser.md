# State machine: release of en

## What failed

calibration_sar used en directly as the asynchronous reset of every flop. en comes from
outside and has no phase relation to clk, so its rise can fall inside the flops' recovery
window. Some flops would then leave reset on that edge and others one edge later, and the
search could start with det_en high and the state still IDLE, or with the wait count
advanced. In RTL simulation nothing shows this, because every flop sees the same edge.

## Fix

en now drives only a two-flop synchroniser (enable_sync). Its output resets the state
machine, so a fall of en still clears every output at once, while the release reaches the
state machine on the second clock edge after en rises, with a full cycle for the first flop
to settle. det_en therefore rises two cycles later than before, done rises 95 cycles after
the release, and the worst case from en to done is 97 cycles (1.94 us) against 2 us.
CAL_CYCLES in scripts/frontend.py lengthens the calibration transient to match.

## Run

`make sar-bench` on 2026-12-23 releases en at 0.4, 5, 10, 15 and 19.6 ns after a clock
edge and finds det_en after the third edge, the first strobe after the 32nd and done after
the 97th, counted from the rise of en, with failures = 0. With the synchroniser bypassed
(run tied to en in a scratch copy) the same bench fails on det_en, strobe and done timing
in every case.

`signoff sim signoff/didztc.toml calibrate --corner tt --samples 0` on 2026-12-23, with the
drawn blocks extracted and merged, picks code 15 with 11.29 dB of transient gain, as the
sign-off run of 8e997ac did, and cal_time_us reads 1.927 against 1.887 there. That bench
raises en 5 ns before a clock edge, so it shows the two added cycles and not the worst phase.

These runs had 14 cycles of wait and 16 a bit. With 24 and 14 (note on the detector level at the first strobe) the bench expects the first strobe after the 40th edge and done, as before, after the 97th, and `signoff sim signoff/didztc.toml sar_bench --corner tt --samples 0` on 2026-12-23 gave failures = 0.
