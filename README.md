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

The circuit is hand-written SPICE on the kit's devices. The antenna switch, the
calibration pad, the LNA core, the detectors and the comparator are drawn in Magic and
simulated from their extracted netlists (capacitance only), with the parallel fingers of
each device merged into one. The reference is still a schematic, and the wires between
blocks carry estimated loads.

A real-number SystemVerilog model (model/rx_frontend_model.sv) gives the gain against
code, temperature and supply, with its parameters fitted at each corner from block
simulations, and models the detectors and the comparator as far as the state machine
needs them. The state machine has a self-checking testbench around the model, a reset
test in Icarus and a script that takes it through the stock sky130hd OpenROAD flow.

## Block diagram

```
 ant --[series]--+                Lg                                        Ld
     [shunt]     +-- rf ---------/\/\---- lg --[Cdc]-- M1 gate --+-- 24 fixed + 31 steered cascode units -- drain --[Cout]-- mix --> mixer quad
 cal --+-- cal_pad --[series]--+              Cex | Rg <- pull-up <- replica loop | dump legs to vdd
       |                                                     Ls from src to vss
       +-- detector A --+                                                     detector B <-- mix
                        +-- strongarm_comparator -- decision --> calibration_sar (d_cosim)
                        +-- strobe <--------------- code[4:0] sel_cal det_en strobe done
 en --> ptat_reference --> ibias (replica), nbias (detector tails)
```

| Block | File | Contents |
|---|---|---|
| antenna_switch | cells/antenna_switch.spice, layout/antenna_switch.tcl | series-shunt nfet_01v8 switch, 200 um series and 50 um shunt devices |
| cal_pad | cells/cal_pad.spice, layout/cal_pad.tcl | matched 12 dB pi pad, an input shunt of three res_high_po legs, series and output arms of n+ diffusion near 100 ohm each |
| lna_core | cells/lna_core.spice, layout/lna_core.tcl | M1 (312.5/0.15 um, 125 fingers, 4.4 mA at tt) at the Gg zero-TC point, Cex 0.35 pF, Cdc 3 pF, gate bias from a five-finger replica held at five times ibias by a loop that tracks the supply, gate clamps for en low, 24 fixed and 31 steered cascode units, 141 ohm n+ diffusion load, Cout |
| ptat_reference | cells/ptat_reference.spice | weak-inversion beta multiplier (K = 8, low-Vt pair) with cascoded core and output, start-up, enable with ibias clamped and the output cascode parked off, ibias, nbias and pbias outputs |
| envelope_detectors | cells/envelope_detectors.spice, layout/envelope_detectors.tcl | twin body-tied NMOS followers, coupling and hold capacitors, output RC filters, tails from nbias, rest level preset by a replica, a static preamplifier (gain near 6) ahead of the comparator, and a gate divider cut with en low while a 20 Mohm keeper holds its level |
| strongarm_comparator | cells/strongarm_comparator.spice, layout/strongarm_comparator.tcl | NMOS-input StrongARM (16/2 um pair, common-centroid with dummies) with a NAND latch, fired by strobe |
| rx_frontend | cells/rx_frontend.spice | the assembled front end with kit buffers, the trim drivers' park rail and the switch selects' rail under vdd (both cut with en low), and wire loads |
| calibration_sar | rtl/calibration_sar.sv | the trim state machine, co-simulated in ngspice through d_cosim and Verilator |

The coils (Q = 10 at 2.44 GHz and 27 C, with the top-metal TC) and the mixer quad are
bench models in tb/. Their values are in tb/rf_loads.spice.

## Operation

While en is low the trim holds code 16. en is asynchronous to the clock, so it reaches the
state machine through a two-flop synchroniser: its fall resets the state machine at once,
and its rise releases it on the second clock edge. When en rises the reference starts, and
on the edge after the release the switch selects the calibration arm and the detectors are
enabled. After 24 cycles of the 50 MHz clock (WAIT_CYCLES), each bit from the MSB gets 14
cycles (BIT_CYCLES): the comparator is strobed in the last cycle, and on the edge that ends
it the bit is cleared when the LNA output reads larger than the port. The first strobe comes
37 cycles (740 ns) after det_en rises, and the code settles for 13 cycles (260 ns) before
each later strobe. The wait is long and the bits short because the detector gates settle
from enable with a time constant near 250 ns, which the MSB decision sees, while each later
bit follows a smaller step (note on the detector level at the first strobe).
done rises 95 cycles after the release, 96 cycles after the first edge that sees en high,
so at most 97 cycles (1.94 us) after en whatever its phase against the clock. The switch
then returns to the antenna, the detectors turn off, and the code is held until en falls.

