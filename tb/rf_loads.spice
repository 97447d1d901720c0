.subckt rf_loads rf lg src drain mix vdd vss

* COILS
* Ld resonates the drain well above 2.44 GHz on purpose. Detuning sets the gain
* at code 16 just under 12 dB without adding load conductance, so the load noise
* referred to the input does not grow.
XLg rf lg coil l=7.5n
XLs src vss coil l=0.4n
XLd vdd drain coil l=2.75n

* MIXER QUAD AND ITS BIAS
Xmixer mix vlo vcm vss mixer_quad
Vlo vlo vss 1.2
Vcm vcm vss 0.3
.ends rf_loads
