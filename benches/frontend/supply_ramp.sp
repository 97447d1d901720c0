Slow supply ramp and wait of the whole front end with en low, ahead of a calibration

* The script puts the models, the cells and these parameters ahead of the circuit:
* supply, run_temp, ramp_time, wait_time, max_step.

* FRONT END AND ITS LOADS
Xfe ant cal rf lg src drain mix en_logic sel_cal_logic det_en_logic strobe_logic
+ code0_logic code1_logic code2_logic code3_logic code4_logic decision vdd 0 rx_frontend
Xloads rf lg src drain mix vdd 0 rf_loads
Xbond_ant ant 0 bond_pad
Xbond_cal cal 0 bond_pad
Vdd vdd 0 pwl(0 0 {ramp_time} {supply})

* LOGIC AT RESET
* With en low the state machine holds code 16 and every other output low.
Ren en_logic 0 50
Rsel sel_cal_logic 0 50
Rdet det_en_logic 0 50
Rstrobe strobe_logic 0 50
Rcode0 code0_logic 0 50
Rcode1 code1_logic 0 50
Rcode2 code2_logic 0 50
Rcode3 code3_logic 0 50
Rcode4 code4_logic vdd 50

* PORTS, NO TONES
Rcal cal 0 50
Rant ant 0 50

.control
set num_threads=1
option temp=$&run_temp

* Only the last points are written, as the state the calibration starts from.
let stop = ramp_time + wait_time
let keep_from = stop - 3*max_step
tran $&max_step $&stop $&keep_from $&max_step
rusage tranpoints accept rejected traniter trantime
set filetype=ascii
write supply_ramp.raw
.endc
.end
