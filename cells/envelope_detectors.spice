.subckt envelope_detectors cal mix det_a det_b en nbias det_en vdd vss

* ENABLE
xenp det_en_b det_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xenn det_en_b det_en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xfep en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xfen en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58

* GATE BIAS DIVIDER
* The divider stays on with det_en low, so the gates never move and det_en does not kick mix or cal
* through the coupling caps. At 0.5 Mohm it draws about 3.6 uA, so en cuts it at both ends, and the
* keeper below holds gbias at the same ratio meanwhile. Cut at one end only, the chain would pull
* gbias to that end's rail.
xdivtop div_top en_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58   ; about 0.5 kohm, 0.1% of the chain
xdivbot div_bot en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xdiv0 div_top gbias vss sky130_fd_pr__res_high_po_0p35 l=50    ; 50 kohm each
xdiv1 gbias div1 vss sky130_fd_pr__res_high_po_0p35 l=50
xdiv2 div1 div2 vss sky130_fd_pr__res_high_po_0p35 l=50
xdiv3 div2 div3 vss sky130_fd_pr__res_high_po_0p35 l=50
xdiv4 div3 div4 vss sky130_fd_pr__res_high_po_0p35 l=50
xdiv5 div4 div5 vss sky130_fd_pr__res_high_po_0p35 l=50
xdiv6 div5 div6 vss sky130_fd_pr__res_high_po_0p35 l=50
xdiv7 div6 div7 vss sky130_fd_pr__res_high_po_0p35 l=50
xdiv8 div7 div8 vss sky130_fd_pr__res_high_po_0p35 l=50
xdiv9 div8 div_bot vss sky130_fd_pr__res_high_po_0p35 l=50

