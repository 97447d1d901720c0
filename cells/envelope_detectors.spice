* Twin body-tied source-follower envelope detectors for the gain calibration.

.subckt envelope_detectors cal mix det_a det_b nbias det_en vdd vss

* GATE BIAS DIVIDER
* The tap sits at 0.9 vdd so the outputs track the supply and stay near 0.9 V at 1.62 V and -40 C.
* The switch is at the top: with det_en low the gates rest at vss, so enabling charges the hold
* caps through the followers, which is fast. Resting at vdd left the holds 0.35 V high, and the
* 7.5 uA tails took more than the 480 ns before the first strobe to pull them down.
xenp det_en_b det_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xenn det_en_b det_en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.15 ad=0.15 ps=1.58 pd=1.58
xdivsw divider_top det_en_b vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.5 nf=6 as=5.8 ad=4.35 ps=1.16 pd=0.87
xrtop divider_top gbias vss sky130_fd_pr__res_high_po_0p35 l=2
xrbot gbias vss vss sky130_fd_pr__res_high_po_0p35 l=28
xcbias gbias vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* DETECTOR A
* The tail is six devices in series so that its area, not its current, sets the mirror mismatch.
* The 8 ns output filter removes the carrier ripple that the follower gate couples onto the hold cap.
xcina cal gate_a sky130_fd_pr__cap_mim_m3_1 w=70 l=70    ; 10 pF
xrisoa gbias gate_a vss sky130_fd_pr__res_high_po_0p35 l=2
xfola vdd gate_a hold_a hold_a sky130_fd_pr__nfet_01v8 w=120 l=1 nf=12 as=20.3 ad=17.4 ps=4.06 pd=3.48    ; W*L 120, isolated p-well
xholda hold_a vss sky130_fd_pr__cap_mim_m3_1 w=44 l=44    ; 4 pF
xtaila1 hold_a nbias tail_a1 vss sky130_fd_pr__nfet_01v8 w=36 l=2 nf=9 as=13.05 ad=10.44 ps=2.9 pd=2.32    ; 7.5 uA, W*L 432 in all
xtaila2 tail_a1 nbias tail_a2 vss sky130_fd_pr__nfet_01v8 w=36 l=2 nf=9 as=13.05 ad=10.44 ps=2.9 pd=2.32
xtaila3 tail_a2 nbias tail_a3 vss sky130_fd_pr__nfet_01v8 w=36 l=2 nf=9 as=13.05 ad=10.44 ps=2.9 pd=2.32
xtaila4 tail_a3 nbias tail_a4 vss sky130_fd_pr__nfet_01v8 w=36 l=2 nf=9 as=13.05 ad=10.44 ps=2.9 pd=2.32
xtaila5 tail_a4 nbias tail_a5 vss sky130_fd_pr__nfet_01v8 w=36 l=2 nf=9 as=13.05 ad=10.44 ps=2.9 pd=2.32
xtaila6 tail_a5 nbias tail_foot vss sky130_fd_pr__nfet_01v8 w=36 l=2 nf=9 as=13.05 ad=10.44 ps=2.9 pd=2.32
xrfilta hold_a det_a vss sky130_fd_pr__res_high_po_0p35 l=8    ; 8 kohm
xcfilta det_a vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22    ; 1 pF

* DETECTOR B
xcinb mix gate_b sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xrisob gbias gate_b vss sky130_fd_pr__res_high_po_0p35 l=2
xfolb vdd gate_b hold_b hold_b sky130_fd_pr__nfet_01v8 w=120 l=1 nf=12 as=20.3 ad=17.4 ps=4.06 pd=3.48
xholdb hold_b vss sky130_fd_pr__cap_mim_m3_1 w=44 l=44
xtailb1 hold_b nbias tail_b1 vss sky130_fd_pr__nfet_01v8 w=36 l=2 nf=9 as=13.05 ad=10.44 ps=2.9 pd=2.32
xtailb2 tail_b1 nbias tail_b2 vss sky130_fd_pr__nfet_01v8 w=36 l=2 nf=9 as=13.05 ad=10.44 ps=2.9 pd=2.32
xtailb3 tail_b2 nbias tail_b3 vss sky130_fd_pr__nfet_01v8 w=36 l=2 nf=9 as=13.05 ad=10.44 ps=2.9 pd=2.32
xtailb4 tail_b3 nbias tail_b4 vss sky130_fd_pr__nfet_01v8 w=36 l=2 nf=9 as=13.05 ad=10.44 ps=2.9 pd=2.32
xtailb5 tail_b4 nbias tail_b5 vss sky130_fd_pr__nfet_01v8 w=36 l=2 nf=9 as=13.05 ad=10.44 ps=2.9 pd=2.32
xtailb6 tail_b5 nbias tail_foot vss sky130_fd_pr__nfet_01v8 w=36 l=2 nf=9 as=13.05 ad=10.44 ps=2.9 pd=2.32
xrfiltb hold_b det_b vss sky130_fd_pr__res_high_po_0p35 l=8
xcfiltb det_b vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* TAIL ENABLE
xtailsw tail_foot det_en vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 as=1.74 ad=1.16 ps=0.58 pd=0.58

.ends envelope_detectors
