# Follower body on the gate

## What was tried

With the follower body tied to its gate instead of its source, the carrier drives the body as well, so in weak inversion the gate-source swing counts over UT rather than n*UT, and a threshold step reaches the hold divided by about n. Both should shrink the follower's share of the offset without a larger gate. The follower units and the rest replica (body on gbias) were redrawn this way in a scratch copy and passed DRC and LVS. The isolated p-wells already allow it.

## What failed

Detector bench at tt on the schematic, `signoff sim signoff/didztc.toml detector --corner tt --samples 0 --schematic`, 2026-12-23:

| Figure | Body on source (present) | Body on gate, W 120 L 1 | Body on gate, W 240 L 0.5 |
|---|---|---|---|
| slope_mv_db_m40, _27, _85 | 2.95, 2.61, 2.33 | 2.98, 2.58, 2.25 | 2.85, 2.42, 2.09 |
| tone at mix (mV) | 55.95 | 52.55 | 51.49 |
| settle_err_db | 0.020 | 0.014 | 0.013 |
| enable_err_mv | -0.063 | -0.218 | -0.366 |
| mix_step_mv | 7.3 | 14.0 | 19.5 |
| cin_on_ff, cin_off_ff | 469.4, 480.0 | 575.7, 556.1 | 601.4, 578.4 |
| gin_on_us, gin_off_us | 182.3, 186.7 | 406.6, 385.9 | 580.7, 523.2 |

The node gain (27 C slope over the tone at mix) rose by only 5%, not the 40% that the UT argument gives, and detector B added about 106 fF and 224 uS to mix.

The offset at 85 C on the schematic, `signoff sim signoff/didztc.toml offset --corner tt --samples 12 --at temp=85 --schematic` on 2026-12-23, beside the present design on the first six of the same fixed-seed samples:

| Samples at 85 C (mV) | Body on gate | Body on source |
|---|---|---|
| 1 to 6 | 0.86, 0.70, -1.28, 0.71, -1.58, -2.36 | 1.12, 1.36, -1.93, 1.12, -0.74, -3.12 |
| 7 to 12 | -4.30, -0.58, -1.04, -0.15, 0.83, -0.42 | not run |
| Sigma | 1.41 (1 to 6), 1.54 (1 to 12) | 1.88 (1 to 6) |

Over the same six samples the sigma fell by about a quarter, but sample 7 alone reads -4.3 mV and the twelve samples miss the 1.5 mV row.

## Cause

With the body on the gate, the source-body junction stands forward biased by the follower's gate-source voltage. The added conductance doubles with the junction area (the W 240 L 0.5 case has twice the source and drain area), and it stays with det_en low, which points at the junction rather than the channel. The junction current was not read from the operating point.

## Outcome

Rejected for the load on mix, with no clear gain in offset. The body stays on the source.
