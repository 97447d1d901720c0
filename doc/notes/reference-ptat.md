# PTAT reference

The reference is a beta multiplier with its NMOS pair in weak inversion. The diode device (xna, W/L 80) and eight copies of it with a shared source resistor (K = 8) run at equal currents set by a two-unit PMOS mirror. The current is about n·phiT·ln(K)/R, which gives 9.6 uA at tt and 27 C with an 8.6 kohm res_high_po_1p41 (L 36 um). All core devices are low-Vt and there is no PMOS cascode, so the core keeps its operating point at ss, 1.62 V and -40 C with about 0.24 V to spare across the stack (NMOS VGS, I·R and PMOS VSG).

Three outputs are taken from the core:

- ibias is a PMOS mirror output (nine L 2 um units) that sources about 35 uA into the LNA replica.
- nbias is the gate of an nfet_01v8 diode, W 4 um and L 2 um, fed with 5 uA from one PMOS unit. Other blocks mirror it with their own nfet_01v8 of L 2 um.
- pbias is the gate of a pfet_01v8 diode, W 8 um and L 2 um, fed with 5 uA from an NMOS copy of half of xna. Mirrors use their own pfet_01v8 of L 2 um with the source at vdd.

Both bias nodes carry a 0.2 pF MIM capacitor because they are slow nodes shared by several blocks.

## Ports

| Port | Direction | Description |
|---|---|---|
| en | input | Enable, full logic level (0 or vdd) from a kit buffer. High runs the reference |
| ibias | output | Sourced PTAT current, 35 uA at tt and 27 C, for a node between 0.6 V and vdd - 0.3 V |
| nbias | output | Gate voltage of a 5 uA nfet_01v8 diode, W 4 um and L 2 um |
| pbias | output | Gate voltage of a 5 uA pfet_01v8 diode, W 8 um and L 2 um, source at vdd |
| vdd | supply | 1.62 V to 1.98 V |
| vss | supply | Ground |

## Enable and start-up

When en is low, clamps pull the PMOS gate to vdd, the NMOS gate and nbias to vss and pbias to vdd, so no branch carries current. The start-up circuit is held off as well. An inverter inside the cell makes en_b.

When en goes high, a weak pull-up (about 1 uA) lifts the kick node. The start-up device (xstart) then pulls the PMOS gate down and the loop takes over. Once the core runs, xsense (a copy of half of xna) holds kick near 10 mV and xstart draws no current. The start-up device is on its own labelled line in the cell. Its drain must go to the PMOS gate.

## Results

The figures below come from the schematic. The startup bench gives the corner figures. The temperature, compliance and supply figures come from operating-point sweeps run outside the benches, with the same kit files and ngbehavior=hsa.

Current against temperature at tt and 1.8 V, with ibias into the replica diode and each bias node mirrored by one device of the stated size held at 0.9 V:

| Temperature | Core | ibias | nbias mirror | pbias mirror |
|---|---|---|---|---|
| -40 C | 8.13 uA | 29.2 uA | 4.40 uA | 4.44 uA |
| 27 C | 9.62 uA | 35.7 uA | 5.23 uA | 5.46 uA |
| 85 C | 10.9 uA | 41.3 uA | 5.93 uA | 6.33 uA |

Between -40 C and 85 C the core current follows T^0.68 and ibias follows T^0.81. The resistor has a positive temperature coefficient (about +5% over the range), which takes the core below T^1. The pair works in moderate rather than deep weak inversion, which costs some more.

Startup bench, schematic, without mismatch:

| Corner | iref_ua | settle_us | ten_ns | idd_ua | ioff_ua |
|---|---|---|---|---|---|
| tt | 35.7 | 0.16 | 105 | 68.0 | 0.0009 |
| ss_cold | 24.7 | 1.38 | 121 | 46.0 | below 0.001 |
| ss_hot | 35.2 | 0 | 131 | 64.9 | 0.005 |
| ff_hot | 49.7 | 0 | 95 | 95.6 | 0.076 |

idd_ua is the whole supply current with the reference running, including the 35 uA ibias branch. It stays well under the 0.3 mA budget for the reference and replica (didztc architecture, Budgets).

ibias compliance at tt and 1.8 V is 36.6 uA at 0.6 V, 35.8 uA at 1.0 V and 34.0 uA at 1.5 V. At ss_cold it is 25.7 uA at 0.6 V, 24.9 uA at 1.0 V and 23.9 uA at 1.32 V.

The supply sensitivity is high because nothing is cascoded. ibias rises about 2.3% per 100 mV at tt. It stays within 10% of its 1.8 V value down to about 1.4 V at tt, and within 10% of its 1.62 V value down to about 1.35 V at ss_cold. The loop keeps running below that, at 18 uA with a 1.0 V supply at tt.

## Bench

The startup bench ramps the supply from 0 to vdd in 100 us, with en driven by a bench source that follows the supply through 100 ohm. After the ramp it holds en low from 130 us to 140 us and then raises it with a 100 ps edge while the supply stays steady. ibias drives a diode-connected nfet_01v8, W 0.5 um and L 0.15 um. This 1/100 copy of the LNA input device holds the node near 1.0 V.

| Figure | Meaning |
|---|---|
| iref_ua | Final ibias. The lower of the value 25 us after the ramp and the value 10 us after en is raised again |
| settle_us | Time from the supply reaching 95% of its final value until ibias stays within 2% of its final value, rounded to the 10 ns time step |
| ten_ns | Time from the en edge until ibias stays within 2% of its final value |
| idd_ua | Supply current with the reference running |
| ioff_ua | Supply current with en low |

iref_ua takes the lower of the two starts because the core also starts on a slow ramp without its start-up device (see the start-up note).
