.subckt antenna_switch ant pad_out rf sel_ant sel_cal vss

* SERIES SWITCHES
xsant ant sel_ant rf vss sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=20 as=58 ad=58 ps=411.6 pd=411.6   ; 200 um, Ron near 3.9 ohm
xscal pad_out sel_cal rf vss sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=20 as=58 ad=58 ps=411.6 pd=411.6

* SHUNT SWITCHES
xhant ant sel_cal vss vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=5 as=14.5 ad=14.5 ps=102.9 pd=102.9    ; 50 um
xhcal pad_out sel_ant vss vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=5 as=14.5 ad=14.5 ps=102.9 pd=102.9
.ends antenna_switch
