Real-number model fit: load at mix, drain current to mixer input, detectors off and on

* The script puts the models, the cells and these parameters ahead of the circuit:
* supply, run_temp, and the front end's wire loads cw_mix, cw_det_a and cw_det_b.
* Current is fed into the drain with the input quiet. V(mix) over it is the load that the
* cascode legs drive, with Ld, Cout, the mixer quad and detector B, off and then on.

* BLOCKS
Vdd vdd 0 {supply}
Ven en 0 {supply}
Ven_b en_b 0 0
Vdet det_en_logic 0 0
Xref en ibias nbias pbias vdd 0 ptat_reference
Xlna rf lg src drain mix c0 c1 c2 c3 c4 c0b c1b c2b c3b c4b en en_b ibias vdd 0 lna_core
Xloads rf lg src drain mix vdd 0 rf_loads
Rrf rf 0 50
Xbuf_det det_en_logic 0 0 vdd vdd det_en sky130_fd_sc_hd__buf_2
Xdetectors cal mix det_a det_b en nbias det_en vdd 0 envelope_detectors
Rcal cal 0 50
Cw_mix mix 0 {cw_mix}
Cw_det_a det_a 0 {cw_det_a}
Cw_det_b det_b 0 {cw_det_b}
Iinj 0 drain dc 0 ac 1

* TRIM DRIVERS
Vcode0 code0_logic 0 0
Xbuf_c0 code0_logic 0 0 vdd vdd c0 sky130_fd_sc_hd__buf_2
Xinv_c0 code0_logic 0 0 vdd vdd c0b sky130_fd_sc_hd__inv_2
Vcode1 code1_logic 0 0
Xbuf_c1 code1_logic 0 0 vdd vdd c1 sky130_fd_sc_hd__buf_2
Xinv_c1 code1_logic 0 0 vdd vdd c1b sky130_fd_sc_hd__inv_2
Vcode2 code2_logic 0 0
Xbuf_c2 code2_logic 0 0 vdd vdd c2 sky130_fd_sc_hd__buf_2
Xinv_c2 code2_logic 0 0 vdd vdd c2b sky130_fd_sc_hd__inv_2
Vcode3 code3_logic 0 0
Xbuf_c3 code3_logic 0 0 vdd vdd c3 sky130_fd_sc_hd__buf_2
Xinv_c3 code3_logic 0 0 vdd vdd c3b sky130_fd_sc_hd__inv_2
Vcode4 code4_logic 0 0
Xbuf_c4 code4_logic 0 0 vdd vdd c4 sky130_fd_sc_hd__buf_2
Xinv_c4 code4_logic 0 0 vdd vdd c4b sky130_fd_sc_hd__inv_2

.control
set num_threads=1

* GRID
* Nine points of -40, 27 and 85 C by 1.62, 1.8 and 1.98 V, point 3*T + S, at codes 0 and 31.
foreach temperature -40 27 85
  option temp=$temperature
  foreach level 1.62 1.8 1.98
    alter vdd dc=$level
    alter ven dc=$level
    let index = 3*floor(($temperature + 40)/60) + floor(($level - 1.62)/0.18 + 0.5)
    set point = "p$&index"
    foreach code 0 31
      let bit_level = $level*$code/31
      alter vcode0 dc=$&bit_level
      alter vcode1 dc=$&bit_level
      alter vcode2 dc=$&bit_level
      alter vcode3 dc=$&bit_level
      alter vcode4 dc=$&bit_level
      alter vdet dc=0
      ac lin 1 2.44e9 2.44e9
      let zt_{$point}_c{$code}_re = real(v(mix))
      let zt_{$point}_c{$code}_im = imag(v(mix))
      print zt_{$point}_c{$code}_re zt_{$point}_c{$code}_im
      destroy
      alter vdet dc=$level
      ac lin 1 2.44e9 2.44e9
      let ztdet_{$point}_c{$code}_re = real(v(mix))
      let ztdet_{$point}_c{$code}_im = imag(v(mix))
      print ztdet_{$point}_c{$code}_re ztdet_{$point}_c{$code}_im
      destroy
    end
  end
end
.endc
.end
