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
on the edge that releases the state machine the switch selects the calibration arm and the
detectors are enabled (sel_cal and det_en follow the synchroniser's output through one
gate). After 27 cycles of the 50 MHz clock (WAIT_CYCLES), each bit from the MSB gets 14
cycles (BIT_CYCLES): the comparator is strobed in the last cycle, and on the edge that ends
it the bit is cleared when the LNA output reads larger than the port. The first strobe comes
40 cycles (800 ns) after det_en rises, and the code settles for 13 cycles (260 ns) before
each later strobe. The wait is long and the bits short because the detector pair swings as
the arms change over and recovers over about 600 ns, which the MSB decision sees, while each
later bit follows a smaller step (notes on the detector level at the first strobe and on
calibration with a signal at the antenna). done rises 97 cycles after the release, 98 cycles
after the first edge that sees en high, so at most 99 cycles (1.98 us) after en whatever its
phase against the clock, plus the clock-to-output delay of done's flop. The calibration bench
raises en 100 ps after a clock edge, its worst phase, and delays the state machine's outputs
by the CLK to Q delay of the kit flop from the Liberty of the corner (0.32 to 0.92 ns); done
then comes 1.9804 us after en at tt and at most 1.9809 us at the other corners (signoff sim
calibrate at each corner, 2026-12-24; note on the calibration time at the worst phase of
en). The 2 us limit holds with the clock down to about 49.5 MHz. The switch then returns to
the antenna, the detectors turn off, and the code is held until en falls.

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

Every figure below comes from the `.ci/run` of d34f2c3 in a fresh clone with an empty HOME on 2026-12-24 (the sign-off run, 37.1 minutes on the eight cores of this machine), which runs `signoff run` on every configuration in signoff/. The five block configurations ended SIGNOFF PASS. The models configuration ended SIGNOFF FAIL: besides the listed detector settling row, the offset rows failed on the offset bench at the loop's cadence (sigma 1.76 mV at 27 C and 2.00 mV at 85 C against 1.5 mV), and both were then added to signoff/pending, so a run of the same circuit would end SIGNOFF OPEN. That last change was not run through `.ci/run`. The calibration time comes instead from `signoff sim signoff/didztc.toml calibrate` at each corner on 2026-12-24, with en at its worst phase and the state machine that now raises det_en on its release; those runs pick the same codes, and give the same gains, as the sign-off run. "Extracted" means the whole front end with the drawn blocks from their extracted netlists and the reference as its schematic.

| Parameter | Limit | Source | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| Calibrated small-signal gain (dB) | 10 to 14 | extracted | 11.74 | 11.57 | 12.52 | 11.79 |
| Gain after calibration, transient (dB) | 10 to 14 | extracted | 11.79 | 11.67 | 12.50 | 11.84 |
| Gain at code 16, untrimmed (dB) | printed | extracted | 11.51 | 11.96 | 11.06 | 11.56 |
| Trim code chosen | printed | extracted | 17 | 14 | 23 | 17 |
| Noise figure (dB) | at most 5.5 | extracted | 4.26 | 3.77 | 5.33 | 4.71 |
| Worst S11, 2.40 to 2.48 GHz (dB) | at most -7 | extracted | -11.7 | -13.8 | -13.5 | -10.2 |
| Input 1 dB compression (dBm) | at least -20 | extracted | -2.5 | -3.5 | -4.7 | -2.5 |
| Least stability factor mu, 0.1 to 10 GHz | at least 1 | extracted | 1.13 | 1.11 | 1.11 | 1.15 |
| Calibration time after en, en 100 ps after a clock edge (us) | at most 2 | extracted | 1.9804 | 1.9809 | 1.9809 | 1.9803 |
| Supply power, detectors off (mW) | at most 10 at tt | extracted | 8.65 |  |  |  |
| Supply current with en low (uA) | at most 1 | extracted | 0.29 | 0.22 | 0.24 | 0.85 |
| Gain TC, code frozen at 27 C (ppm/C) | at most 1500 | extracted | 515 |  | 826 | 247 |
| Gain, -40 to 85 C and 1.62 to 1.98 V, code frozen at 27 C (dB) | 10 to 14 | extracted | 11.35 to 12.16 |  | 11.73 to 12.89 | 10.68 to 11.23 |
| Gain over both ranges after one calibration at -40 C, 1.98 V or at 85 C, 1.62 V (dB) | 10 to 14 | extracted | 10.28 to 13.01 |  | 10.47 to 13.71 | 10.19 to 12.03 |
| Gain after one trim at an end of the ranges, held over both (dB) | 10 to 14 | model | 10.65 to 13.13 | 10.59 to 13.95 | 10.59 to 13.95 | 10.49 to 11.96 |
| Model against transistors, codes 4, 16, 28 (dB) | at most 0.5 | model | 0.17 | 0.17 | 0.18 | 0.19 |
| Gain shift after calibration with -10 dBm at the antenna 1 or 5 MHz from the tone (dB) | -0.2 to 0.2 | extracted | 0.00 |  |  |  |
| Trim code for 12 dB with the source return 0.2 nH over nominal | at most 31 | extracted | 22.8 | 20.4 | 24.6 | 22.9 |
| Trim code for 12 dB with the source return 0.2 nH under nominal | at least 0 | extracted | 11.8 | 10.3 | 13.9 | 11.3 |
| Noise figure with the source return 0.2 nH over nominal (dB) | at most 5.5 | extracted | 4.06 | 3.56 | 5.32 | 4.53 |
| Largest Vgs, Vgd or Vds at -10 dBm at the antenna (V) | at most 1.98 | extracted |  |  |  | 1.893 |
| Reference start after en (ns) | at most 150 | extracted | 64 | 114 | 78 | 53 |
| Reference current after a 100 us supply ramp (uA) | at least 1 | extracted | 35.9 | 25.5 | 36.5 | 49.9 |

