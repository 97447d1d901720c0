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
| antenna_switch | cells/antenna_switch.spice, layout/antenna_switch.tcl | series-shunt nfet_01v8 switch, 200 um series and 560 um shunt devices, every gate fed through 21 kohm and the off series gate held at vss by a 40 um gate shunt, a p+ ESD diode to vdd at ant, an 11 kohm DC path from ant to vss, and at pad_out the same diode and 150 fF so that both arms load rf alike |
| cal_pad | cells/cal_pad.spice, layout/cal_pad.tcl | matched 12 dB pi pad, an input shunt of three res_high_po legs, series and output arms of n+ diffusion near 100 ohm each, ESD diodes at cal to vss and to vdd |
| lna_core | cells/lna_core.spice, layout/lna_core.tcl | M1 (312.5/0.15 um, 125 fingers, 4.4 mA at tt) at the Gg zero-TC point, Cex 0.35 pF, Cdc 3 pF, gate bias from a five-finger replica held at five times ibias by a loop that tracks the supply, gate clamps for en low, 24 fixed and 31 steered cascode units, 141 ohm n+ diffusion load, Cout |
| ptat_reference | cells/ptat_reference.spice | weak-inversion beta multiplier (K = 8, low-Vt pair) with cascoded core and output, start-up, enable with ibias clamped and the output cascode parked off, ibias, nbias and pbias outputs |
| envelope_detectors | cells/envelope_detectors.spice, layout/envelope_detectors.tcl | twin body-tied NMOS followers, coupling and hold capacitors, output RC filters, tails from nbias, rest level preset by a replica, a static preamplifier (gain near 6) ahead of the comparator, and a gate divider cut with en low while a 20 Mohm keeper holds its level |
| strongarm_comparator | cells/strongarm_comparator.spice, layout/strongarm_comparator.tcl | NMOS-input StrongARM (16/2 um pair, common-centroid with dummies) with a NAND latch, fired by strobe |
| rx_frontend | cells/rx_frontend.spice | the assembled front end with kit buffers, the trim drivers' park rail and the switch selects' rail under vdd (both cut with en low), and wire loads |
| calibration_sar | rtl/calibration_sar.sv | the trim state machine, co-simulated in ngspice through d_cosim and Verilator |

The coils (Q = 10 at 2.44 GHz and 27 C, with the top-metal TC), the mixer quad and the bond
pads (150 fF to substrate at ant and at cal, tb/bond_pads.spice) are bench models in tb/. The
coils' values are in tb/rf_loads.spice. Ls there, 0.4 nH, is the whole return from M1's
source to the board's ground, with about four ground bonds in parallel to the package's
exposed pad.

## Operation

