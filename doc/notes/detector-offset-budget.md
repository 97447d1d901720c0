# Detector and comparator offset budget

The offset row is a sigma at the detector inputs, so every term below is a sigma at the detector outputs (the filter nodes filt_a and filt_b) divided by the conversion gain k. We take k = 0.42 at 27 C and 0.38 at 85 C (detector slope 2.65 and 2.37 mV/dB at tt). Pair terms use the kit's Avt per device, about 3.4 mV*um for nfet_01v8, times the square root of 2 for the difference of two devices. A sigma from 12 samples has a standard error of about 21%, so the design should aim at a true sigma near 1.0 mV at 85 C.

## Terms

| Term | Devices | At the outputs (mV) | At the inputs, 27 C (mV) | At the inputs, 85 C (mV) |
|---|---|---|---|---|
| Follower pair | xfola, xfolb, W*L 120 each | 0.44 | 1.05 | 1.16 |
| Tails | six W 36 L 2 each side, W*L 432, about 10 /V of gm/I | 0.09 | 0.20 | 0.23 |
| Preamplifier pair | two W 100 L 4 a side, W*L 800 | 0.17 | 0.40 | 0.45 |
| Preamplifier loads | res_high_po_1p41, 169 um2 each, at an assumed 2%*um | 0.06 | 0.14 | 0.16 |
| StrongARM | W*L 32 pair and its latch, about 1.2 mV at its input, over a preamplifier gain of 6 | 0.20 | 0.48 | 0.53 |
| Sum in quadrature | | 0.53 | 1.26 | 1.38 |

The preamplifier gain reads 5.6 to 6.4 in the decision bench (det_b less det_a over filt_b less filt_a). It holds the comparator's share near 0.5 mV, about what the W*L 600 pair gave straight on the filters, with a pair twenty times smaller, and it keeps the kickback off the hold nodes (see the note on strobe kickback). The follower pair now sets the total.

## Follower area

A follower pair of W*L 240 would bring its share to 0.82 mV at 85 C and the sum near 1.1 mV. The preamplifier pair at W*L 1600 a side and a W*L 64 StrongARM pair would take off about another 0.1 mV. We tried it (W 240, L 1, 24 fingers, tails at 11 uA). Detector bench at tt, 2026-12-23:

| Figure | W*L 120 | W*L 240 |
|---|---|---|
| slope_mv_db_27 | 2.65 | 1.54 |
| hold node ripple (mV) | 7.7 | 10.9 |
| cin_on_ff | 470.6 | 786.7 |
| gin_on_us | 144.8 | 373.2 |
| gin_off_us | 149.1 | 439.7 |

The wider gate couples more carrier onto the 4 pF hold and divides more of the tone against the 10 pF coupling cap, so k fell by 40% and the referred offset of every other term rose with it. Detector B also loaded mix with 0.3 pF and 0.23 mS more, which retunes the LNA drain. Keeping k would need the hold and coupling caps doubled as well, and the load on mix would still double. We kept W*L 120.

The design therefore reaches about 1.38 mV at 85 C by analysis, inside the 1.5 mV row but short of the 1.0 mV aim.

## Follower area with the caps scaled

We then doubled the follower with its caps, so that the divider against the coupling cap and the carrier on the hold stay as they are: W 240, L 1 in two units of 12 fingers a side, 20 pF coupling (99 um MIM), 8 pF hold (62 um), 10 kohm gate feeds to keep the feed time constant at 200 ns, 3.5 um compensation caps and the rest replica at W 6 to keep its current density on the follower's. The second case also widens the tails to W 50 (about 10.4 uA). The first was drawn in a scratch copy and passed DRC and LVS. Both, and the present design beside them, were run on the schematic with `signoff sim signoff/didztc.toml detector --corner tt --samples 0 --schematic` on 2026-12-23.

The slope row is read against the source amplitude behind 80 ohm and Cout, so the table also gives the node gain, the 27 C slope over the tone at mix, relative to the present design.

