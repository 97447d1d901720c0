# Start-up bench loads and settling figure

## What failed

The startup bench loaded ibias with a small diode (W 0.5 um, L 0.15 um) rather than lna_core's mirror, and left nbias unloaded, so neither the mirror's gate area nor the detector tails, several pF on nbias, slowed the start. Its settling figure counted from 95 us, the source's 95% point, and read 0 whenever the current was within 2% there, which on a 100 us ramp it always was (review of the second landing, minor findings).

## What changed

- ibias feeds a copy of the input devices of lna_core's reference mirror, as drawn there: the self-cascode diode (xmin over xminb) and the folded copy (xmfold over xmfoldb), with the fold's drain on vdd in place of ycmp, plus the 30 fF wire load.
- nbias feeds the envelope detectors with their own det_en, plus the 40 fF wire load. det_en follows en on the ramps and rises one clock period (20 ns) after en at the enable step, as the state machine raises it.
- After the enable step the supply falls at 160 us, stays off for 20 us and returns over 100 ns. settle_us is the time from the supply's real first crossing of 95% (on vdd, interpolated) to the current's last entry into the 2% band, interpolated between points. It takes the larger of the two ramps, and at least 0.
- The slow ramp's figure is printed signed (settle_slow_us). It is negative at every corner: the current is within 2% 15 to 24 us before the supply reaches 95%.
- iref_ua is the lowest of the three final currents (slow ramp, enable step, fast ramp).

A 2 ns maximum step moved settle_fast_us from 48.4 to 49.1 ns and ten_ns from 64.2 to 64.3 ns at tt, so the 10 ns step of the bench resolves both.

## Results

`signoff sim signoff/didztc.toml startup --corner CORNER --samples 0`, 2026-12-24, 20 to 23 s a corner:

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| iref_ua (uA, at least 1) | 35.92 | 25.53 | 36.51 | 49.87 |
| settle_us, 100 ns ramp (us, at most 10) | 0.048 | 0.074 | 0.062 | 0.031 |
| settle_slow_us, 100 us ramp (us) | -23.6 | -21.4 | -14.6 | -23.5 |
| ten_ns (ns, at most 150) | 64.2 | 113.8 | 78.2 | 52.7 |
| ioff_ua, en low (uA) | 0.22 | 0.19 | 0.16 | 0.37 |

With the real loads the start after en takes 113.8 ns at ss_cold, where the sign-off run of d215909 read 95 ns on the small diode. The detector tails on nbias load the reference during its start. The planted start-up fault still fails startup_current (0.0034 uA at tt).

When det_en rose 20 ns after the end of the slow ramp instead of following en, its edge moved ibias by more than 2% for a moment and the slow-ramp figure read 5.02 us, the time from the 95% point to that edge. det_en therefore follows en on both ramps, and its effect on ibias is part of ten_ns at the enable step.

## Calibration after a slow supply ramp

`make ramp-cal` runs the calibration at ss_cold twice, once from a steady supply and once after a slow ramp. For the second, a first transient ramps vdd over 100 us and waits 300 us with en low, at a 20 ns maximum step and without a carrier (20,040 points, 30 s). Every node voltage at its last point is carried into the calibration transient as .ic, so the detectors' coupling caps and keeper, park, sel_rail, the gate bias and mix start where the ramp left them, and en rises 300.1 us after vdd is final. The state machine starts in reset in both runs.

`signoff sim signoff/didztc.toml calibrate --corner ss_cold --samples 0 --at supply_ramp=0` and `--at supply_ramp=1`, 2026-12-24:

| Figure | Steady supply | After the ramp |
|---|---|---|
| Trim code | 15 | 15 |
| Gain after calibration, transient (dB) | 11.405 | 11.401 |
| Calibrated small-signal gain (dB) | 11.336 | 11.336 |
| det_b less det_a at strobes 1 to 5 (mV) | 9.00, -28.14, -18.16, -9.25, -5.59 | 4.15, -28.26, -17.90, -8.89, -5.23 |

The first strobe sees 4.9 mV less between the detectors after the ramp, so some slow node has not quite reached its DC level 300 us after vdd. It does not move the code, because the MSB decision has 4.15 mV of margin. The later strobes agree within 0.4 mV.
