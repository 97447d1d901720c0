# Calibration time at the worst phase of en

## What failed

The specification allows 2 us from enable to done at every corner, and en is asynchronous to
clk. From the first clock edge that saw en high to done the state machine took 99 periods:
two synchroniser edges, a cycle that raised det_en and sel_cal, the 27-cycle wait and five
bits of 14 cycles. When en rises just after an edge, that edge misses it, so done came up to
100 periods (2.000 us) after en before any clock-to-output delay. The calibration bench raised
en 5 ns before an edge and its co-simulated logic answered the clock through the bridges'
default 1 ns delays, so it read 1.987 us and never ran the worst phase.

## Bench

The calibration bench now raises en so that it crosses half-supply 100 ps after a rising
clock edge, the input bridge passes clk, en and decision on with 1 ps, and the logic delays
its outputs by the CLK to Q delay of sky130_fd_sc_hd__dfrtp_1, the flop that the flow maps
done to, from the kit's Liberty nearest the run's process, supply and temperature, at the
flow's clock transition and output load (0.47, 0.92, 0.92 and 0.32 ns at tt, ss_cold, ss_hot
and ff_hot). With the state machine unchanged, calibration_time read 2.00044, 2.00089,
2.00089 and 2.00029 us at tt, ss_cold, ss_hot and ff_hot against 2 us (signoff sim
signoff/didztc.toml calibrate --corner C --samples 0, one run a corner, 2026-12-24, on the
tree of cb0b9d6), with codes 17, 14, 23 and 17.

## Fix

The cycle that raised det_en and sel_cal is gone. Both now follow the synchroniser's output
through one gate (det_en = run & ~done), so they change over on the edge that releases the
state machine, and the state machine starts in its wait. The wait from det_en to the first
strobe (40 cycles) and the 13 cycles that each later bit settles are unchanged. done now
comes 98 periods after the first edge that sees en, at most 99 periods (1.98 us) after en
plus done's clock-to-output delay. The state machine's self-checking bench releases en
0.1 ns after an edge as well and fails when done's edge comes more than 1999 ns after en.

## Runs

With the mend, on 2026-12-24, drawn blocks extracted and merged:

- `signoff sim signoff/didztc.toml calibrate --corner C --samples 0`, one run a corner:
  calibration_time 1.98044, 1.98089, 1.98088 and 1.98029 us at tt, ss_cold, ss_hot and
  ff_hot, codes 17, 14, 23 and 17 as before the mend, and the same gains, noise figures,
  S11, compression and power to the printed digits.
- `--corner tt --samples 2`: tt samples 1 and 2 pick codes 18 and 14, both 1.98044 us.
- The loop nodes of the tt run and of the two samples, read strobe by strobe: the first
  strobe comes at 950.55 ns, 800 ns after det_en, as before; det_a and det_b sit near 1.50 to
  1.52 V and nbias at 0.698 to 0.704 V; every decision has the sign of the pair (smallest
  margins +0.13 mV at tt, -0.19 mV in sample 1, +0.56 mV in sample 2); M1's gate, averaged
  over the 10 ns before each strobe, stays within 1 mV (0.7930 to 0.7939 V at tt).
  gate_settle_mv, which samples the gate at the first strobe's edge and at done's edge,
  reads 23 mV at tt because the gate carries the calibration tone, so the two samples fall
  at different phases of the carrier; it is printed only.
- `signoff sim signoff/didztc.toml interferer --corner tt`: codes 17 clean and with
  -10 dBm at 1 and 5 MHz, cal_interferer_db 0.
- `signoff sim signoff/didztc.toml sar_flow`: slack 0.238 ns slow and 0.100 ns fast,
  no routing, DRC or antenna violations. The flow maps det_en to a nor2b_1 behind the
  synchroniser's second flop.
- `make sar-bench` and `make sar-reset`: failures = 0, unknown_outputs = 0; the longest
  en to done edge is 1979.90 ns (en 0.1 ns after an edge). The same bench, with its expected
  det_en edge set one later, on the earlier state machine reports done's edge 1999.90 ns
  after en and fails (scratch run).