* KEEPER
* 20 Mohm at the divider's ratio, always on, so gbias and the gates stay in place with en low.
* It draws about 0.1 uA and sets the least delay from vdd to en.
xkeep0 vdd keep1 vss sky130_fd_pr__res_high_po_0p35 l=500    ; 0.5 Mohm each
xkeep1 keep1 keep2 vss sky130_fd_pr__res_high_po_0p35 l=500
xkeep2 keep2 keep3 vss sky130_fd_pr__res_high_po_0p35 l=500
xkeep3 keep3 gbias vss sky130_fd_pr__res_high_po_0p35 l=500
xkeep4 gbias keep5 vss sky130_fd_pr__res_high_po_0p35 l=500
xkeep5 keep5 keep6 vss sky130_fd_pr__res_high_po_0p35 l=500
xkeep6 keep6 keep7 vss sky130_fd_pr__res_high_po_0p35 l=500
xkeep7 keep7 keep8 vss sky130_fd_pr__res_high_po_0p35 l=500
xkeep8 keep8 keep9 vss sky130_fd_pr__res_high_po_0p35 l=500
xkeep9 keep9 keep10 vss sky130_fd_pr__res_high_po_0p35 l=500
xkeep10 keep10 keep11 vss sky130_fd_pr__res_high_po_0p35 l=500
xkeep11 keep11 keep12 vss sky130_fd_pr__res_high_po_0p35 l=500
xkeep12 keep12 keep13 vss sky130_fd_pr__res_high_po_0p35 l=500
xkeep13 keep13 keep14 vss sky130_fd_pr__res_high_po_0p35 l=500
xkeep14 keep14 keep15 vss sky130_fd_pr__res_high_po_0p35 l=500
xkeep15 keep15 keep16 vss sky130_fd_pr__res_high_po_0p35 l=500
xkeep16 keep16 keep17 vss sky130_fd_pr__res_high_po_0p35 l=500
xkeep17 keep17 keep18 vss sky130_fd_pr__res_high_po_0p35 l=500
xkeep18 keep18 keep19 vss sky130_fd_pr__res_high_po_0p35 l=500
xkeep19 keep19 keep20 vss sky130_fd_pr__res_high_po_0p35 l=500
xkeep20 keep20 keep21 vss sky130_fd_pr__res_high_po_0p35 l=500
xkeep21 keep21 keep22 vss sky130_fd_pr__res_high_po_0p35 l=500
xkeep22 keep22 keep23 vss sky130_fd_pr__res_high_po_0p35 l=500
xkeep23 keep23 keep24 vss sky130_fd_pr__res_high_po_0p35 l=500
xkeep24 keep24 keep25 vss sky130_fd_pr__res_high_po_0p35 l=500
xkeep25 keep25 keep26 vss sky130_fd_pr__res_high_po_0p35 l=500
xkeep26 keep26 keep27 vss sky130_fd_pr__res_high_po_0p35 l=500
xkeep27 keep27 keep28 vss sky130_fd_pr__res_high_po_0p35 l=500
xkeep28 keep28 keep29 vss sky130_fd_pr__res_high_po_0p35 l=500
xkeep29 keep29 keep30 vss sky130_fd_pr__res_high_po_0p35 l=500
xkeep30 keep30 keep31 vss sky130_fd_pr__res_high_po_0p35 l=500
xkeep31 keep31 keep32 vss sky130_fd_pr__res_high_po_0p35 l=500
xkeep32 keep32 keep33 vss sky130_fd_pr__res_high_po_0p35 l=500
xkeep33 keep33 keep34 vss sky130_fd_pr__res_high_po_0p35 l=500
xkeep34 keep34 keep35 vss sky130_fd_pr__res_high_po_0p35 l=500
xkeep35 keep35 keep36 vss sky130_fd_pr__res_high_po_0p35 l=500
xkeep36 keep36 keep37 vss sky130_fd_pr__res_high_po_0p35 l=500
xkeep37 keep37 keep38 vss sky130_fd_pr__res_high_po_0p35 l=500
xkeep38 keep38 keep39 vss sky130_fd_pr__res_high_po_0p35 l=500
xkeep39 keep39 vss vss sky130_fd_pr__res_high_po_0p35 l=500
xcbias gbias vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* REST LEVEL REPLICA
* With det_en low each follower has its drain shorted to its source and its source held at hold_rest.
* The replica runs near the follower current density, which puts hold_rest near the working level of
* the holds, so the follower gate-body voltage and charge barely change on enable and the holds start
* where they will settle. Its load is a 5.5 Mohm poly chain, not a mirror from nbias, so hold_rest is
* already in place while the reference is still off. Detector B then loads mix about the same way on
* and off.
xrep vdd gbias hold_rest hold_rest sky130_fd_pr__nfet_01v8 w=3 l=1 as=0.87 ad=0.87 ps=6.58 pd=6.58    ; about 0.2 uA
xrrest0 hold_rest rest1 vss sky130_fd_pr__res_high_po_0p35 l=500    ; 0.5 Mohm each
xrrest1 rest1 rest2 vss sky130_fd_pr__res_high_po_0p35 l=500
xrrest2 rest2 rest3 vss sky130_fd_pr__res_high_po_0p35 l=500
xrrest3 rest3 rest4 vss sky130_fd_pr__res_high_po_0p35 l=500
xrrest4 rest4 rest5 vss sky130_fd_pr__res_high_po_0p35 l=500
xrrest5 rest5 rest6 vss sky130_fd_pr__res_high_po_0p35 l=500
xrrest6 rest6 rest7 vss sky130_fd_pr__res_high_po_0p35 l=500
xrrest7 rest7 rest8 vss sky130_fd_pr__res_high_po_0p35 l=500
xrrest8 rest8 rest9 vss sky130_fd_pr__res_high_po_0p35 l=500
xrrest9 rest9 rest10 vss sky130_fd_pr__res_high_po_0p35 l=500
xrrest10 rest10 vss vss sky130_fd_pr__res_high_po_0p35 l=500

