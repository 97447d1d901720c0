.subckt mixer_quad rf vlo vcm vss

* SWITCHES
* rf and rfb form the differential RF side. rfb is held at AC ground, so the
* single-ended LNA output sees both switch pairs in series through the IF ports.
xm1 rf lop ifp vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 as=2.9 ad=2.9 ps=20.58 pd=20.58
xm2 rf lon ifn vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 as=2.9 ad=2.9 ps=20.58 pd=20.58
xm3 rfb lon ifp vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 as=2.9 ad=2.9 ps=20.58 pd=20.58
xm4 rfb lop ifn vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 as=2.9 ad=2.9 ps=20.58 pd=20.58

* LO GATE BIAS
xrlop vlo lop vss sky130_fd_pr__res_high_po_0p35 l=9.1     ; 10 kohm
xrlon vlo lon vss sky130_fd_pr__res_high_po_0p35 l=9.1
xclop lop vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2    ; 1 pF
xclon lon vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* COMMON-MODE BIAS
xrrf vcm rf vss sky130_fd_pr__res_high_po_0p35 l=19.1     ; 20 kohm
xrrfb vcm rfb vss sky130_fd_pr__res_high_po_0p35 l=19.1
xrifp vcm ifp vss sky130_fd_pr__res_high_po_0p35 l=19.1
xrifn vcm ifn vss sky130_fd_pr__res_high_po_0p35 l=19.1
xcrfb rfb vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50        ; 5 pF AC ground

* IF LOADS
xcifp ifp vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7    ; 0.5 pF
xcifn ifn vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
.ends mixer_quad
