.subckt rf_loads rf lg src drain mix vdd vss

* COILS
XLg rf lg coil l=8.8n
XLs src vss coil l=0.4n
XLd vdd drain coil l=5.5n

* MIXER QUAD AND ITS BIAS
Xmixer mix vlo vcm vss mixer_quad
Vlo vlo vss 1.2
Vcm vcm vss 0.3
.ends rf_loads
