# Reference model issues

We met three model issues while sizing the PTAT reference.

- **res_high_po sheet resistance.** A res_high_po_1p41 of L 5 um measures 1.43 kohm at tt and 27 C. That is about 0.4 kohm per square including the heads, not 2 kohm per square, which is the figure for res_xhigh_po. The first core ran at 24 uA until the resistor was lengthened. It went to L 36 um (8.6 kohm), and to L 29.8 um (7.1 kohm) when the core was cascoded. Its temperature coefficient is positive, about +5% from -40 C to 85 C.
- **BSIM4 fatal check.** A pfet_01v8 of W 0.42 um and L 20 um aborts the operating point at ss and -40 C with "Pclm is not positive". The fault only appears at that corner, so the tt run gives no warning of it. We keep the start-up pull-up at L 8 um.
- **HSPICE compatibility mode.** The signoff runs select ngspice's hsa compatibility mode (their logs say so), and multi-finger devices then come out differently from a plain run. The nine nf = 2 ibias devices, at W 12 um, gave 37.3 uA against 35.5 uA at tt, and 25.0 uA against 21.7 uA at ss_cold. Scratch decks must set `set ngbehavior=hsa` in .spiceinit before their figures are compared with the benches.