While en is low the front end draws under 1 uA: the reference, lna_core's bias, the
detectors' gate divider and the drivers' rails are cut or clamped, and only the detectors'
20 Mohm keeper and rest-level string stay on. The keeper holds the follower gates at their
level, so en must rise at least 300 us after vdd reaches its level (note on the detectors'
current with the front end off).

The off steering legs' gates sit on a park rail just under the cascode node, and the
switch's gates are driven from a rail 0.1 to 0.15 V under vdd, so that no MOSFET of the
switch or the LNA sees more than 1.98 V between gate, source and drain up to the largest
safe input given under Results (note on device stress).

The gain is referred to half the open-circuit voltage of the 50 ohm source that drives
the antenna pad, G = |V(mix)| / (|Vs|/2). The calibration holds this quantity, whatever
the LNA input impedance, because the pad's output looks like the same 50 ohm source.

## Tools

The project needs ngspice 45 with d_cosim, Verilator, Icarus Verilog, Magic, Netgen, KLayout,
Yosys and OpenROAD with OpenROAD-flow-scripts under FLOW_HOME, Python 3 with NumPy (and
Matplotlib for `make plots` only), the sky130A kit under PDK_ROOT and `signoff`, the project's
sign-off command. Only a last line of
SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that
failed is on the pending list, signoff/pending, which `.ci/run` prints.

