.subckt ptat_reference en ibias nbias pbias vdd vss

* ENABLE INVERTER
xinvp en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xinvn en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58

* CORE PMOS MIRROR
xpa1 ngate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 as=1.74 ad=1.74 ps=12.58 pd=12.58   ; unit, 5 uA
xpa2 ngate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 as=1.74 ad=1.74 ps=12.58 pd=12.58
xpb1 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 as=1.74 ad=1.74 ps=12.58 pd=12.58
xpb2 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 as=1.74 ad=1.74 ps=12.58 pd=12.58

* CORE NMOS PAIR
xna ngate ngate vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=8 as=11.6 ad=11.6 ps=84.64 pd=84.64   ; W/L 80, weak inversion at 10 uA
xnb1 pgate ngate nsrc vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=8 as=11.6 ad=11.6 ps=84.64 pd=84.64   ; K = 8
xnb2 pgate ngate nsrc vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=8 as=11.6 ad=11.6 ps=84.64 pd=84.64
xnb3 pgate ngate nsrc vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=8 as=11.6 ad=11.6 ps=84.64 pd=84.64
xnb4 pgate ngate nsrc vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=8 as=11.6 ad=11.6 ps=84.64 pd=84.64
xnb5 pgate ngate nsrc vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=8 as=11.6 ad=11.6 ps=84.64 pd=84.64
xnb6 pgate ngate nsrc vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=8 as=11.6 ad=11.6 ps=84.64 pd=84.64
xnb7 pgate ngate nsrc vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=8 as=11.6 ad=11.6 ps=84.64 pd=84.64
xnb8 pgate ngate nsrc vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=8 as=11.6 ad=11.6 ps=84.64 pd=84.64
xres nsrc vss vss sky130_fd_pr__res_high_po_1p41 l=36   ; 8.6 kohm

* START-UP
* Keep the pull-up at L 8 or less. The pfet_01v8 W 0.42 L 20 bin fails the
* BSIM4 parameter check at ss and -40 C, and a long gate couples the en_b
* edge into kick and delays the start.
xpullup kick en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42   ; about 1 uA
xsense kick ngate vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=4 as=5.8 ad=5.8 ps=42.32 pd=42.32   ; half of xna
xkickoff kick en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xstart pgate kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58   ; start-up device, drain on pgate

* DISABLE CLAMPS
xclamp_pgate pgate en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xclamp_ngate ngate en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xclamp_pbias pbias en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xclamp_nbias nbias en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* IBIAS OUTPUT
xout1 ibias pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11.2 l=2 nf=2 as=3.248 ad=3.248 ps=23.56 pd=23.56   ; L 2 for output resistance, 35 uA
xout2 ibias pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11.2 l=2 nf=2 as=3.248 ad=3.248 ps=23.56 pd=23.56
xout3 ibias pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11.2 l=2 nf=2 as=3.248 ad=3.248 ps=23.56 pd=23.56
xout4 ibias pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11.2 l=2 nf=2 as=3.248 ad=3.248 ps=23.56 pd=23.56
xout5 ibias pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11.2 l=2 nf=2 as=3.248 ad=3.248 ps=23.56 pd=23.56
xout6 ibias pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11.2 l=2 nf=2 as=3.248 ad=3.248 ps=23.56 pd=23.56
xout7 ibias pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11.2 l=2 nf=2 as=3.248 ad=3.248 ps=23.56 pd=23.56
xout8 ibias pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11.2 l=2 nf=2 as=3.248 ad=3.248 ps=23.56 pd=23.56
xout9 ibias pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11.2 l=2 nf=2 as=3.248 ad=3.248 ps=23.56 pd=23.56

* NBIAS
* Three units feed three diodes at 2.5 uA per square, so the tail mirrors keep their ratio. The
* 15 uA slews the tail gates of both detectors and the preamplifier (about 7 pF) in about 250 ns.
* More units load pgate and slow the core start past 150 ns at ss_hot.
xnfeed1 nbias pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 as=1.74 ad=1.74 ps=12.58 pd=12.58   ; 5 uA each
xnfeed2 nbias pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 as=1.74 ad=1.74 ps=12.58 pd=12.58
xnfeed3 nbias pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 as=1.74 ad=1.74 ps=12.58 pd=12.58
xndiode1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xndiode2 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xndiode3 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58

* PBIAS
xpfeed pbias ngate vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=4 as=5.8 ad=5.8 ps=42.32 pd=42.32   ; 5 uA
xpdiode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xpcap pbias vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10   ; 0.2 pF

.ends ptat_reference