While en is low the trim holds code 16. en is asynchronous to the clock, so it reaches the
state machine through a two-flop synchroniser: its fall resets the state machine at once,
and its rise releases it on the second clock edge. When en rises the reference starts, and
on the edge after the release the switch selects the calibration arm and the detectors are
enabled. After 27 cycles of the 50 MHz clock (WAIT_CYCLES), each bit from the MSB gets 14
cycles (BIT_CYCLES): the comparator is strobed in the last cycle, and on the edge that ends
it the bit is cleared when the LNA output reads larger than the port. The first strobe comes
40 cycles (800 ns) after det_en rises, and the code settles for 13 cycles (260 ns) before
each later strobe. The wait is long and the bits short because the detector pair swings as
the arms change over and recovers over about 600 ns, which the MSB decision sees, while each
later bit follows a smaller step (notes on the detector level at the first strobe and on
calibration with a signal at the antenna). done rises 98 cycles after the release, 99 cycles
after the first edge that sees en high, so at most 100 cycles (2.00 us) after en whatever its
phase against the clock. The 2 us limit therefore holds only with the clock at 50 MHz or
faster. The switch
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
| `make interferer-levels` | the calibration with a signal at the antenna at lower levels and at a second tone phase, outside CI (note on calibration with a signal at the antenna) |
| `make ramp-cal` | the calibration at ss_cold after a 100 us supply ramp and 300 us with en low, against one from a steady supply, outside CI (note on the start-up bench's loads) |
| `make cal-phases` | the calibration at tt with the calibration tone at 0, 120 and 240 degrees against the clock, outside CI |
| `make offset-48` | 48 offset samples at 27 and at 85 C, outside CI (note on the detector offset budget) |
| `make layout-png` | the layout pictures in doc/layout/ |
| `make plots` | the datasheet's curves in doc/plots/, from one calibration and its sweeps at each corner, outside CI |
| `make sar-bench` | the state machine's self-checking testbench around the real-number model, in Icarus |
| `make sar-reset` | the state machine's reset test in Icarus |

## Results

Every figure below comes from one `make test` in the work tree at d215909 on 2026-12-24 (the sign-off run here, 39.9 minutes on the eight cores of this machine while `make retrim-ends` ran beside it), which runs `signoff run` on every configuration in signoff/. Every block configuration ended SIGNOFF PASS. The models configuration ended with every failing row on the pending list except decision_errors at ss_cold, a fault of the bench that is mended below. In the models configuration the antenna switch, the calibration pad, lna_core, the detectors and the comparator are simulated from their extracted netlists (capacitance only, parallel fingers merged, see `make merged`), and the reference as its schematic, with estimated loads on the wires between blocks, so signoff labels these figures as schematic. The calibration figures come from the whole circuit on transistors with the state machine co-simulated in the loop, and the calibration transient runs at reltol 1e-3 (note on the calibration run time). The rows marked "model" come from the real-number model, fitted at each corner from block simulations in the same run (note on the model). The Gg zero-TC rows and the comparator row are device and block benches on the kit's models. Single .ac figures carry about 0.03 dB of solver spread between equivalent decks (note on the spread of the .ac solution).

| Row | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| Gain after calibration, transient (dB) | 10 to 14 | 11.79 | 11.40 | 12.23 | 11.82 |
| Calibrated small-signal gain (dB) | 10 to 14 | 11.78 | 11.34 | 12.28 | 11.82 |
| Gain at code 16, untrimmed (dB) | printed | 11.34 | 11.50 | 10.83 | 11.59 |
| Trim code chosen | printed | 18 | 15 | 23 | 17 |
| Landing against 12 dB: pad, arms, balance (dB) | printed | -0.85, +0.65, -0.01 | -1.46, +1.16, -0.36 | -0.78, +1.22, -0.15 | -0.52, +0.27, +0.06 |
| Balance at the chosen code, .ac (dB) | stretch 0 +/- 0.3 | -0.01 | -0.36 | -0.15 | +0.06 |
| Pad attenuation as loaded (dB) | printed | 11.15 | 10.54 | 11.22 | 11.48 |
| Noise figure at the chosen code (dB) | at most 5.5 | 4.14 | 3.81 | 5.24 | 4.55 |
| Worst S11, 2.40 to 2.48 GHz (dB) | at most -7 (stretch -10) | -12.5 | -9.6 | -11.6 | -16.2 |
| Input 1 dB compression (dBm) | at least -20 | -1.9 | -2.5 | -4.2 | -2.1 |
| Least stability factor mu, 0.1 to 10 GHz | at least 1 | 1.13 | 1.11 | 1.11 | 1.15 |
| Calibration time after enable (us) | at most 2 | 1.927 | 1.927 | 1.927 | 1.927 |
| Supply power, detectors off (mW) | at most 10 at tt | 8.65 | 5.63 | 7.84 | 12.78 |
| Supply current with en low (uA) | at most 1 | 0.29 | 0.22 | 0.24 | 0.85 |
| Gain TC, code frozen at 27 C (ppm/C) | at most 1500 (stretch 500) | 370 |  | 613 | 294 |
| Gain, -40 to 85 C and 1.62 to 1.98 V, code frozen at 27 C (dB) | 10 to 14 | 11.46 to 12.11 |  | 11.48 to 12.37 | 10.66 to 11.26 |
| Trim at -40 C and 1.98 V: code, landing, lowest over the ranges (dB) | at least 10 | 14, 11.33, 10.66 |  | 15, 11.57, 10.68 | 13, 10.93, 10.42 |
| Trim at 85 C and 1.62 V: code, landing, highest over the ranges (dB) | at most 14 | 21, 12.09, 12.75 |  | 23, 12.28, 13.18 | 18, 11.83, 12.05 |
| Model's window against the same two trims (dB) | at most 0.5 | 0.15 |  | 0.31 | 0.28 |
| Model against transistors, worst of codes 4, 16, 28 (dB) | at most 0.5 | 0.18 | 0.16 | 0.16 | 0.19 |
| Lowest gain after one trim at a range end, model (dB) | at least 10 | 10.77 | 10.99 | 10.99 | 10.70 |
| Highest gain after one trim at a range end, model (dB) | at most 14 | 12.86 | 13.27 | 13.27 | 12.01 |
| Largest Vgs, Vgd or Vds of the switch and LNA at -10 dBm (V) | at most 1.98 |  |  |  | 1.895 |
| Largest input with every device within 1.98 V (dBm) | printed |  |  |  | -3 |
| M1's current from 1.62 to 1.98 V (%) | printed | +1.16 | +1.31 | +1.15 | +1.38 |
| Reference current after a 100 us ramp (uA) | at least 1 | 35.8 | 25.4 | 36.2 | 49.8 |
| Reference start after en (ns) | at most 150 | 71 | 95 | 84 | 60 |
| M1 gate bias time constant (ns) | at most 20 | 12.7 | 15.2 | 17.6 | 10.8 |
| Gg zero-TC VGS of nfet_01v8 (V) | printed | 0.809 | 0.872 | 0.872 | 0.773 |
| Gg zero-TC VGS less the UICM expression (mV) | printed | 77 | 133 | 133 | 49 |
| Comparator errors at +/-0.5 mV, both orders | 0 | 0 | 0 | 0 | 0 |
| Detector error after an 8-step change (dB) | within 0.01 | 0.055 | 0.105 | 0.102 | 0.019 |
| Detector balance error at the first strobe (mV) | within 0.5 | 0.015 | 0.019 | 0.012 | 0.014 |
| Open-loop wrong decisions, three tone phases | 0 | 0 | 2 | 0 | 0 |
| What a strobe leaves at the next strobe, pair (mV) | at most 0.1 | 0.0056 | 0.0067 | 0.0054 | 0.0050 |

Mismatch rows run at tt with fixed seeds:

| Row | Limit | Figure |
|---|---|---|
| Calibrated gain, 5 samples (dB) | 10 to 14 | 11.91, 11.89, 11.97, 12.05, 11.49 |
| Trim code, 5 samples | printed | 19, 19, 19, 19, 17 |
| Balance at the chosen code, 5 samples (dB) | stretch 0 +/- 0.3 | +0.12, +0.10, +0.18, +0.24, -0.28 |
| Detector and comparator offset, 12 samples at 27 C (mV) | sigma at most 1.5 | sigma 1.44 |
| The same at 85 C (mV) | sigma at most 1.5 | sigma 1.57 (missed, listed) |

The state machine, in the same run: its self-checking testbench around the model (sar_bench) and its reset test (sar_reset) have no failure and no unknown output, and after routing on the stock sky130hd flow the worst slack is 0.283 ns at ss_100C_1v60 and 0.122 ns at ff_n40C_1v95 with a 5% derate (hold), with no routing or DRC violation.

One trim holds the gain. Calibrated at -40 C and 1.98 V or at 85 C and 1.62 V and read with the code frozen over both ranges, the front end stays within 10.42 to 13.18 dB at tt, ss_hot and ff_hot, where it fell to 9.52 dB and rose to 14.04 dB before this landing's mends (note on one trim over the ranges). The three causes were mended as follows. The load is n+ diffusion on a tuned drain, so the gain's TC is 294 to 613 ppm/C instead of about 1000 (note on the gain temperature law). lna_core's replica loop holds M1's current within 1.4% over the supply range instead of 6 to 8% (note on the replica loop). The pad's series and output arms are n+ diffusion, so the point where the loop lands spreads less over the resistor corners (note on the calibration pad in n+ diffusion). The ss_cold calibration still lands 0.66 dB under 12 dB, with the pad's attenuation as loaded at 10.54 dB, and sample 5 lands 0.51 dB under it; both are listed. The gain TC stretch row misses at ss_hot (613 ppm/C), because the supply-tracking loop removed a falling ratio that had helped the temperature law at the cold end. The input compression point fell by about 3 dB with the tuned drain, and the largest input that keeps every device within its rating (-3 dBm at ff_hot) now lies near it.

The decision bench's two wrong decisions at ss_cold in that run were at the +0.2 dB step, which reached the detectors at -0.006 dB: the bench scaled its balance drive linearly from a 1 mA run, while detector B's load on mix depends on the tone's amplitude, and read it 250 ns into the run, while that load still settled from enable. It now reads the balance just before the first strobe and refines the drive with a second run, so every step arrives within 0.05 dB of its size at ss_cold, and it reads no wrong decision at any corner in the `.ci/run` of e36adc6 (2026-12-24).

## Drawn blocks

Figures from the same sign-off run, each block's own configuration, extracted:

| Block | Area (um2) | DRC | LVS | Own row | tt, ss_cold, ff_hot |
|---|---|---|---|---|---|
| antenna_switch | 557 | clean | match | arm asymmetry within 0.1 dB | 0.000 dB at each |
| cal_pad | 350 | clean | match | attenuation 11.4 to 12.6 dB | 11.93, 11.64, 12.23 dB |
| strongarm_comparator | 6164 | clean | match | errors at 0.5 mV, at most 0 | 0, 0, 0 |
| lna_core | 46181 | clean | match | code 31 over code 0, 7.003 to 7.403 dB | 7.19 to 7.20 dB |
| envelope_detectors | 210520 | clean | match | pair balance within 0.5 mV | -0.11, -0.13, -0.10 mV |

The planted layout fault (one follower gate wired to the other input) fails LVS in the detectors' configuration. The pictures are in doc/layout/.

## Run times

The sign-off run took 39.9 minutes on the eight cores of this machine with `make retrim-ends` (three more simulations) running beside it. `.ci/run` in a fresh clone of e36adc6 with an empty HOME took 36.9 minutes on the same eight cores (91 unit tests OK, the five block configurations SIGNOFF PASS, the models configuration SIGNOFF OPEN with detector_settling and detector_offset_hot as its only failures, both listed, and the planted faults caught). The retrim bench runs two whole calibrations a corner at three corners. The whole `.ci/run` took 26.0 minutes at def8186, before that bench.

## Documents

- doc/datasheet.md: the datasheet, with the pins, operating conditions, results at every
  corner and the main curves (doc/plots/, made by `make plots`).
- doc/design_review.rst: the findings of both plan reviews and of the review of the
  first landing, their fixes and the runs that cover them.
- doc/crossings.md: the block benches at the crossing corners, run once outside CI.
- doc/layout/: the drawn blocks and their pictures.
- doc/notes/: one short note for each design failure met, with its cause and fix.
