Small-signal figures of the front end held at a trim code

* The script puts the models, the cells and these parameters ahead of the circuit:
* supply, run_temp, and the trim bits code_b0 to code_b4 (LSB first, 0 or 1).
.param freq=2.44g

* FRONT END AND ITS LOADS
Xfe ant cal rf lg src drain mix en_logic sel_cal_logic det_en_logic strobe_logic
+ code0_logic code1_logic code2_logic code3_logic code4_logic decision vdd 0 rx_frontend
Xloads rf lg src drain mix vdd 0 rf_loads
Xbond_ant ant 0 bond_pad
Xbond_cal cal 0 bond_pad
Vdd vdd 0 {supply}

* LOGIC HELD AT THE TRIMMED STATE
* Antenna mode, detectors off.
Ven en_logic 0 {supply}
Vsel sel_cal_logic 0 0
Vdet det_en_logic 0 0
Vstrobe strobe_logic 0 0
Vcode0 code0_logic 0 {supply*code_b0}
Vcode1 code1_logic 0 {supply*code_b1}
Vcode2 code2_logic 0 {supply*code_b2}
Vcode3 code3_logic 0 {supply*code_b3}
Vcode4 code4_logic 0 {supply*code_b4}

* ANTENNA PORT
* The stepped tone for compression runs in series with the port: -36 to +6 dBm in 2 dB steps of
* 5 ns from 20 ns, each level the open-circuit amplitude of that power from 50 ohm.
.func tone(p) {2*sqrt(2*50*1e-3*pwr(10, p/10))}
Venvelope envelope 0 PWL(0 0 19.95n 0
+ 20n {tone(-36)} 24.95n {tone(-36)} 25n {tone(-34)} 29.95n {tone(-34)} 30n {tone(-32)} 34.95n {tone(-32)}
+ 35n {tone(-30)} 39.95n {tone(-30)} 40n {tone(-28)} 44.95n {tone(-28)} 45n {tone(-26)} 49.95n {tone(-26)}
+ 50n {tone(-24)} 54.95n {tone(-24)} 55n {tone(-22)} 59.95n {tone(-22)} 60n {tone(-20)} 64.95n {tone(-20)}
+ 65n {tone(-18)} 69.95n {tone(-18)} 70n {tone(-16)} 74.95n {tone(-16)} 75n {tone(-14)} 79.95n {tone(-14)}
+ 80n {tone(-12)} 84.95n {tone(-12)} 85n {tone(-10)} 89.95n {tone(-10)} 90n {tone(-8)} 94.95n {tone(-8)}
+ 95n {tone(-6)} 99.95n {tone(-6)} 100n {tone(-4)} 104.95n {tone(-4)} 105n {tone(-2)} 109.95n {tone(-2)}
+ 110n {tone(0)} 114.95n {tone(0)} 115n {tone(2)} 119.95n {tone(2)} 120n {tone(4)} 124.95n {tone(4)} 125n {tone(6)} 129.95n {tone(6)})
Bstep ant_source 0 V = v(envelope)*sin(2*pi*freq*time)
Vant ant ant_source dc 0 ac 1 portnum 1 z0 50

* MIXER-SIDE PORT
* Connected only for .sp.
Vport2 port2 0 dc 0.3 ac 0 portnum 2 z0 50
Rport2 port2 mix 1e12

* CALIBRATION PORT, TERMINATED
Vcal cal 0 dc 0 ac 0 portnum 3 z0 50

.control
set num_threads=1
option temp=$&run_temp

* GAIN AND THE PAD NODE
ac lin 33 2.36e9 2.52e9
let mix_mag = mag(v(mix))
let ant_mag = mag(v(ant))
meas ac gain_mag find mix_mag at=2.44e9
meas ac pad_node_mag find ant_mag at=2.44e9

* NOISE
noise v(mix) vant lin 1 2.44e9 2.44e9
print inoise_spectrum

* S-PARAMETERS
alter rport2 resistance=1e-3
sp dec 40 1e8 1e10
wrdata sp_wide.txt s_1_1 s_1_2 s_2_1 s_2_2
sp lin 17 2.4e9 2.48e9
wrdata sp_band.txt s_1_1
alter rport2 resistance=1e12

* UNTRIMMED GAIN AT CODE 16
alter vcode0 dc=0
alter vcode1 dc=0
alter vcode2 dc=0
alter vcode3 dc=0
alter vcode4 dc=$&supply
ac lin 1 2.44e9 2.44e9
let untrimmed_mag = mag(v(mix))
print untrimmed_mag
let level = supply*code_b0
alter vcode0 dc=$&level
let level = supply*code_b1
alter vcode1 dc=$&level
let level = supply*code_b2
alter vcode2 dc=$&level
let level = supply*code_b3
alter vcode3 dc=$&level
let level = supply*code_b4
alter vcode4 dc=$&level

* CALIBRATION PATH
* Calibration mode with the detectors on, tone at the calibration port.
alter vsel dc=$&supply
alter vdet dc=$&supply
alter vant acmag=0
alter vcal acmag=1
ac lin 1 2.44e9 2.44e9
let pad_ratio = mag(v(cal))/mag(v(xfe.pad_out))
let cal_path = mag(v(mix))/mag(v(cal))
print pad_ratio
print cal_path
alter vsel dc=0
alter vdet dc=0
alter vant acmag=1
alter vcal acmag=0

* STEPPED POWER AND IDLE CURRENT
save mix vdd#branch
tran 20p 130n 0 20p
meas tran idle_current avg i(vdd) from=10n to=19n
wrdata mix_step.txt v(mix)

* MISMATCH DRAWS
print @m.xfe.xlna.xm1.msky130_fd_pr__nfet_01v8[delvto]
print @m.xfe.xdetectors.xfola.msky130_fd_pr__nfet_01v8[delvto]
print @m.xfe.xdetectors.xfolb.msky130_fd_pr__nfet_01v8[delvto]
.endc
.end
