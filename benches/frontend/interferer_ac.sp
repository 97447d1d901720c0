Gain at a trim code and isolation from the antenna in calibration mode, from .ac

* The script puts the models, the cells and these parameters ahead of the circuit:
* supply, run_temp, and the trim bits code_b0 to code_b4 (LSB first, 0 or 1).
* Levels are at 2.44 GHz and referred to half the source voltage of a 50 ohm source.
.param freq=2.44g

* FRONT END AND ITS LOADS
Xfe ant cal rf lg src drain mix en_logic sel_cal_logic det_en_logic strobe_logic
+ code0_logic code1_logic code2_logic code3_logic code4_logic decision vdd 0 rx_frontend
Xloads rf lg src drain mix vdd 0 rf_loads
Xbond_ant ant 0 bond_pad
Xbond_cal cal 0 bond_pad
Vdd vdd 0 {supply}

* LOGIC HELD AT THE TRIMMED STATE
Ven en_logic 0 {supply}
Vsel sel_cal_logic 0 0
Vdet det_en_logic 0 0
Vstrobe strobe_logic 0 0
Vcode0 code0_logic 0 {supply*code_b0}
Vcode1 code1_logic 0 {supply*code_b1}
Vcode2 code2_logic 0 {supply*code_b2}
Vcode3 code3_logic 0 {supply*code_b3}
Vcode4 code4_logic 0 {supply*code_b4}

* PORTS
Vant ant_source 0 dc 0 ac 1
Rant ant_source ant 50
Vcal cal_source 0 dc 0 ac 0
Rcal cal_source cal 50

.control
set num_threads=1
option temp=$&run_temp

* GAIN IN ANTENNA MODE
ac lin 1 2.44e9 2.44e9
let gain_db = db(2*mag(v(mix)))
print gain_db
destroy

* CALIBRATION MODE
* rf as loaded by lna_core, first from the antenna, then from the calibration port.
alter vsel dc=$&supply
alter vdet dc=$&supply
ac lin 1 2.44e9 2.44e9
let iso_ant_loaded_db = -db(2*mag(v(rf)))
print iso_ant_loaded_db
destroy
alter vant acmag=0
alter vcal acmag=1
ac lin 1 2.44e9 2.44e9
let cal_to_rf_db = db(2*mag(v(rf)))
print cal_to_rf_db

* MISMATCH DRAWS
print @m.xfe.xlna.xm1.msky130_fd_pr__nfet_01v8[delvto]
print @m.xfe.xdetectors.xfola.msky130_fd_pr__nfet_01v8[delvto]
print @m.xfe.xdetectors.xfolb.msky130_fd_pr__nfet_01v8[delvto]
.endc
.end
