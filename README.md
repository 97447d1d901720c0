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
calibration pad, the LNA core and the comparator are drawn in Magic and simulated from
their extracted netlists (capacitance only). The reference and the detectors are still
schematics with estimated wire loads.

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
| antenna_switch | cells/antenna_switch.spice, layout/antenna_switch.tcl | series-shunt nfet_01v8 switch, 200 um series and 50 um shunt devices |
| cal_pad | cells/cal_pad.spice, layout/cal_pad.tcl | matched 12 dB pi pad, three res_high_po legs an arm |
| lna_core | cells/lna_core.spice, layout/lna_core.tcl | M1 (312.5/0.15 um, 125 fingers, 4.3 mA at tt) at the Gg zero-TC point, Cex 0.35 pF, Cdc 3 pF, follower-fed gate bias from a five-finger replica on a fold mirror, 24 fixed and 31 steered cascode units, res_high_po load, Cout |
| ptat_reference | cells/ptat_reference.spice | weak-inversion beta multiplier (K = 8, low-Vt pair), start-up, enable, ibias, nbias and pbias outputs |
| envelope_detectors | cells/envelope_detectors.spice | twin body-tied NMOS followers, coupling and hold capacitors, output RC filters, tails from nbias, rest level preset by a replica, and a static preamplifier (gain near 6) ahead of the comparator |
| strongarm_comparator | cells/strongarm_comparator.spice, layout/strongarm_comparator.tcl | NMOS-input StrongARM (16/2 um pair, common-centroid with dummies) with a NAND latch, fired by strobe |
| rx_frontend | cells/rx_frontend.spice | the assembled front end with kit buffers and wire loads |
| calibration_sar | rtl/calibration_sar.sv | the trim state machine, co-simulated in ngspice through d_cosim and Verilator |

The coils (Q = 10 at 2.44 GHz and 27 C, with the top-metal TC) and the mixer quad are
bench models in tb/. Their values are in tb/rf_loads.spice.

## Operation

While en is low the trim holds code 16. When en rises, the reference starts, the switch
selects the calibration arm and the detectors are enabled. After 16 cycles of the
50 MHz clock, each bit from the MSB gets 16 cycles: the comparator is fired in the 13th
and the bit is cleared on the next edge when the LNA output reads larger than the
port. About 1.89 us after en the switch returns to the antenna, the detectors turn off
and done rises. The code is then held until en falls. (BIT_CYCLES in the state machine
is 14, but its 4-bit counter wraps at 16, so a bit takes 16 cycles; this is listed.)

en must rise at least 10 us after vdd reaches its level, because the detectors' gate
bias divider (0.5 Mohm against the coupling capacitors) settles in about that time.

The gain is referred to half the open-circuit voltage of the 50 ohm source that drives
the antenna pad, G = |V(mix)| / (|Vs|/2). The calibration holds this quantity, whatever
the LNA input impedance, because the pad's output looks like the same 50 ohm source.

## Tools

The project needs ngspice 45 with d_cosim, Verilator, Magic, Netgen, KLayout, Python 3
with NumPy, the sky130A kit under PDK_ROOT and `signoff`, the project's sign-off command. Only a last line of
SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that
failed is on the pending list, signoff/pending, which `.ci/run` prints.

| Command | What it does |
|---|---|
| `make sim` | builds the co-simulation library and the layouts and runs the calibration at tt, printing its figures |
| `make layout` | draws the four drawn blocks into build/layout/ |
| `make test` | builds everything, runs the own unit tests and `signoff run` on every configuration in signoff/, the models configuration last, as CI does |
| `make crossings` | block benches at the crossing corners of crossings/crossings.toml, outside CI |
| `make offset-48` | 48 offset samples at 27 and at 85 C, outside CI |
| `make layout-png` | the layout pictures in doc/layout/ |

<<RESULTS>>

## Documents

- doc/design_review.rst: the findings of both plan reviews, their fixes and the runs
  that cover them.
- doc/notes/: one short note for each design failure met, with its cause and fix.