* DETECTOR A
* The drain cap goes to the hold node, not to vss. It keeps the drain at AC ground in both states,
* and the charge it holds stays between drain and hold when det_en falls.
* The small cap to det_en_b cancels part of the gate charge that the follower releases on enable.
xcina cal gate_a sky130_fd_pr__cap_mim_m3_1 w=70 l=70    ; 10 pF
* 20 kohm gate feeds, so the gate settles with a time constant near 0.2 us after the carrier
* shifts it on enable. With 100 kohm the shift still decayed through the calibration and read
* differently at cal and mix.
xrisoa gbias gate_a vss sky130_fd_pr__res_high_po_0p35 l=20    ; 20 kohm
xcompa gate_a det_en_b sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xhdra drain_a det_en_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
xshta drain_a det_en hold_a vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcdra drain_a hold_a sky130_fd_pr__cap_mim_m3_1 w=16 l=16    ; 0.5 pF
* W*L 120. A wider follower hangs more gate capacitance on mix and couples more carrier onto the
* hold, which lowers the conversion gain. It is drawn as two units of six fingers, each in its own
* isolated p-well, A B outside B A with the other detector's units, with a dummy finger at both
* ends of each unit.
xfola drain_a gate_a hold_a hold_a sky130_fd_pr__nfet_01v8 w=120 l=1 nf=12 as=34.8 ad=34.8 ps=247 pd=247
xclpa hold_a det_en hold_rest vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xholda hold_a vss sky130_fd_pr__cap_mim_m3_1 w=44 l=44    ; 4 pF
xtswa hold_a det_en tail_a0 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 as=2.32 ad=2.32 ps=17.16 pd=17.16
xtaila1 tail_a0 nbias tail_a1 vss sky130_fd_pr__nfet_01v8 w=36 l=2 nf=9 as=10.44 ad=10.44 ps=77.22 pd=77.22    ; 7.5 uA, W*L 432 in all
xtaila2 tail_a1 nbias tail_a2 vss sky130_fd_pr__nfet_01v8 w=36 l=2 nf=9 as=10.44 ad=10.44 ps=77.22 pd=77.22
xtaila3 tail_a2 nbias tail_a3 vss sky130_fd_pr__nfet_01v8 w=36 l=2 nf=9 as=10.44 ad=10.44 ps=77.22 pd=77.22
xtaila4 tail_a3 nbias tail_a4 vss sky130_fd_pr__nfet_01v8 w=36 l=2 nf=9 as=10.44 ad=10.44 ps=77.22 pd=77.22
xtaila5 tail_a4 nbias tail_a5 vss sky130_fd_pr__nfet_01v8 w=36 l=2 nf=9 as=10.44 ad=10.44 ps=77.22 pd=77.22
xtaila6 tail_a5 nbias vss vss sky130_fd_pr__nfet_01v8 w=36 l=2 nf=9 as=10.44 ad=10.44 ps=77.22 pd=77.22
* 2 kohm because the preamplifier gates add several pF to the filter node. With 8 kohm the filter
* alone took about 85 ns to settle and left 0.1 dB 260 ns after a fall of eight trim steps.
xrfilta hold_a filt_a vss sky130_fd_pr__res_high_po_0p35 l=2    ; 2 kohm
xcfilta filt_a vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22    ; 1 pF

* DETECTOR B
xcinb mix gate_b sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xrisob gbias gate_b vss sky130_fd_pr__res_high_po_0p35 l=20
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
xrfiltb hold_b filt_b vss sky130_fd_pr__res_high_po_0p35 l=2
xcfiltb filt_b vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* PREAMPLIFIER
* A static NMOS pair with poly loads sits between the filters and the comparator. Its gate charge
* never changes, so the StrongARM's kickback stays on det_a and det_b, whose 29 kohm loads restore
* them linearly within a few ns, and never reaches the hold nodes. The pair is cross-wired so that
* det_b rises with filt_b. Gain about 7 (10 uA a side into 29 kohm, weak inversion).
* Each side is two W*L 400 units, four in a common-centroid quad, for a share near 0.45 mV at 85 C.
xpsw ptail det_en ptail1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 as=2.32 ad=2.32 ps=17.16 pd=17.16
xptail ptail1 nbias vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=4 as=4.64 ad=4.64 ps=34.32 pd=34.32    ; 20 uA
xprea1 det_b filt_a ptail vss sky130_fd_pr__nfet_01v8 w=100 l=4 nf=10 as=29 ad=29 ps=205.8 pd=205.8
xprea2 det_b filt_a ptail vss sky130_fd_pr__nfet_01v8 w=100 l=4 nf=10 as=29 ad=29 ps=205.8 pd=205.8
xpreb1 det_a filt_b ptail vss sky130_fd_pr__nfet_01v8 w=100 l=4 nf=10 as=29 ad=29 ps=205.8 pd=205.8
xpreb2 det_a filt_b ptail vss sky130_fd_pr__nfet_01v8 w=100 l=4 nf=10 as=29 ad=29 ps=205.8 pd=205.8
xrloada vdd det_a vss sky130_fd_pr__res_high_po_1p41 l=120    ; 29 kohm, wide poly for matching
xrloadb vdd det_b vss sky130_fd_pr__res_high_po_1p41 l=120
xcouta det_a vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11    ; 0.25 pF against kickback
xcoutb det_b vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11

.ends envelope_detectors
