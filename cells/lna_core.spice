.subckt lna_core rf lg src drain mix c0 c1 c2 c3 c4 c0b c1b c2b c3b c4b en en_b ibias vdd vss

* INPUT DEVICE
xm1 cas gate src vss sky130_fd_pr__nfet_01v8 w=312.5 l=0.15 nf=125 as=90.62 ad=90.62 ps=697.5 pd=697.5   ; 125 fingers of 2.5 um, 4.4 mA at tt
xcex gate src sky130_fd_pr__cap_mim_m3_1 w=13.2 l=13.2      ; Cex 0.35 pF
xcdc lg gate sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7       ; Cdc 3 pF

* REFERENCE MIRROR
* ibias is copied once into ycmp, where it meets a fifth of the replica current. Each
* NMOS is a self-cascode, a low-Vt upper device over an L 3 lower one, so the copy
* holds while ycmp moves with vdd. No node of the chain needs more than one VGS of
* headroom below vdd.
xmin ibias ibias nmid vss sky130_fd_pr__nfet_01v8_lvt w=48 l=1 nf=6 as=13.92 ad=13.92 ps=99.48 pd=99.48   ; W/L 48, upper
xminb nmid ibias vss vss sky130_fd_pr__nfet_01v8 w=12 l=3 nf=3 as=3.48 ad=3.48 ps=25.74 pd=25.74   ; W/L 4, lower
xmfold ycmp ibias fmid vss sky130_fd_pr__nfet_01v8_lvt w=48 l=1 nf=6 as=13.92 ad=13.92 ps=99.48 pd=99.48
xmfoldb fmid ibias vss vss sky130_fd_pr__nfet_01v8 w=12 l=3 nf=3 as=3.48 ad=3.48 ps=25.74 pd=25.74

* REPLICA MIRROR
* Five diode units carry the replica current and xprc copies one of them into ycmp.
* rdrain and ycmp both sit one low-Vt VSG below vdd at the same current density, so
* xprc and its diode see the same source-drain voltage at every supply.
xprd1 rdrain rdrain vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 nf=4 as=6.96 ad=6.96 ps=50.32 pd=50.32   ; one unit, ibias
xprd2 rdrain rdrain vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 nf=4 as=6.96 ad=6.96 ps=50.32 pd=50.32
xprd3 rdrain rdrain vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 nf=4 as=6.96 ad=6.96 ps=50.32 pd=50.32
xprd4 rdrain rdrain vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 nf=4 as=6.96 ad=6.96 ps=50.32 pd=50.32
xprd5 rdrain rdrain vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 nf=4 as=6.96 ad=6.96 ps=50.32 pd=50.32
xprc ycmp rdrain vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 nf=4 as=6.96 ad=6.96 ps=50.32 pd=50.32

* GATE BIAS
* xpu charges Cdc, Cex and Cgs from vdd, driven by ycmp, so the gate does not slew on
* ibias. It carries the sink's current, one finger of M1, so it runs at the density of
* the diode units and holds ycmp at rdrain's level. The replica drain stays on a vdd
* referred node, as M1's cascodes do.
xmrep rcas gbias vss vss sky130_fd_pr__nfet_01v8 w=12.5 l=0.15 nf=5 as=3.625 ad=3.625 ps=27.9 pd=27.9   ; five fingers of M1
xmrepc rdrain vdd rcas vss sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 nf=3 as=2.175 ad=2.175 ps=16.74 pd=16.74   ; holds rcas near cas
xpu gbias ycmp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 nf=4 as=6.96 ad=6.96 ps=50.32 pd=50.32
xmsink gbias gbias vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 as=0.725 ad=0.725 ps=5.58 pd=5.58   ; one finger of M1, also keeps gbias a low impedance for the loop
xrg gbias gate vss sky130_fd_pr__res_high_po_0p35 l=1.5    ; 2.5 kohm, its RC sets the tail of the gate settling

* DISABLE
* With en low ycmp is held at vdd, so xpu is off, and gbias is pulled down with M1's
* gate behind Rg. Left floating, the gate kept 0.4 V for tens of us. en_b comes from the
* assembly's inverter: an inverter here sat between the rails with the drain's swing coupled
* onto its output through xoffg, 0.4 mV over 1.98 V at ff_hot.
xoffy ycmp en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xoffg gbias en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* FIXED CASCODE, 24 UNITS
xmfix drain vdd cas vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=24 as=17.4 ad=17.4 ps=133.92 pd=133.92

* STEERING PAIRS
xml0 drain c0 cas vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 as=0.725 ad=0.725 ps=5.58 pd=5.58
xmd0 vdd c0b cas vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 as=0.725 ad=0.725 ps=5.58 pd=5.58
xml1 drain c1 cas vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 as=1.45 ad=1.45 ps=11.16 pd=11.16
xmd1 vdd c1b cas vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 as=1.45 ad=1.45 ps=11.16 pd=11.16
xml2 drain c2 cas vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4 as=2.9 ad=2.9 ps=22.32 pd=22.32
xmd2 vdd c2b cas vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4 as=2.9 ad=2.9 ps=22.32 pd=22.32
xml3 drain c3 cas vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=8 as=5.8 ad=5.8 ps=44.64 pd=44.64
xmd3 vdd c3b cas vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=8 as=5.8 ad=5.8 ps=44.64 pd=44.64
xml4 drain c4 cas vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=16 as=11.6 ad=11.6 ps=89.28 pd=89.28
xmd4 vdd c4b cas vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=16 as=11.6 ad=11.6 ps=89.28 pd=89.28

* GATE DECOUPLING
* 1 pF holds each steering gate near AC ground against the buffer's output
* resistance. At 0.2 pF the noise of the gate drivers was about 4% of F - 1.
xdc0 c0 vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xdc1 c1 vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xdc2 c2 vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xdc3 c3 vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xdc4 c4 vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xdc0b c0b vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xdc1b c1b vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xdc2b c2b vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xdc3b c3b vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xdc4b c4b vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* LOAD AND OUTPUT
* The load is n+ diffusion, whose +1400 ppm/C is the steepest positive law among the kit's
* resistors. With Ld tuning the drain near 2.44 GHz the load sets most of the drain
* conductance, so the gain rises hot against the input loss and Ld's falling Q.
xrl1 drain vdd vss sky130_fd_pr__res_generic_nd w=6 l=7    ; 141 ohm
xcout drain mix sky130_fd_pr__cap_mim_m3_1 w=50 l=50      ; Cout 5 pF
.ends lna_core
