.subckt rx_frontend ant cal rf lg src drain mix en_logic sel_cal_logic det_en_logic strobe_logic
+ code0_logic code1_logic code2_logic code3_logic code4_logic decision vdd vss

* LOGIC TO ANALOG BUFFERS
Xbuf_en en_logic vss vss vdd vdd en sky130_fd_sc_hd__buf_2
Xbuf_sel_cal sel_cal_logic vss vss vdd vdd sel_cal sky130_fd_sc_hd__buf_2
Xinv_sel_ant sel_cal_logic vss vss vdd vdd sel_ant sky130_fd_sc_hd__inv_2
Xbuf_det_en det_en_logic vss vss vdd vdd det_en sky130_fd_sc_hd__buf_2
Xbuf_strobe strobe_logic vss vss vdd vdd strobe sky130_fd_sc_hd__buf_2
Xbuf_c0 code0_logic vss vss vdd vdd c0 sky130_fd_sc_hd__buf_2
Xbuf_c1 code1_logic vss vss vdd vdd c1 sky130_fd_sc_hd__buf_2
Xbuf_c2 code2_logic vss vss vdd vdd c2 sky130_fd_sc_hd__buf_2
Xbuf_c3 code3_logic vss vss vdd vdd c3 sky130_fd_sc_hd__buf_2
Xbuf_c4 code4_logic vss vss vdd vdd c4 sky130_fd_sc_hd__buf_2
Xinv_c0 code0_logic vss vss vdd vdd c0b sky130_fd_sc_hd__inv_2
Xinv_c1 code1_logic vss vss vdd vdd c1b sky130_fd_sc_hd__inv_2
Xinv_c2 code2_logic vss vss vdd vdd c2b sky130_fd_sc_hd__inv_2
Xinv_c3 code3_logic vss vss vdd vdd c3b sky130_fd_sc_hd__inv_2
Xinv_c4 code4_logic vss vss vdd vdd c4b sky130_fd_sc_hd__inv_2

* BLOCKS
Xswitch ant pad_out rf sel_ant sel_cal vss antenna_switch
Xpad cal pad_out vss cal_pad
Xlna rf lg src drain mix c0 c1 c2 c3 c4 c0b c1b c2b c3b c4b en ibias vdd vss lna_core
Xreference en ibias nbias pbias vdd vss ptat_reference
Xdetectors cal mix det_a det_b en nbias det_en vdd vss envelope_detectors
Xcomparator det_b det_a strobe decision vdd vss strongarm_comparator

* WIRE LOADS
* Estimated from the floorplan at about 0.1 fF/um of metal 2 to 4 over substrate.
Cw_pad_out pad_out vss 25f
Cw_rf rf vss 30f
Cw_cal cal vss 40f
Cw_mix mix vss 40f
Cw_det_a det_a vss 15f
Cw_det_b det_b vss 15f
Cw_ibias ibias vss 30f
Cw_nbias nbias vss 40f
Cw_strobe strobe vss 20f
Cw_decision decision vss 10f
Cw_sel_cal sel_cal vss 20f
Cw_sel_ant sel_ant vss 20f
Cw_det_en det_en vss 20f
Cw_c0 c0 vss 15f
Cw_c1 c1 vss 15f
Cw_c2 c2 vss 15f
Cw_c3 c3 vss 15f
Cw_c4 c4 vss 15f
Cw_c0b c0b vss 15f
Cw_c1b c1b vss 15f
Cw_c2b c2b vss 15f
Cw_c3b c3b vss 15f
Cw_c4b c4b vss 15f
.ends rx_frontend
