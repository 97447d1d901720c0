.subckt cal_pad cal pad_out vdd vss

* Detector A reads cal, so the LNA sees the series and output arms alone as the pad's
* source, against the antenna's 50 ohm. They are n+ diffusion because its corner spread
* (+/-7%) is half that of res_high_po with its heads (+/-16%), and that spread moves the
* calibrated gain at every corner. The input shunt sets only the port's match and stays poly.

* INPUT SHUNT, 83.5 OHM
* Leg lengths include both heads (about 73 ohm a leg at 5.73 um in the kit).
xsi1 cal vss vss sky130_fd_pr__res_high_po_5p73 l=3.14
xsi2 cal vss vss sky130_fd_pr__res_high_po_5p73 l=3.14
xsi3 cal vss vss sky130_fd_pr__res_high_po_5p73 l=3.14

* SERIES AND OUTPUT SHUNT
* About 100 ohm each: a 50 ohm source at pad_out behind 0.03 dB more than the 12 dB ratio,
* which centres the four corners' gain at balance (note on the calibration pad in n+ diffusion).
xse cal pad_out vss sky130_fd_pr__res_generic_nd w=6 l=5.03
xso pad_out vss vss sky130_fd_pr__res_generic_nd w=6 l=5.05

* ESD DIODES
* The same pair as at ant, 10 by 4 um each, about 75 fF at cal. Detector A reads cal itself, so
* their capacitance moves the tone at both detectors alike.
xdn vss cal sky130_fd_pr__diode_pw2nd_05v5 area=40 perim=28
xdp cal vdd sky130_fd_pr__diode_pd2nw_05v5 area=40 perim=28
.ends cal_pad
