.subckt rx_frontend ant cal rf lg src drain mix en_logic sel_cal_logic det_en_logic strobe_logic
+ code0_logic code1_logic code2_logic code3_logic code4_logic decision vdd vss

* LOGIC TO ANALOG BUFFERS
Xbuf_en en_logic vss vss vdd vdd en sky130_fd_sc_hd__buf_2
* The drain's swing couples onto en and lifted it 0.5 mV over vdd at ff_hot, which put an enable
* inverter then inside lna_core just over its rating, so en is held at RF for the enable devices of
* lna_core, the reference and the detectors.
xcen en vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2    ; 1 pF
Xbuf_det_en det_en_logic vss vss vdd vdd det_en sky130_fd_sc_hd__buf_2
Xbuf_strobe strobe_logic vss vss vdd vdd strobe sky130_fd_sc_hd__buf_2

* SWITCH SELECT DRIVERS
* Powered from sel_rail, 0.1 to 0.15 V under vdd. The series switch's channel sits at 0 V and swings
* with the antenna, so a gate at vdd would put more than vdd across its oxide.
Xbuf_sel_cal sel_cal_logic vss vss vdd sel_rail sel_cal sky130_fd_sc_hd__buf_2
Xinv_sel_ant sel_cal_logic vss vss vdd sel_rail sel_ant sky130_fd_sc_hd__inv_2

* TRIM DRIVERS
* The output inverters take their low rail from park, just under the cascode node, so an
* off steering gate sits near the cascode's level and not at 0 V under a drain that swings
* above vdd. Every stage that drives them swings rail to rail: a stage whose low level is
* park leaves the next stage's hvt PMOS barely on at ss_cold, and its gate took over 1 us
* to rise.
Xinv_c0n code0_logic vss vss vdd vdd c0n sky130_fd_sc_hd__inv_2
Xinv_c1n code1_logic vss vss vdd vdd c1n sky130_fd_sc_hd__inv_2
Xinv_c2n code2_logic vss vss vdd vdd c2n sky130_fd_sc_hd__inv_2
Xinv_c3n code3_logic vss vss vdd vdd c3n sky130_fd_sc_hd__inv_2
Xinv_c4n code4_logic vss vss vdd vdd c4n sky130_fd_sc_hd__inv_2
Xinv_c0 c0n park vss vdd vdd c0 sky130_fd_sc_hd__inv_2
Xinv_c1 c1n park vss vdd vdd c1 sky130_fd_sc_hd__inv_2
Xinv_c2 c2n park vss vdd vdd c2 sky130_fd_sc_hd__inv_2
Xinv_c3 c3n park vss vdd vdd c3 sky130_fd_sc_hd__inv_2
Xinv_c4 c4n park vss vdd vdd c4 sky130_fd_sc_hd__inv_2
Xinv_c0b code0_logic park vss vdd vdd c0b sky130_fd_sc_hd__inv_2
Xinv_c1b code1_logic park vss vdd vdd c1b sky130_fd_sc_hd__inv_2
Xinv_c2b code2_logic park vss vdd vdd c2b sky130_fd_sc_hd__inv_2
Xinv_c3b code3_logic park vss vdd vdd c3b sky130_fd_sc_hd__inv_2
Xinv_c4b code4_logic park vss vdd vdd c4b sky130_fd_sc_hd__inv_2

* DRIVER RAILS
* park is two thirds of vdd less the Vgs of a diode-connected nfet, so it follows the
* cascode node, which sits near vdd less 0.95 V, and stays 0.06 to 0.2 V under it at every
* corner. The string's top resistor sets sel_rail 0.1 to 0.15 V under vdd, enough for the
* switch at 1.98 V while holding its on-resistance at 1.62 V. It draws 4.5 to 7 uA, so a header
* cuts it with en low, and both rails then fall. sel_rail returns in about 0.2 us after en and
* park, which only sets the off legs' level, in about 1.7 us.
* Every trim step dumps about 1.3 pC of gate charge into park, so park carries 40 pF.
Xinv_en en_logic vss vss vdd vdd en_b sky130_fd_sc_hd__inv_2
xrs_sw rs_top en_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58    ; about 1 kohm, small so that it leaks little with en low
xrs_top rs_top sel_rail vss sky130_fd_pr__res_high_po_0p35 l=20    ; 21 kohm
xmpark sel_rail sel_rail pdiode vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 as=1.45 ad=1.45 ps=11.16 pd=11.16
xrs_a pdiode park vss sky130_fd_pr__res_high_po_0p35 l=40         ; 41 kohm
xrp_a park p1 vss sky130_fd_pr__res_high_po_0p35 l=40          ; 41 kohm each
xrp_b p1 p2 vss sky130_fd_pr__res_high_po_0p35 l=40
xrp_c p2 vss vss sky130_fd_pr__res_high_po_0p35 l=40
xcsel_a sel_rail vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50    ; 5 pF each
xcsel_b sel_rail vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcpark_a park vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcpark_b park vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcpark_c park vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcpark_d park vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcpark_e park vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcpark_f park vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcpark_g park vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcpark_h park vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* BLOCKS
Xswitch ant pad_out rf sel_ant sel_cal vdd vss antenna_switch
Xpad cal pad_out vdd vss cal_pad
Xlna rf lg src drain mix c0 c1 c2 c3 c4 c0b c1b c2b c3b c4b en en_b ibias vdd vss lna_core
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
Cw_en_b en_b vss 15f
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
