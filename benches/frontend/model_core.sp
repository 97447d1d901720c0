Real-number model fit: M1 and the trim legs of lna_core, input impedance and current gain

* The script puts the models, the cells and these parameters ahead of the circuit:
* supply, run_temp, and ls, the bench's source coil.
* Current is fed into lg and the drain is held at vdd, so V(lg) is the input impedance
* with Ls and the drain current is the transconductor's, share f(code) of M1's.

* BLOCKS
Vdd vdd 0 {supply}
Ven en 0 {supply}
Ven_b en_b 0 0
Xref en ibias nbias pbias vdd 0 ptat_reference
Xlna rf lg src drain mix c0 c1 c2 c3 c4 c0b c1b c2b c3b c4b en en_b ibias vdd 0 lna_core

* TRIM DRIVERS
* Kit buffers drive the cascode gates, as in the assembled front end.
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

* PORTS
XLs src 0 coil l={ls}
Iin 0 lg dc 0 ac 1
Rlg lg 0 1e9
Rrf rf 0 50
Vdrain vdd drain 0
Rmix mix 0 233

.control
set num_threads=1

* GRID
* Nine points of -40, 27 and 85 C by 1.62, 1.8 and 1.98 V, point 3*T + S, at codes 0 and 31.
* Every bit is low at code 0 and follows the supply at code 31.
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
      ac lin 1 2.44e9 2.44e9
      let zin_{$point}_c{$code}_re = real(v(lg))
      let zin_{$point}_c{$code}_im = imag(v(lg))
      print zin_{$point}_c{$code}_re zin_{$point}_c{$code}_im
      let h21_{$point}_c{$code}_re = real(i(vdrain))
      let h21_{$point}_c{$code}_im = imag(i(vdrain))
      print h21_{$point}_c{$code}_re h21_{$point}_c{$code}_im
      destroy
    end
  end
end
.endc
.end
