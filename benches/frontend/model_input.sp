Real-number model fit: antenna switch, calibration pad and input coils, sources seen from rf

* The script puts the models, the cells and these parameters ahead of the circuit:
* supply, run_temp, the bench's coils lg and ls, and the front end's wire loads cw_rf,
* cw_pad_out and cw_cal.
* Each arm of the switch is simulated on its own copy: the open-circuit voltage at rf,
* then the source impedance seen from rf with the source quiet. The detectors compare
* mix with the cal node itself, so the calibration arm's impedance is taken with the
* cal node held, and its share is referred to V(cal).

* SUPPLIES
Vdd vdd 0 {supply}
Ven en 0 {supply}
Vlow low 0 0

* ANTENNA ARM SELECTED, CAL PORT TERMINATED
Xsel_a low 0 0 vdd vdd sel_cal_a sky130_fd_sc_hd__buf_2
Xinv_a low 0 0 vdd vdd sel_ant_a sky130_fd_sc_hd__inv_2
Vant ant_source 0 dc 0 ac 1
Rant ant_source ant_a 50
Xswitch_a ant_a pad_out_a rf_a sel_ant_a sel_cal_a vdd 0 antenna_switch
Xpad_a cal_a pad_out_a vdd 0 cal_pad
Rcal_a cal_a 0 50
Xbond_ant_a ant_a 0 bond_pad
Xbond_cal_a cal_a 0 bond_pad
Cw_rf_a rf_a 0 {cw_rf}
Cw_pad_a pad_out_a 0 {cw_pad_out}
Cw_cal_a cal_a 0 {cw_cal}
Itest_a 0 rf_a dc 0 ac 0

* CALIBRATION ARM SELECTED, ANTENNA TERMINATED
Xsel_c en 0 0 vdd vdd sel_cal_c sky130_fd_sc_hd__buf_2
Xinv_c en 0 0 vdd vdd sel_ant_c sky130_fd_sc_hd__inv_2
Vcal cal_source 0 dc 0 ac 1
Rcal cal_source cal_c 50
Xswitch_c ant_c pad_out_c rf_c sel_ant_c sel_cal_c vdd 0 antenna_switch
Xpad_c cal_c pad_out_c vdd 0 cal_pad
Rant_c ant_c 0 50
Xbond_ant_c ant_c 0 bond_pad
Xbond_cal_c cal_c 0 bond_pad
Cw_rf_c rf_c 0 {cw_rf}
Cw_pad_c pad_out_c 0 {cw_pad_out}
Cw_cal_c cal_c 0 {cw_cal}
Itest_c 0 rf_c dc 0 ac 0

* BENCH COILS
Ilg 0 lg_coil dc 0 ac 1
XLg lg_coil 0 coil l={lg}
Ils 0 ls_coil dc 0 ac 1
XLs ls_coil 0 coil l={ls}

.control
set num_threads=1

* GRID
* Nine points of -40, 27 and 85 C by 1.62, 1.8 and 1.98 V, point 3*T + S.
foreach temperature -40 27 85
  option temp=$temperature
  foreach level 1.62 1.8 1.98
    alter vdd dc=$level
    alter ven dc=$level
    let index = 3*floor(($temperature + 40)/60) + floor(($level - 1.62)/0.18 + 0.5)
    set point = "p$&index"
    ac lin 1 2.44e9 2.44e9
    let share_{$point}_re = real(v(rf_a))
    let share_{$point}_im = imag(v(rf_a))
    print share_{$point}_re share_{$point}_im
    let calshare_{$point}_re = real(v(rf_c)/v(cal_c))
    let calshare_{$point}_im = imag(v(rf_c)/v(cal_c))
    print calshare_{$point}_re calshare_{$point}_im
    let calport_{$point}_re = real(v(cal_c))
    let calport_{$point}_im = imag(v(cal_c))
    print calport_{$point}_re calport_{$point}_im
    let zlg_{$point}_re = real(v(lg_coil))
    let zlg_{$point}_im = imag(v(lg_coil))
    print zlg_{$point}_re zlg_{$point}_im
    let zls_{$point}_re = real(v(ls_coil))
    let zls_{$point}_im = imag(v(ls_coil))
    print zls_{$point}_re zls_{$point}_im
    destroy
    alter vant acmag=0
    alter vcal acmag=0
    alter itest_a acmag=1
    alter itest_c acmag=1
    alter rcal resistance=1e-6
    ac lin 1 2.44e9 2.44e9
    let zant_{$point}_re = real(v(rf_a))
    let zant_{$point}_im = imag(v(rf_a))
    print zant_{$point}_re zant_{$point}_im
    let zcal_{$point}_re = real(v(rf_c))
    let zcal_{$point}_im = imag(v(rf_c))
    print zcal_{$point}_re zcal_{$point}_im
    destroy
    alter vant acmag=1
    alter vcal acmag=1
    alter itest_a acmag=0
    alter itest_c acmag=0
    alter rcal resistance=50
  end
end
.endc
.end
