# didztc

didztc is a self-calibrating 2.4 GHz receive front end on SKY130 for the radio of a
wearable patient monitor. It carries the signal from the antenna pad to the input of a
passive mixer with 12 dB of voltage gain, from -40 to 85 C and 1.62 to 1.98 V, after one
trim at power-up.

The input device sits at the zero-temperature-coefficient point of Gg = phiT*gm/ID and
takes a PTAT current, so gm holds over temperature without a running loop. The
calibration then removes only process spread: a SystemVerilog state machine compares
the calibration tone ahead of a 12 dB pad with the LNA output, through twin envelope
detectors and a StrongARM comparator, and sets a 5-bit steering trim of the cascode.

The circuit is hand-written SPICE on the kit's devices. Nothing is drawn yet, so every
figure below comes from the schematic with estimated wire loads.

## Block diagram

```
 ant --[series]--+                Lg                                        Ld
     [shunt]     +-- rf ---------/\/\---- lg --[Cdc]-- M1 gate --+-- 24 fixed + 31 steered cascode units -- drain --[Cout]-- mix --> mixer quad
 cal --+-- cal_pad --[series]--+              Cex | Rg <- follower <- replica    | dump legs to vdd
       |                                                     Ls from src to vss
       +-- detector A --+                                                     detector B <-- mix
                        +-- strongarm_comparator -- decision --> calibration_sar (d_cosim)
                        +-- strobe <--------------- code[4:0] sel_cal det_en strobe done
 en --> ptat_reference --> ibias (replica), nbias (detector tails)
```

| Block | File | Contents |
|---|---|---|
| antenna_switch | cells/antenna_switch.spice | series-shunt nfet_01v8 switch, 200 um series and 50 um shunt devices |
| cal_pad | cells/cal_pad.spice | matched 12 dB pi pad, three res_high_po legs an arm |
| lna_core | cells/lna_core.spice | M1 (210/0.15 um, 84 fingers) at the Gg zero-TC point, Cex, Cdc, follower-fed gate bias from a replica, steering cascode trim, res_high_po load, Cout |
| ptat_reference | cells/ptat_reference.spice | weak-inversion beta multiplier (K = 8, low-Vt pair), start-up, enable, ibias, nbias and pbias outputs |
| envelope_detectors | cells/envelope_detectors.spice | twin body-tied NMOS followers, coupling and hold capacitors, output RC filters, tails from nbias |
| strongarm_comparator | cells/strongarm_comparator.spice | NMOS-input StrongARM with a NAND latch, fired by strobe |
| rx_frontend | cells/rx_frontend.spice | the assembled front end with kit buffers and wire loads |
| calibration_sar | rtl/calibration_sar.sv | the trim state machine, co-simulated in ngspice through d_cosim and Verilator |

The coils (Q = 10 at 2.44 GHz and 27 C, with the top-metal TC) and the mixer quad are
bench models in tb/. Their values are in tb/rf_loads.spice.

## Operation

While en is low the trim holds code 16. When en rises, the reference starts, the switch
selects the calibration arm and the detectors are enabled. After 8 cycles of the
50 MHz clock, each bit from the MSB gets 16 cycles: the comparator is fired in the 16th
and the bit is cleared on the next edge when the LNA output reads larger than the
port. After 89 cycles the switch returns to the antenna, the detectors turn off and done
rises. The code is then held until en falls.

The gain is referred to half the open-circuit voltage of the 50 ohm source that drives
the antenna pad, G = |V(mix)| / (|Vs|/2). The calibration holds this quantity, whatever
the LNA input impedance, because the pad's output looks like the same 50 ohm source.

## Tools

The project needs ngspice 45 with d_cosim, Verilator, Python 3 with NumPy, the sky130A
kit under PDK_ROOT and `signoff`, the project's sign-off command. Only a last line of
SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that
failed is on the pending list, signoff/pending, which `.ci/run` prints.

| Command | What it does |
|---|---|
| `make sim` | builds the co-simulation library and runs the calibration at tt, printing its figures |
| `make test` | builds everything, runs the own unit tests and `signoff run signoff/didztc.toml`, as CI does |

## Results

