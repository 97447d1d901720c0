# PTAT reference

The reference is a beta multiplier with its NMOS pair in weak inversion. The diode device (xna, W/L 80) and eight copies of it with a shared source resistor (K = 8) run at equal currents set by a two-unit PMOS mirror. The current is about n·phiT·ln(K)/R, which gives 9.6 uA at tt and 27 C with a 7.1 kohm res_high_po_1p41 (L 29.8 um). All core devices are low-Vt.

Both halves of the core are cascoded, so the current does not follow the supply:

- xncas holds the drains of the eight K devices at nd, 0.22 V at ss_cold to 0.33 V at ff_hot, from the gate voltage ncas of a small nfet_01v8 diode fed with 5 uA from pgate. With the drains on pgate, DIBL at L 0.5 raised the core current 6% from 1.62 to 1.98 V.
- xpcasa and xpcasb cascode the two PMOS units of each side from pcas, so both sides see the same source-drain voltage (0.34 V at ss_cold to 0.6 V at ff_hot). pcas is the gate of a low-Vt PMOS diode (W 1 um, L 2 um) fed with 5 uA from an NMOS copy of half of xna.
- The ibias units share the same pcas through one output cascode, xocas.

At ss, 1.62 V and -40 C the PMOS units keep 0.34 V across them, the PMOS cascodes 0.45 V or more, and xncas 0.6 V.

Three outputs are taken from the core:

- ibias is a cascoded PMOS mirror output (nine W 4.7 um, L 1 um units) that sources about 36 uA into the LNA replica. The units have the core units' L, so the ratio keeps the core's temperature law at every corner.
- nbias is the gate of three nfet_01v8 diodes, W 4 um and L 2 um, fed with 5 uA each from three PMOS units. Other blocks mirror it with their own nfet_01v8 of L 2 um.
- pbias is the gate of a pfet_01v8 diode, W 8 um and L 2 um, fed with 5 uA from an NMOS copy of half of xna. Mirrors use their own pfet_01v8 of L 2 um with the source at vdd.

pbias carries a 0.2 pF MIM capacitor.

## Ports

| Port | Direction | Description |
|---|---|---|
| en | input | Enable, full logic level (0 or vdd) from a kit buffer. High runs the reference |
| ibias | output | Sourced PTAT current, 36 uA at tt and 27 C, for a node between 0.6 V and vdd - 0.3 V |
| nbias | output | Gate voltage of a 5 uA nfet_01v8 diode, W 4 um and L 2 um |
| pbias | output | Gate voltage of a 5 uA pfet_01v8 diode, W 8 um and L 2 um, source at vdd |
| vdd | supply | 1.62 V to 1.98 V |
| vss | supply | Ground |

## Enable and start-up

When en is low, clamps pull the PMOS gate to vdd, the NMOS gate and nbias to vss and pbias to vdd, so no branch carries current. pcas is clamped to vss with its diode switched off. The start-up circuit is held off as well. An inverter inside the cell makes en_b.

When en goes high, a weak pull-up (about 1 uA) lifts the kick node. The start-up device (xstart) then pulls the PMOS gate down and the loop takes over. While kick is high, xpcstart holds pcas low, so the PMOS cascodes are fully on during the start. Once the core runs, xsense (a copy of half of xna) holds kick near 10 mV and xstart draws no current. The start-up device is on its own labelled line in the cell. Its drain must go to the PMOS gate.

## Results

The figures below come from the schematic. The startup bench gives the corner figures. The temperature, compliance and supply figures come from operating-point runs outside the benches, with the same kit files and ngbehavior=hsa, after the cascodes were added (2026-12-23).

Current against temperature at tt and 1.8 V, with ibias into the startup bench's replica diode and each bias node mirrored by one device of the stated size held at 0.9 V:

| Temperature | Core | ibias | nbias mirror | pbias mirror |
|---|---|---|---|---|
| -40 C | 7.88 uA | 29.4 uA | 4.58 uA | 3.95 uA |
| 27 C | 9.56 uA | 36.1 uA | 5.34 uA | 4.98 uA |
| 85 C | 11.0 uA | 42.2 uA | 6.08 uA | 5.92 uA |

Between -40 C and 85 C the core current follows T^0.78 and ibias follows T^0.84. The resistor has a positive temperature coefficient (about +5% over the range), which takes the core below T^1. The pair works in moderate rather than deep weak inversion, which costs some more.

Startup bench, schematic, without mismatch (`signoff sim signoff/didztc.toml startup --corner CORNER --samples 0`, 2026-12-23):

| Corner | iref_ua | settle_us | ten_ns | idd_ua | ioff_ua |
|---|---|---|---|---|---|
| tt | 36.1 | 0 | 73.8 | 87.9 | 0.0005 |
| ss_cold | 25.7 | 0 | 91.3 | 62.1 | below 0.001 |
| ss_hot | 36.3 | 0 | 77.8 | 86.4 | 0.003 |
| ff_hot | 50.6 | 0 | 56.0 | 123.8 | 0.155 |

idd_ua is the whole supply current with the reference running, including the 36 uA ibias branch and the two 5 uA cascode bias branches. It stays well under the 0.3 mA budget for the reference and replica (didztc architecture, Budgets).

ibias compliance at tt and 1.8 V is 36.3 uA at 0.6 V, 36.1 uA at 1.0 V, 35.6 uA at 1.32 V and 33.7 uA at 1.5 V. At ss_cold and 1.62 V it is 25.8 uA at 0.6 V, 25.7 uA at 1.0 V and 24.9 uA at 1.32 V.

Into the LNA's fold mirror, ibias rises 0.7% at tt, 1.0% at ss_cold, 0.7% at ss_hot and 1.0% at ff_hot from 1.62 to 1.98 V (rf_path ibias_ua_lo and _hi). The uncascoded core gave 8.6%, 11.7%, 7.7% and 6.9%.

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
