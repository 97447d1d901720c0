.subckt strongarm_comparator inp inn strobe decision vdd vss

* TAIL AND INPUT PAIR
xtail tail strobe vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 as=4.64 ad=4.64 ps=34.32 pd=34.32
* The detector preamplifier ahead of this pair has a gain near 6, so W*L 32 is enough and its gate
* charge (about 0.15 pC a strobe) only dents the preamplifier outputs. Fingers interleave ABBA.
xinp node_p inp tail vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=4 as=4.64 ad=4.64 ps=34.32 pd=34.32
xinn node_n inn tail vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=4 as=4.64 ad=4.64 ps=34.32 pd=34.32

* REGENERATIVE LATCH
xlatnp out_p out_n node_p vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 as=4.64 ad=4.64 ps=34.32 pd=34.32
xlatnn out_n out_p node_n vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 as=4.64 ad=4.64 ps=34.32 pd=34.32
xlatpp out_p out_n vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4 as=4.64 ad=4.64 ps=34.32 pd=34.32
xlatpn out_n out_p vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4 as=4.64 ad=4.64 ps=34.32 pd=34.32

* RESET HIGH WHILE STROBE IS LOW
xrstop out_p strobe vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xrston out_n strobe vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xrstip node_p strobe vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xrstin node_n strobe vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* SYMMETRIC OUTPUT BUFFERS
* Both StrongARM outputs see identical inverter loads. Driving the NAND latch directly gave a
* state-dependent load that favoured the previous decision by about 1 mV.
xsnsp1 sense_p out_p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsnsn1 sense_p out_p vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xsnsp2 set_b sense_p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsnsn2 set_b sense_p vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xsnsp3 sense_n out_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsnsn3 sense_n out_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xsnsp4 reset_b sense_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsnsn4 reset_b sense_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58

* NAND SET-RESET LATCH
* set_b falls when inp is above inn and sets hold_q.
xsetp hold_q set_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsetq hold_q hold_qb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsetn1 hold_q hold_qb set_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsetn2 set_mid set_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrstp hold_qb reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrstq hold_qb hold_q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrstn1 hold_qb hold_q rst_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrstn2 rst_mid reset_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* OUTPUT BUFFER
* The dummy inverter on hold_q balances the load on the two latch nodes.
xoutp decision hold_qb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xoutn decision hold_qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdump dummy_out hold_q vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xdumn dummy_out hold_q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

.ends strongarm_comparator
