.subckt rf_loads rf lg src drain mix vdd vss ls=0.4n

* COILS
* Ld tunes the drain near 2.44 GHz, so the diffusion load in lna_core sets its
* conductance and the temperature law of the gain.
* Ls is the whole return from M1's source to the board's ground plane: the on-chip
* return, the ground bonds and the package. The default assumes four ground bonds in
* parallel to the package's exposed pad, with their mutual coupling. Like Lg and Ld it
* is the coil model of this folder, a Q of 10 at 2.44 GHz with a top-metal TC.
* Lg is re-centred for the pad, diode and shunt capacitance at ant.
XLg rf lg coil l=6.2n
XLs src vss coil l={ls}
XLd vdd drain coil l=5.5n

* MIXER QUAD AND ITS BIAS
Xmixer mix vlo vcm vss mixer_quad
Vlo vlo vss 1.2
Vcm vcm vss 0.3
.ends rf_loads
