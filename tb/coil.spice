.subckt coil a b l=1n
r1 a mid r={2*3.14159265*2.44e9*l/10} tc1=3.5e-3  ; top-metal TC, so Q falls hot
l1 mid b {l}
.ends coil
