.subckt cal_pad cal pad_out vss

* Leg lengths include both heads (about 73 ohm a leg at 5.73 um in the kit).

* INPUT SHUNT, 83.5 OHM
xsi1 cal vss vss sky130_fd_pr__res_high_po_5p73 l=3.14
xsi2 cal vss vss sky130_fd_pr__res_high_po_5p73 l=3.14
xsi3 cal vss vss sky130_fd_pr__res_high_po_5p73 l=3.14

* SERIES, 93.3 OHM
xse1 cal pad_out vss sky130_fd_pr__res_high_po_5p73 l=3.66
xse2 cal pad_out vss sky130_fd_pr__res_high_po_5p73 l=3.66
xse3 cal pad_out vss sky130_fd_pr__res_high_po_5p73 l=3.66

* OUTPUT SHUNT, 83.5 OHM
xso1 pad_out vss vss sky130_fd_pr__res_high_po_5p73 l=3.14
xso2 pad_out vss vss sky130_fd_pr__res_high_po_5p73 l=3.14
xso3 pad_out vss vss sky130_fd_pr__res_high_po_5p73 l=3.14
.ends cal_pad
