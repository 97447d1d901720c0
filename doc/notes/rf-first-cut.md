# RF path first cut

## Input match needs a large Lg

The first sizing put Lg near 4.5 nH from the plan's equation, and the match landed at 3.1 GHz. The 300 um series switches put about 1.2 pF on the rf node, and Cdc (2 pF) adds 33 ohm of series reactance, so the input resonates only with Lg near 8.8 nH. At Q = 10 that coil alone is 13.5 ohm, and Rloss reads 16.6 ohm at 27 C instead of the 9 to 14.6 ohm in the plan. We matched with Lg = 8.8 nH and Ls = 0.4 nH, which gives S11 near -19 dB at tt.

## Gate bias time constant

Cdc sits between lg and the gate, but lg reaches the antenna source through Lg and the switch, so at the bias time scale Cdc loads the gate node as well. With Rg at 20 kohm the node carries Cdc, Cex and Cgs (about 2.7 pF), so tau is near 55 ns rather than under 20 ns. A smaller Rg (about 5 kohm) or a smaller Cdc would be needed to meet the 20 ns target. This has not been simulated yet.

## Finger width moves the Gg zero-TC point

With the kit models that signoff loads, the zero-TC VGS of nfet_01v8 at L = 0.15 um depends on the finger width. The gg_ztc bench therefore sweeps M1's own geometry (84 fingers of 2.5 um at VDS = 0.85 V) and finds 0.809 V at tt, while M1 sits at about 0.79 V.

## Noise at ss_hot

NF at code 16 reads 5.56 dB at ss_hot against the 5.5 dB limit. The input coil loss is the largest term, so a smaller rf node capacitance (narrower series switch) is the first lever.

These first-cut NF figures took the source noise at the circuit temperature. The note on the second pass gives the figures referred to T0 = 290 K.
