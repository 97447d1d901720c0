Real-number model fit: gain of the whole front end at three codes

* The script puts the models, the cells and these parameters ahead of the circuit:
* supply and run_temp.

* FRONT END AND ITS LOADS
Xfe ant cal rf lg src drain mix en_logic sel_cal_logic det_en_logic strobe_logic
+ code0_logic code1_logic code2_logic code3_logic code4_logic decision vdd 0 rx_frontend
Xloads rf lg src drain mix vdd 0 rf_loads
Xbond_ant ant 0 bond_pad
Xbond_cal cal 0 bond_pad
Vdd vdd 0 {supply}

* LOGIC HELD IN ANTENNA MODE AT CODE 0
Ven en_logic 0 {supply}
Vsel sel_cal_logic 0 0
Vdet det_en_logic 0 0
Vstrobe strobe_logic 0 0
Vcode0 code0_logic 0 0
Vcode1 code1_logic 0 0
Vcode2 code2_logic 0 0
Vcode3 code3_logic 0 0
Vcode4 code4_logic 0 0

* PORTS
* Antenna port driven, calibration port terminated.
Vant ant 0 dc 0 ac 1 portnum 1 z0 50
Vcal cal 0 dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1
option temp=$&run_temp

* CODE 4
alter vcode2 dc=$&supply
ac lin 1 2.44e9 2.44e9
let gain_code4 = mag(v(mix))*2
print gain_code4

* CODE 16
alter vcode2 dc=0
alter vcode4 dc=$&supply
ac lin 1 2.44e9 2.44e9
let gain_code16 = mag(v(mix))*2
print gain_code16

* CODE 28
alter vcode2 dc=$&supply
alter vcode3 dc=$&supply
ac lin 1 2.44e9 2.44e9
let gain_code28 = mag(v(mix))*2
print gain_code28
.endc
.end