| Command | What it does |
|---|---|
| `make sim` | builds the co-simulation library and the layouts and runs the calibration at tt, printing its figures |
| `make layout` | draws the five drawn blocks into build/layout/ |
| `make merged` | extracts the switch, comparator, lna_core and detectors and merges their parallel fingers into build/merged/, for the front end's configuration |
| `make test` | builds everything, runs the own unit tests and `signoff run` on every configuration in signoff/, the models configuration last, as CI does |
| `make flow` | runs the state machine through the stock sky130hd OpenROAD flow into build/flow/ and prints its slack, violations and power (the sar_flow bench; note on the state machine's flow) |
| `make crossings` | block benches at the crossing corners of crossings/crossings.toml, outside CI |
| `make retrim-ends` | one calibration at each end of the temperature and supply ranges and at 27 C and 1.8 V, each read over both ranges with its code frozen, at tt, ss_hot and ff_hot, outside CI (note on one trim over the ranges) |
| `make cal-phases` | the calibration at tt with the calibration tone at 0, 120 and 240 degrees against the clock, outside CI |
| `make offset-48` | 48 offset samples at 27 and at 85 C, outside CI (note on the detector offset budget) |
| `make layout-png` | the layout pictures in doc/layout/ |
| `make plots` | the datasheet's curves in doc/plots/, from one calibration and its sweeps at each corner, outside CI |
| `make sar-bench` | the state machine's self-checking testbench around the real-number model, in Icarus |
| `make sar-reset` | the state machine's reset test in Icarus |

## Results

Every figure below comes from one run of `.ci/run` on 2026-12-23 in a fresh clone of main at def8186 with an empty HOME (the sign-off run, 26.0 minutes on the eight cores of this machine), which runs `signoff run` on every configuration in signoff/. Every block configuration ended SIGNOFF PASS, and the models configuration SIGNOFF OPEN with exit 0: every row that failed is on the pending list. In the models configuration the antenna switch, the calibration pad, lna_core, the detectors and the comparator are simulated from their extracted netlists (capacitance only, parallel fingers merged, see `make merged`), and the reference as its schematic, with estimated loads on the wires between blocks, so signoff labels these figures as schematic. The calibration figures come from the whole circuit on transistors with the state machine co-simulated in the loop, and the calibration transient runs at reltol 1e-3 (note on the calibration run time). The rows marked "model" come from the real-number model, fitted at each corner from block simulations in the same run (note on the model). The Gg zero-TC rows and the comparator row are device and block benches on the kit's models.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| Gain after calibration, transient (dB) | 10 to 14 | 11.66 | 11.71 | 12.20 | 11.17 |
| Calibrated small-signal gain (dB) | 10 to 14 | 11.80 | 12.02 | 12.29 | 11.26 |
| Gain at code 16, untrimmed (dB) | printed | 11.58 | 11.38 | 10.26 | 11.86 |
| Trim code chosen | printed | 17 | 19 | 26 | 13 |
| Balance at the chosen code, .ac (dB) | stretch 0 +/- 0.3 | -0.21 | -0.41 | -0.34 | -0.21 |
| Pad attenuation as loaded (dB) | printed | 11.29 | 11.05 | 11.27 | 11.22 |
| Noise figure at the chosen code (dB) | at most 5.5 | 3.97 | 3.37 | 4.90 | 4.53 |
| Worst S11, 2.40 to 2.48 GHz (dB) | at most -7 (stretch -10) | -12.5 | -9.4 | -11.5 | -16.7 |
| Input 1 dB compression (dBm) | at least -20 | 1.61 | 1.25 | -0.88 | 1.91 |
| Least stability factor mu, 0.1 to 10 GHz | at least 1 | 1.10 | 1.07 | 1.09 | 1.12 |
| Calibration time after enable (us) | at most 2 | 1.927 | 1.927 | 1.927 | 1.927 |
| Supply power, detectors off (mW) | at most 10 at tt | 8.36 | 5.09 | 7.39 | 12.97 |
| Gain TC, code frozen at 27 C (ppm/C) | at most 1500 (stretch 500) | 1017 |  | 1029 | 1012 |
| Lowest gain, -40 to 85 C and 1.62 to 1.98 V, code frozen (dB) | at least 10 | 11.05 |  | 11.72 | 10.04 |
| Highest gain, the same (dB) | at most 14 | 12.67 |  | 13.42 | 11.59 |
| Model against transistors, worst of codes 4, 16, 28 (dB) | at most 0.5 | 0.138 | 0.115 | 0.096 | 0.116 |
| Lowest gain after one trim at a range end, model (dB) | at least 10 | 10.29 | 10.76 | 10.76 | 9.58 |
| Highest gain after one trim at a range end, model (dB) | at most 14 | 13.78 | 14.35 | 14.35 | 13.10 |
| Reference current after a 100 us ramp (uA) | at least 1 | 36.1 | 25.7 | 36.3 | 50.6 |
| Reference settling after the ramp (us) | at most 10 | 0.00 | 0.00 | 0.00 | 0.00 |
| Reference start after en (ns) | at most 150 | 74 | 91 | 78 | 56 |
| M1 gate bias time constant (ns) | at most 20 | 10.5 | 11.8 | 14.8 | 6.7 |
| Gg zero-TC VGS of nfet_01v8 (V) | printed | 0.809 | 0.872 | 0.872 | 0.773 |
| Gg zero-TC VGS less the UICM expression (mV) | printed | 77 | 133 | 133 | 49 |
| Comparator errors at +/-0.5 mV, both orders | 0 | 0 | 0 | 0 | 0 |
| Detector error after an 8-step change (dB) | within 0.01 | 0.0555 | 0.1066 | 0.1026 | 0.0182 |
| Detector balance error at the first strobe (mV) | within 0.5 | 0.007 | 0.013 | 0.006 | 0.003 |
| Open-loop wrong decisions, three tone phases | 0 | 0 | 0 | 0 | 0 |
| What a strobe leaves at the next strobe, pair (mV) | at most 0.1 | 0.0052 | 0.0276 | 0.0051 | 0.0042 |
| Detector output off its working level at the first strobe (mV) | printed | 2.00 | 2.59 | 1.84 | 1.90 |

Mismatch rows run at tt with fixed seeds:

| Row | Limit | Figure |
|---|---|---|
| Calibrated gain, 5 samples (dB) | 10 to 14 | 11.20, 11.70, 11.04, 11.87, 11.66 |
| Trim code, 5 samples | printed | 13, 15, 15, 17, 17 |
| Balance at the chosen code, 5 samples (dB) | stretch 0 +/- 0.3 | -0.79, -0.31, -0.93, -0.12, -0.33 |
| Detector and comparator offset, 12 samples at 27 C (mV) | sigma at most 1.5 | sigma 1.48 |
| The same at 85 C (mV) | sigma at most 1.5 | sigma 1.67 (missed, listed) |

`make offset-48` gave a sigma of 1.28 mV at 27 C and 1.44 mV at 85 C from 48 samples each, with the detectors as schematics and the comparator finger by finger, before the reference was cascoded (note on the detector offset budget).

The state machine, in the same run:

| Row | Limit | Figure |
|---|---|---|
| Failures of the self-checking testbench around the model (sar_bench, 125 process and offset cases) | 0 | 0 |
| Unknown outputs after reset in Icarus (sar_reset) | 0 | 0 |
| Worst slack, slow corner ss_100C_1v60, 5% derate (ns) | at least 0 | 0.283 (hold) |
| Worst slack, fast corner ff_n40C_1v95, 5% derate (ns) | at least 0 | 0.122 (hold) |
| Routing and DRC violations of the routed state machine | 0 | 0 |
| State machine power from the flow's report, slow corner, default activity (uW) | printed | 102 |

The supply power row (8.36 mW at tt) is the transistor figure of the analog front end with the detectors off; the state machine adds about 0.1 mW by the flow's estimate. The three planted faults of the models configuration (start-up drain, MSB pair at the LSB's size, decision read on the strobe edge) each failed their row, and the planted layout fault failed LVS in the detectors' configuration.

