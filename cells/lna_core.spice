.subckt lna_core rf lg src drain mix c0 c1 c2 c3 c4 c0b c1b c2b c3b c4b ibias vdd vss

* INPUT DEVICE
xm1 cas gate src vss sky130_fd_pr__nfet_01v8 w=210 l=0.15 nf=84 as=60.9 ad=60.9 ps=468.7 pd=468.7   ; 84 fingers of 2.5 um
xcex gate src sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7      ; Cex 0.5 pF
xcdc lg gate sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7       ; Cdc 3 pF

* GATE BIAS
* The follower supplies the charge for Cdc, Cex and Cgs from vdd, because ibias
* alone would slew the gate for about 60 ns. Its body is tied to its source in
* an isolated p-well to keep ibias low enough for the reference at 1.62 V.
xmrep rcas gbias vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 as=0.725 ad=0.725 ps=5.58 pd=5.58   ; one finger of M1
xmrepc ibias vdd rcas vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 nf=1 as=0.377 ad=0.377 ps=3.18 pd=3.18   ; cascode current density
xmfol vdd ibias gbias gbias sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=16 as=23.2 ad=23.2 ps=169.28 pd=169.28
xmsink gbias gbias vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 as=0.725 ad=0.725 ps=5.58 pd=5.58  ; follower load, one finger
xrg gbias gate vss sky130_fd_pr__res_high_po_0p35 l=3.05    ; 4 kohm

* FIXED CASCODE, 24 UNITS
xmfix drain vdd cas vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=24 as=13.92 ad=13.92 ps=109.92 pd=109.92

* STEERING PAIRS
xml0 drain c0 cas vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmd0 vdd c0b cas vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xml1 drain c1 cas vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 as=1.16 ad=1.16 ps=9.16 pd=9.16
xmd1 vdd c1b cas vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 as=1.16 ad=1.16 ps=9.16 pd=9.16
xml2 drain c2 cas vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 as=2.32 ad=2.32 ps=18.32 pd=18.32
xmd2 vdd c2b cas vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 as=2.32 ad=2.32 ps=18.32 pd=18.32
xml3 drain c3 cas vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=8 as=4.64 ad=4.64 ps=36.64 pd=36.64
xmd3 vdd c3b cas vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=8 as=4.64 ad=4.64 ps=36.64 pd=36.64
xml4 drain c4 cas vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=16 as=9.28 ad=9.28 ps=73.28 pd=73.28
xmd4 vdd c4b cas vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=16 as=9.28 ad=9.28 ps=73.28 pd=73.28

* GATE DECOUPLING
xdc0 c0 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10   ; 0.2 pF each
xdc1 c1 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xdc2 c2 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xdc3 c3 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xdc4 c4 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xdc0b c0b vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xdc1b c1b vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xdc2b c2b vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xdc3b c3b vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xdc4b c4b vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* LOAD AND OUTPUT
xrl1 drain vdd vss sky130_fd_pr__res_high_po_5p73 l=6     ; 413 ohm
xcout drain mix sky130_fd_pr__cap_mim_m3_1 w=50 l=50      ; Cout 5 pF
.ends lna_core