| Figure at tt | W*L 120 (present) | W*L 240, caps doubled | same, tails at 10.4 uA |
|---|---|---|---|
| slope_mv_db_m40, _27, _85 | 2.95, 2.61, 2.33 | 2.07, 1.81, 1.60 | 1.98, 1.74, 1.54 |
| tone at mix (mV) | 55.95 | 44.30 | 43.87 |
| node gain | 1 | 0.88 | 0.85 |
| ripple_mv, hold node ripple (mV) | 0.073, 7.7 | 0.057, 5.9 | 0.058, 6.0 |
| settle_err_db | 0.020 | 0.086 | 0.038 |
| settle_pair_err_db | 0.0075 | 0.071 | 0.0048 |
| enable_err_mv | -0.063 | -0.143 | -0.029 |
| cin_on_ff, cin_off_ff | 469.4, 480.0 | 884.1, 858.7 | 903.5, 858.7 |
| gin_on_us, gin_off_us | 182.3, 186.7 | 534.2, 641.9 | 522.9, 641.9 |

The node gain still fell by 12 to 15% with the caps scaled, and a run of the present follower with its tails at about 15 uA (W 50, L 1.4) lost 6% of slope as well (2.46 mV/dB at 27 C, stopped after the slopes), so more tail current is no cure either. With the doubled area and a node gain of 0.88 the analysis gives 0.94 mV for the follower pair and 1.27 mV in all at 85 C, against 1.38 mV now. For that, detector B would add about 415 fF and 350 uS to mix. Most of the added conductance stays with det_en low, so it belongs to the larger gate and its channel rather than to the conduction at the peaks. The capacitance can be tuned out at the drain coil, but the conductance sits across the drain load (413 ohm, 2.4 mS, before the coil's own loss) and would cost up to about 1 dB of LNA gain. The settling row also got worse unless the tails were widened. We kept W*L 120.

A larger follower therefore buys little offset at a high price on mix. The follower term is about Avt over the square root of the gate area, divided by the node gain, while the load on mix grows with the same area, so no resizing of the follower and its caps reaches 1.0 mV with the load of today.

Tying the follower body to its gate (note on the follower body) added 106 fF and 224 uS on mix and did not bring the 12-sample sigma at 85 C under the row.

| Design | Follower pair at 85 C (mV) | Sum at 85 C (mV) | Added on mix |
|---|---|---|---|
| W*L 120 (present) | 1.16 | 1.38 by analysis, 1.44 from 48 samples | |
| W*L 240, caps doubled | 0.94 | 1.27 by analysis | 415 fF, 350 uS |
| W*L 120, body on gate | | 1.54 from 12 samples (schematic) | 106 fF, 224 uS |

The present design stays. The 1.0 mV aim needs either a larger budget on mix, agreed with the LNA drain, or a change that takes the pair's offset out of the decision, for example swapping the two detectors between cal and mix on alternate decisions. Neither was tried.

## Mismatch run

`signoff sim signoff/didztc.toml offset --corner tt --samples 12 -j 2` on 2026-12-23, with the 8 kohm filter (the filter does not move the offset), reads at 27 C:

| Samples (mV) | Mean | Sigma |
|---|---|---|
| 1.166, -0.828, 0.958, -0.019, 1.084, -1.662, 1.090, -0.621, -2.841, -4.315, -0.983, -1.256 | -0.69 mV | 1.71 mV |

This misses the 1.5 mV row and sits above the 1.26 mV that the table predicts at 27 C, by more than the 21% standard error would usually allow. Two samples (-2.8 and -4.3 mV) carry much of it, so a term is probably larger than booked, most likely the preamplifier loads (whose poly mismatch is only assumed here) or the StrongARM latch. The terms have not yet been separated by sample. The 85 C run and the 48-sample target (`make offset-48`) were not completed.

## 48 samples

`make offset-48` (`signoff sim signoff/didztc.toml offset --corner tt --samples 48 -j 3`) ran on 2026-12-23 from 08:26 to about 10:35 UTC, 48 fixed-seed samples at 27 C and 48 at 85 C, with the seven-step search, the comparator from Magic's extraction with every finger a device and the detectors as schematics (the configuration as it stood when the run started).

| Temperature | Samples | Mean (mV) | Sigma (mV) | Range (mV) |
|---|---|---|---|---|
| 27 C | 48 | -0.08 | 1.28 | -2.93 to 2.90 |
| 85 C | 48 | -0.09 | 1.44 | -3.39 to 3.19 |

Both meet the 1.5 mV row. With 48 samples the sigma is known to about 10% (one standard error), so the 85 C figure stands within one standard error of the limit, and the analysis above gives 1.38 mV there. Samples 1 to 12 at 27 C read within 0.06 mV of the ten-step figures of the earlier sign-off run.
