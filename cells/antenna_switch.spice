.subckt antenna_switch ant pad_out rf sel_ant sel_cal vdd vss

* The series gates are fed through resistors, and the gate of the series switch that is off is
* held at vss by a small switch of its own. A gate that a select driver holds through a few hundred
* ohm couples drain to source through Cgd and Cgs, and that path alone held ant to rf at 37 dB in
* calibration mode. The gate of the series switch that is on floats at RF, which lowers its loss.

* SERIES SWITCHES
xsant ant ga rf vss sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=20 as=58 ad=58 ps=411.6 pd=411.6    ; 200 um, Ron near 3.9 ohm
xscal pad_out gc rf vss sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=20 as=58 ad=58 ps=411.6 pd=411.6

* SHUNT SWITCHES
* 560 um, about 1.4 ohm on. About 35 fF of wiring between the series switch's strips couples
* ant to rf, and this shunt sets how much of the antenna's signal is left on ant to reach it.
* Each 100 um more costs about 0.05 dB of available loss in antenna mode.
xhant ant gha vss vss sky130_fd_pr__nfet_01v8 w=560 l=0.15 nf=56 as=162.4 ad=162.4 ps=1152.48 pd=1152.48
xhcal pad_out ghc vss vss sky130_fd_pr__nfet_01v8 w=560 l=0.15 nf=56 as=162.4 ad=162.4 ps=1152.48 pd=1152.48

* GATE SHUNTS
* 40 um, about 20 ohm on, far under the 0.4 kohm of the series gate's capacitance at 2.44 GHz
xga ga sel_cal vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 as=11.6 ad=11.6 ps=82.32 pd=82.32
xgc gc sel_ant vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 as=11.6 ad=11.6 ps=82.32 pd=82.32

* GATE FEEDS
* 21 kohm against about 0.35 pF of gate, so a series gate settles within 25 ns of its select and a
* shunt gate (about 0.9 pF) within 100 ns. The shunts are fed through them too: the antenna's
* swing on the off shunt's drain kicked the select buffer's output through Cgd, and a transient
* of the front end with a large tone at the antenna stalled there.
xrga sel_ant ga vss sky130_fd_pr__res_high_po_0p35 l=20
xrgc sel_cal gc vss sky130_fd_pr__res_high_po_0p35 l=20
xrha sel_cal gha vss sky130_fd_pr__res_high_po_0p35 l=20
xrhc sel_ant ghc vss sky130_fd_pr__res_high_po_0p35 l=20

* DC PATH AT THE ANTENNA
* 11 kohm holds ant, and rf through the arm, at vss. Its noise current is 0.45% of the 50 ohm
* source's, 0.02 dB of noise figure. The RF path bench's operating point at ff and -40 C already
* needs ngspice's transient start, and with 21 or 41 kohm here that start failed too.
xrdc ant vss vss sky130_fd_pr__res_high_po_0p35 l=10

* ESD DIODES
* A p+ diode to vdd, 10 by 4 um, 28 um of junction edge, about 20 fF at 1.8 V reverse. Toward
* vss, ant already carries the n+ drain of xhant, 92 um2 in p-well with 580 um of edge: the
* junction of diode_pw2nd_05v5 at 2.3 times the area we would have drawn. A separate
* diode_pw2nd_05v5 at ant stalled the calibration bench's stepped-tone transient at ss_cold each
* time ant swung through -0.1 V. Both paths end on the rails, and the chip's rail clamp carries
* the discharge.
xdp ant vdd sky130_fd_pr__diode_pd2nw_05v5 area=40 perim=28

* MATCHING LOAD AT PAD_OUT
* The same diode and a MIM for the assumed 150 fF bond pad, so the LNA sees the same source from
* either arm and the calibration holds for the antenna path.
xdpc pad_out vdd sky130_fd_pr__diode_pd2nw_05v5 area=40 perim=28
xcpad pad_out vss sky130_fd_pr__cap_mim_m3_1 w=8.6 l=8.6    ; 150 fF
.ends antenna_switch
