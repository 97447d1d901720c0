.subckt envelope_detectors cal mix det_a det_b nbias det_en vdd vss

* ENABLE
xenp det_en_b det_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xenn det_en_b det_en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58

* GATE BIAS DIVIDER
* The divider stays on with det_en low, so the gates never move and det_en does not kick mix or cal
* through the coupling caps. It draws about 0.36 uA. Its 5 Mohm against the coupling caps gives a
* time constant near 10 us, so vdd must be up for about 50 us before the first calibration.
xdiv0 vdd gbias vss sky130_fd_pr__res_high_po_0p35 l=500    ; 0.5 Mohm each
xdiv1 gbias div1 vss sky130_fd_pr__res_high_po_0p35 l=500
xdiv2 div1 div2 vss sky130_fd_pr__res_high_po_0p35 l=500
xdiv3 div2 div3 vss sky130_fd_pr__res_high_po_0p35 l=500
xdiv4 div3 div4 vss sky130_fd_pr__res_high_po_0p35 l=500
xdiv5 div4 div5 vss sky130_fd_pr__res_high_po_0p35 l=500
xdiv6 div5 div6 vss sky130_fd_pr__res_high_po_0p35 l=500
xdiv7 div6 div7 vss sky130_fd_pr__res_high_po_0p35 l=500
xdiv8 div7 div8 vss sky130_fd_pr__res_high_po_0p35 l=500
xdiv9 div8 vss vss sky130_fd_pr__res_high_po_0p35 l=500
xcbias gbias vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* REST LEVEL REPLICA
* With det_en low each follower has its drain shorted to its source and its source held at hold_rest.
* The replica runs near the follower current density, which puts hold_rest where the follower gate
* capacitance with zero drain-source voltage equals its value when biased. Detector B then loads mix
* the same way on and off. The replica width was tuned against .ac runs at tt, ss_cold and ff_hot.
xrep vdd gbias hold_rest hold_rest sky130_fd_pr__nfet_01v8 w=3 l=1 as=0.87 ad=0.87 ps=6.58 pd=6.58
xrept1 hold_rest nbias rep1 vss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58    ; 0.21 uA
xrept2 rep1 nbias rep2 vss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrept3 rep2 nbias rep3 vss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrept4 rep3 nbias rep4 vss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrept5 rep4 nbias rep5 vss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrept6 rep5 nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58

* DETECTOR A
* The drain cap goes to the hold node, not to vss. It keeps the drain at AC ground in both states,
* and the charge it holds stays between drain and hold when det_en falls.
* The small cap to det_en_b cancels part of the gate charge that the follower releases on enable.
xcina cal gate_a sky130_fd_pr__cap_mim_m3_1 w=70 l=70    ; 10 pF
xrisoa gbias gate_a vss sky130_fd_pr__res_high_po_0p35 l=100    ; 100 kohm
xcompa gate_a det_en_b sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xhdra drain_a det_en_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
xshta drain_a det_en hold_a vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcdra drain_a hold_a sky130_fd_pr__cap_mim_m3_1 w=16 l=16    ; 0.5 pF
xfola drain_a gate_a hold_a hold_a sky130_fd_pr__nfet_01v8 w=120 l=1 nf=12 as=34.8 ad=34.8 ps=247 pd=247    ; W*L 120, isolated p-well
xclpa hold_a det_en hold_rest vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xholda hold_a vss sky130_fd_pr__cap_mim_m3_1 w=44 l=44    ; 4 pF
xtswa hold_a det_en tail_a0 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 as=2.32 ad=2.32 ps=17.16 pd=17.16
xtaila1 tail_a0 nbias tail_a1 vss sky130_fd_pr__nfet_01v8 w=36 l=2 nf=9 as=10.44 ad=10.44 ps=77.22 pd=77.22    ; 7.5 uA, W*L 432 in all
xtaila2 tail_a1 nbias tail_a2 vss sky130_fd_pr__nfet_01v8 w=36 l=2 nf=9 as=10.44 ad=10.44 ps=77.22 pd=77.22
xtaila3 tail_a2 nbias tail_a3 vss sky130_fd_pr__nfet_01v8 w=36 l=2 nf=9 as=10.44 ad=10.44 ps=77.22 pd=77.22
xtaila4 tail_a3 nbias tail_a4 vss sky130_fd_pr__nfet_01v8 w=36 l=2 nf=9 as=10.44 ad=10.44 ps=77.22 pd=77.22
xtaila5 tail_a4 nbias tail_a5 vss sky130_fd_pr__nfet_01v8 w=36 l=2 nf=9 as=10.44 ad=10.44 ps=77.22 pd=77.22
xtaila6 tail_a5 nbias vss vss sky130_fd_pr__nfet_01v8 w=36 l=2 nf=9 as=10.44 ad=10.44 ps=77.22 pd=77.22
xrfilta hold_a det_a vss sky130_fd_pr__res_high_po_0p35 l=8    ; 8 kohm
xcfilta det_a vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22    ; 1 pF

* DETECTOR B
xcinb mix gate_b sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xrisob gbias gate_b vss sky130_fd_pr__res_high_po_0p35 l=100
xcompb gate_b det_en_b sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xhdrb drain_b det_en_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
xshtb drain_b det_en hold_b vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcdrb drain_b hold_b sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xfolb drain_b gate_b hold_b hold_b sky130_fd_pr__nfet_01v8 w=120 l=1 nf=12 as=34.8 ad=34.8 ps=247 pd=247
xclpb hold_b det_en hold_rest vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xholdb hold_b vss sky130_fd_pr__cap_mim_m3_1 w=44 l=44
xtswb hold_b det_en tail_b0 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 as=2.32 ad=2.32 ps=17.16 pd=17.16
xtailb1 tail_b0 nbias tail_b1 vss sky130_fd_pr__nfet_01v8 w=36 l=2 nf=9 as=10.44 ad=10.44 ps=77.22 pd=77.22
xtailb2 tail_b1 nbias tail_b2 vss sky130_fd_pr__nfet_01v8 w=36 l=2 nf=9 as=10.44 ad=10.44 ps=77.22 pd=77.22
xtailb3 tail_b2 nbias tail_b3 vss sky130_fd_pr__nfet_01v8 w=36 l=2 nf=9 as=10.44 ad=10.44 ps=77.22 pd=77.22
xtailb4 tail_b3 nbias tail_b4 vss sky130_fd_pr__nfet_01v8 w=36 l=2 nf=9 as=10.44 ad=10.44 ps=77.22 pd=77.22
xtailb5 tail_b4 nbias tail_b5 vss sky130_fd_pr__nfet_01v8 w=36 l=2 nf=9 as=10.44 ad=10.44 ps=77.22 pd=77.22
xtailb6 tail_b5 nbias vss vss sky130_fd_pr__nfet_01v8 w=36 l=2 nf=9 as=10.44 ad=10.44 ps=77.22 pd=77.22
xrfiltb hold_b det_b vss sky130_fd_pr__res_high_po_0p35 l=8
xcfiltb det_b vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

.ends envelope_detectors