The loop lands below balance at every corner and in every sample, within 0.5 dB at the four corners and in samples 2, 4 and 5, and 0.79 and 0.93 dB low in samples 1 and 3. Three causes are known. At the first strobe, 740 ns after det_en, the detector pair is still about 1.5 mV short of its settled level, because the enable transient of the two follower gates settles with a time constant near 250 ns (note on the detector level at the first strobe). The state machine's wait was lengthened and its bits shortened for this, which moved the tt calibration from code 15 (-0.58 dB) to 17 (-0.21 dB) and sample 4 from -0.51 to -0.12 dB, and the detector's settling error, now read 260 ns after a code change, grew from 0.03 to 0.06 dB at tt and from 0.07 to 0.11 dB at ss_cold. In samples 1 and 3 the offset of the detector pair and comparator decides the MSB. The gain at balance also moves from 11.5 dB at ff_hot to 12.6 dB at ss_hot, because the pad's source impedance follows the poly corner while the antenna's does not (note on where the calibrated gain lands). The model's gain window after one trim at an end of the temperature and supply ranges misses at ss (14.35 dB) and ff (9.58 dB), because the frozen code's swing of 1.5 to 1.7 dB over the ranges adds to that spread of the balance point. gain_tc runs at tt, ss_hot and ff_hot only, as the locked table sets, so its ss_cold column is empty, and the model rows at ss_cold and ss_hot agree because they share the process and the trims run over the same ranges. The supply power at the other corners is printed by the calibrate bench only (13.0 mW at ff_hot, 1.98 V); the row holds at tt, 1.8 V and 27 C. Pending rows, with their best figures and attempts, are in signoff/pending, which `.ci/run` prints. The datasheet (doc/datasheet.md) repeats these results with its curves.

## Drawn blocks

Figures from the same sign-off run, each block's own configuration, extracted:

| Block | Area (um2) | DRC | LVS | Own row | tt, ss_cold, ff_hot |
|---|---|---|---|---|---|
| antenna_switch | 557 | clean | match | arm asymmetry within 0.1 dB | 0.000 dB at each |
| cal_pad | 601 | clean | match | attenuation 11.4 to 12.6 dB | 12.01, 12.03, 12.04 dB |
| strongarm_comparator | 6164 | clean | match | errors at 0.5 mV, at most 0 | 0, 0, 0 |
| lna_core | 44573 | clean | match | code 31 over code 0, 7.003 to 7.403 dB | 7.22, 7.22, 7.24 dB |
| envelope_detectors | 172691 | clean | match | pair balance within 0.5 mV | -0.11, -0.13, -0.10 mV |

The planted layout fault (one follower gate wired to the other input) fails LVS in the detectors' configuration. The pictures are in doc/layout/.

## Run times

From the sign-off run (eight cores of this machine, eight simulations at once), read from the run folders' file times:

| Run | Time |
|---|---|
| The sign-off run, `.ci/run` in a fresh clone | 26.0 minutes |
| The models configuration's rows | 22.9 minutes |
| One calibration transient with its small-signal decks | 4.6 to 5.2 minutes |
| One decision bench corner | 8.5 to 8.8 minutes |
| One gain_tc run | 3.6 to 3.9 minutes |
| One detector bench corner | about 5.5 minutes |
| One offset sample | 1.6 to 2.1 minutes |
| The model bench at one corner, and the state machine's flow | under half a minute, and 1.9 minutes |

The same benches took two to three times as long on the machine of the earlier sign-off runs (56 minutes for the whole run), and CI took 53 minutes on commit 5555433, so CI's 30 minute aim is met here but not shown to hold on every machine (listed under calibrate_run_time). An offset sample still takes longer than the plan's 1.5 minutes with eight simulations sharing the cores.

## Documents

- doc/datasheet.md: the datasheet, with the pins, operating conditions, results at every
  corner and the main curves (doc/plots/, made by `make plots`).
- doc/design_review.rst: the findings of both plan reviews and of the review of the
  first landing, their fixes and the runs that cover them.
- doc/crossings.md: the block benches at the crossing corners, run once outside CI.
- doc/layout/: the drawn blocks and their pictures.
- doc/notes/: one short note for each design failure met, with its cause and fix.
