.subckt rf_loads rf lg src drain mix vdd vss

* COILS
* Ld tunes the drain near 2.44 GHz, so the diffusion load in lna_core sets its
* conductance and the temperature law of the gain.
XLg rf lg coil l=6.2n
XLs src vss coil l=0.4n
XLd vdd drain coil l=5.5n

* MIXER QUAD AND ITS BIAS
Xmixer mix vlo vcm vss mixer_quad
Vlo vlo vss 1.2
Vcm vcm vss 0.3
.ends rf_loads
