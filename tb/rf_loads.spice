.subckt rf_loads rf lg src drain mix vdd vss

* COILS
* Ld sits below resonance with the drain and detector load on purpose, which
* brings the gain at code 16 near 12 dB without adding load conductance.
XLg rf lg coil l=7.9n
XLs src vss coil l=0.4n
XLd vdd drain coil l=4.5n

* MIXER QUAD AND ITS BIAS
Xmixer mix vlo vcm vss mixer_quad
Vlo vlo vss 1.2
Vcm vcm vss 0.3
.ends rf_loads