Every figure below comes from one run of `signoff run signoff/didztc.toml` on
2026-12-22 (the sign-off run), on the schematic with estimated wire loads. No block is
drawn yet, so no figure comes from an extracted layout, and the real-number model is
not built yet, so none comes from the model. The calibration figures come from the whole
circuit on transistors with the state machine co-simulated in the loop.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Status |
|---|---|---|---|---|---|---|
| Gain after calibration, transient (dB) | 10 to 14 | 11.42 | 11.64 | 11.75 | 10.69 | met |
| Calibrated small-signal gain (dB) | 10 to 14 | 11.54 | 11.71 | 11.74 | 10.87 | met |
| Gain at code 16, untrimmed (dB) | printed | 13.30 | 13.51 | 12.02 | 13.37 | |
| Trim code chosen | printed | 8 | 8 | 14 | 5 | |
| Pad attenuation as loaded (dB) | printed | 12.28 | 11.82 | 11.93 | 12.12 | |
| Noise figure at the chosen code (dB) | at most 5.5 | 4.76 | 4.27 | 5.91 | 5.38 | missed at ss_hot, pending |
| Worst S11, 2.40 to 2.48 GHz (dB) | at most -7 (stretch -10) | -18.2 | -11.8 | -15.3 | -18.5 | met |
| Input 1 dB compression (dBm) | at least -20 | +0.88 | +0.43 | -1.77 | +1.09 | met |
| Least stability factor mu, 0.1 to 10 GHz | at least 1 | 1.20 | 1.17 | 1.20 | 1.19 | met |
| Calibration time after enable (us) | at most 2 | 1.767 | 1.767 | 1.767 | 1.767 | met |
| Supply power, detectors off (mW) | at most 10 | 5.49 | | | | met |
| Gain TC, code frozen at 27 C (ppm/C) | at most 1500 (stretch 500) | 1210 | | 1362 | 873 | met, stretch missed |
| Lowest and highest gain, -40 to 85 C, code frozen (dB) | 10 to 14 | 10.98, 12.29 | | 11.26, 12.74 | 10.28, 11.22 | met |
| Reference current after a 100 us ramp (uA) | at least 1 | 35.7 | 24.7 | 35.2 | 49.7 | met |
| Reference settling after the ramp (us) | at most 10 | 0.16 | 1.38 | 0.00 | 0.00 | met |
| Reference start after en (ns) | at most 150 | 105 | 121 | 131 | 95 | met |
| M1 gate bias time constant (ns) | at most 20 | 13.1 | 12.6 | 16.0 | 10.2 | met |
| Gg zero-TC VGS of nfet_01v8 (V) | printed | 0.809 | 0.872 | 0.872 | 0.773 | |
| Gg zero-TC VGS less the UICM expression (mV) | printed | 77 | 133 | 133 | 49 | |
| Comparator errors at +/-0.5 mV, both orders | 0 | 0 | 0 | 0 | 0 | met |
| Detector error after an 8-step change (dB) | within 0.01 | 0.0004 | -0.0043 | 0.0061 | 0.0034 | met |
| Detector balance error at the first strobe (mV) | within 0.5 | -0.066 | -0.040 | -0.023 | -0.097 | met |

Mismatch rows run at tt with fixed seeds:

| Row | Limit | Figure | Status |
|---|---|---|---|
| Calibrated gain, 5 samples (dB) | 10 to 14 | 10.89, 13.81, 12.96, 11.53, 11.44 | met |
| Detector and comparator offset, sigma of 12 samples at 27 C (mV) | at most 1.5 | 1.57 | missed, pending |
| The same at 85 C (mV) | at most 1.5 | 1.83 | missed, pending |

The second mismatch sample calibrated to 13.8 dB, close to the upper limit. We have not
yet traced whether the detector offset alone explains it.

The rows of the model, the logic bench, the reset test and the flow are not built yet
and stand in signoff/pending, with the layouts, the planted faults that wait for their
parts and the other open items. The planted start-up fault (the start-up device's drain
on the wrong node) is in place and is caught: the reference current falls below 0.1 uA
at every corner.

## Run times

| Run | Time |
|---|---|
| Calibration transient at tt, one thread, machine otherwise idle | 6.3 min |
| Calibration transient at tt, eight runs sharing eight cores | 11.7 min |
| One offset sample, eight runs sharing eight cores | 86 s |
| The whole sign-off run, eight cores | 24.4 min |

The plan caps the calibration transient at 6 minutes on one thread, which it misses by
about 20 s (listed in signoff/pending), and an offset sample at 1.5 minutes. The times
were read from the file times of the sign-off run and of one rerun of the same
calibration deck alone.

## Block benches

| Bench | What it prints |
|---|---|
| rf_path | gain at codes 0, 16 and 31, NF at codes 16, 8 and 4, S11, mu, RL, Rloss and gm at -40, 27 and 85 C, gate bias settling and M1's current at both supply ends |
| detector | slope at three temperatures, ripple, settling after a step, enable error, the DC step of mix and the input admittance on and off |
| comparator | decisions at +/-0.5 mV in both orders, idle current |
| offset | offset of the detector pair and comparator by a binary search on the mix amplitude |
| startup | reference current and settling after a 100 us ramp, start after en, off current |
| gg_ztc | the Gg zero-TC point from sweeps at -40, 27 and 85 C, its inversion level and the UICM prediction |

## Documents

- doc/design_review.rst: the findings of both plan reviews, their fixes and the runs
  that cover them.
- doc/notes/: one short note for each design failure met, with its cause and fix.