Mismatch rows run at tt with fixed seeds: calibrated gain 11.86, 11.61, 11.76, 11.97 and 11.91 dB in the five samples, and offset sigma 1.76 mV at 27 C and 2.00 mV at 85 C from 12 samples (both missed, listed). Other rows of the same run: detector error 260 ns after an 8-step change 0.055, 0.105, 0.102 and 0.019 dB (missed, listed), detector balance at the first strobe within 0.016 mV, no wrong open-loop decision at any corner, no comparator error at 0.5 mV, and the state machine's testbench and reset test without failure, with a routed worst slack of 0.253 ns (slow) and 0.108 ns (fast).

One trim holds the gain. Calibrated at -40 C and 1.98 V or at 85 C and 1.62 V and read with the code frozen over both ranges, the front end stays within 10.19 to 13.71 dB at tt, ss_hot and ff_hot (retrim), and the model's window after a trim at any end of the ranges reaches 13.95 dB at ss_cold and ss_hot, 0.05 dB under its limit.

## Drawn blocks

Figures from the same sign-off run, each block's own configuration, extracted (the rows of the other three blocks were not changed by it and keep the figures of the run of d215909):

| Block | Area (um2) | DRC | LVS | Own row | tt, ss_cold, ff_hot |
|---|---|---|---|---|---|
| antenna_switch | 6159 | clean | match | arm asymmetry within 0.1 dB | -0.033 dB worst |
| cal_pad | 736 | clean | match | attenuation 11.4 to 12.6 dB | 11.69 dB worst |
| strongarm_comparator | 6164 | clean | match | errors at 0.5 mV, at most 0 | 0, 0, 0 |
| lna_core | 46181 | clean | match | code 31 over code 0, 7.003 to 7.403 dB | 7.19 to 7.20 dB |
| envelope_detectors | 210520 | clean | match | pair balance within 0.5 mV | -0.11, -0.13, -0.10 mV |

The planted layout fault (one follower gate wired to the other input) fails LVS in the detectors' configuration. The pictures are in doc/layout/.

## Run times

`.ci/run` in a fresh clone of d34f2c3 with an empty HOME took 37.1 minutes on the eight cores of this machine (2227 s, 102 unit tests OK, the five block configurations SIGNOFF PASS, the models configuration SIGNOFF FAIL on the offset rows as above, the three planted faults caught). The interferer bench's three calibrations take 13 to 14 minutes on one core. The specification aims at 30 minutes, which is listed (calibrate_run_time).

## Documents

- doc/datasheet.md: the datasheet, with the pins, operating conditions, results at every
  corner and the main curves (doc/plots/, made by `make plots`).
- doc/design_review.rst: the findings of both plan reviews and of the review of the
  first landing, their fixes and the runs that cover them.
- doc/crossings.md: the block benches at the crossing corners, run once outside CI.
- doc/layout/: the drawn blocks and their pictures.
- doc/notes/: one short note for each design failure met, with its cause and fix.
