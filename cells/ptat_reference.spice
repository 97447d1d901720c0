.subckt ptat_reference en ibias nbias pbias vdd vss

* ENABLE INVERTER
xinvp en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xinvn en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58

* CORE PMOS MIRROR
* Both sides are cascoded from pcas, so xpa and xpb see the same source-drain voltage
* at every supply. Uncascoded, xpa's drain moved with vdd and the core current with it.
xpa1 pa pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 as=1.74 ad=1.74 ps=12.58 pd=12.58   ; unit, 5 uA
xpa2 pa pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 as=1.74 ad=1.74 ps=12.58 pd=12.58
xpb1 pb pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 as=1.74 ad=1.74 ps=12.58 pd=12.58
xpb2 pb pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 as=1.74 ad=1.74 ps=12.58 pd=12.58
xpcasa ngate pcas pa vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 nf=2 as=3.48 ad=3.48 ps=25.16 pd=25.16   ; twice the W/L of the pair of units
xpcasb pgate pcas pb vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 nf=2 as=3.48 ad=3.48 ps=25.16 pd=25.16

* CORE NMOS PAIR
* xncas holds the drains of the K devices near 0.25 V. At L 0.5 their DIBL
* raised the core current 6% from 1.62 to 1.98 V with the drains on pgate.
xna ngate ngate vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=8 as=11.6 ad=11.6 ps=84.64 pd=84.64   ; W/L 80, weak inversion at 10 uA
xnb1 nd ngate nsrc vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=8 as=11.6 ad=11.6 ps=84.64 pd=84.64   ; K = 8
xnb2 nd ngate nsrc vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=8 as=11.6 ad=11.6 ps=84.64 pd=84.64
xnb3 nd ngate nsrc vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=8 as=11.6 ad=11.6 ps=84.64 pd=84.64
xnb4 nd ngate nsrc vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=8 as=11.6 ad=11.6 ps=84.64 pd=84.64
xnb5 nd ngate nsrc vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=8 as=11.6 ad=11.6 ps=84.64 pd=84.64
xnb6 nd ngate nsrc vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=8 as=11.6 ad=11.6 ps=84.64 pd=84.64
xnb7 nd ngate nsrc vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=8 as=11.6 ad=11.6 ps=84.64 pd=84.64
xnb8 nd ngate nsrc vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=8 as=11.6 ad=11.6 ps=84.64 pd=84.64
xncas pgate ncas nd vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=4 as=5.8 ad=5.8 ps=42.32 pd=42.32
xres nsrc vss vss sky130_fd_pr__res_high_po_1p41 l=29.8   ; 7.1 kohm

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
xclamp_ibias ibias en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* pcas parks at vdd, so the output cascode stands off in series with the leaking
* output units. At vss it conducted, and their leakage reached ibias.
xclamp_pcas pcas en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* CASCODE BIAS
* pcas must be low while the core starts. The diode alone lifts it before ngate
* rises, and the PMOS cascodes then hold the core off for about 2 us, so
* xpcstart pulls pcas down for as long as kick is high.
* The pcas feed is cascoded from nbias and the ncas feed is at L 2, so ncas and pcas
* keep their place as vdd moves. At L 0.5 and 1 without the cascode, the feed currents
* rose 10% and 4% from 1.62 to 1.98 V at ff_hot, and ibias 1.07%. A cascode on the ncas
* feed as well made the operating point need true gmin stepping.
xcfeed ncas pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2 as=3.48 ad=3.48 ps=24.58 pd=24.58   ; 5 uA
xcdiode ncas ncas vss vss sky130_fd_pr__nfet_01v8 w=2 l=3 as=0.58 ad=0.58 ps=4.58 pd=4.58   ; nd 0.22 V at ss_cold to 0.33 V at ff_hot
xpcf pcf ngate vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=4 as=5.8 ad=5.8 ps=42.32 pd=42.32   ; 5 uA, half of xna
xpcfc pcas nbias pcf vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 as=2.9 ad=2.9 ps=21.16 pd=21.16
xpcd pcas pcas pcs vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58   ; 0.34 to 0.6 V across the mirror units
xpcsw pcs en_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58   ; opens the diode with en low, so its clamp draws nothing
xpcstart pcas kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42   ; minimum size, to load kick as little as possible

* IBIAS OUTPUT
* The units share the core units' L, so the ratio keeps the core's temperature
* law at every corner. The cascode gives the output resistance.
xout1 pout pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.7 l=1 as=1.363 ad=1.363 ps=9.98 pd=9.98   ; 4 uA each
xout2 pout pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.7 l=1 as=1.363 ad=1.363 ps=9.98 pd=9.98
xout3 pout pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.7 l=1 as=1.363 ad=1.363 ps=9.98 pd=9.98
xout4 pout pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.7 l=1 as=1.363 ad=1.363 ps=9.98 pd=9.98
xout5 pout pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.7 l=1 as=1.363 ad=1.363 ps=9.98 pd=9.98
xout6 pout pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.7 l=1 as=1.363 ad=1.363 ps=9.98 pd=9.98
xout7 pout pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.7 l=1 as=1.363 ad=1.363 ps=9.98 pd=9.98
xout8 pout pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.7 l=1 as=1.363 ad=1.363 ps=9.98 pd=9.98
xout9 pout pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.7 l=1 as=1.363 ad=1.363 ps=9.98 pd=9.98
xocas ibias pcas pout vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=0.5 nf=10 as=14.5 ad=14.5 ps=105 pd=105   ; W/L 100, at the current density of xpcasb
* NBIAS
* Three units feed three diodes at 2.5 uA per square, so the tail mirrors keep their ratio. The
* 15 uA slews the tail gates of both detectors and the preamplifier (about 7 pF) in about 250 ns.
* More units load pgate and slow the core start.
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
