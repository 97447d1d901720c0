Gain of the front end with its trim code frozen, over temperature and supply

* The script puts the models, the cells and these parameters ahead of the circuit:
* supply, run_temp, and the trim bits code_b0 to code_b4 (LSB first, 0 or 1).
* Gains are at 2.44 GHz, referred to half the source voltage. gain_here is the gain at the deck's
* own supply and temperature, and gain_at_K the gain at supply S of 1.62, 1.8 and 1.98 V and
* temperature T of -40, -15, 10, 35, 60 and 85 C, with K = 10*S + T.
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
Vant ant 0 dc 0 ac 1 portnum 1 z0 50
Vcal cal 0 dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1

* AT THE DECK'S OWN SUPPLY AND TEMPERATURE
option temp=$&run_temp
ac lin 1 2.44e9 2.44e9
let gain_here = mag(v(mix))*2
print gain_here
destroy

* SWEEP
* Every logic level held high follows the supply, as the buffers' outputs would.
foreach level 1.62 1.8 1.98
  alter vdd dc=$level
  alter ven dc=$level
  let bit_level = $level*code_b0
  alter vcode0 dc=$&bit_level
  let bit_level = $level*code_b1
  alter vcode1 dc=$&bit_level
  let bit_level = $level*code_b2
  alter vcode2 dc=$&bit_level
  let bit_level = $level*code_b3
  alter vcode3 dc=$&bit_level
  let bit_level = $level*code_b4
  alter vcode4 dc=$&bit_level
  foreach temperature -40 -15 10 35 60 85
    option temp=$temperature
    ac lin 1 2.44e9 2.44e9
    let point = 10*floor(($level - 1.62)/0.18 + 0.5) + ($temperature + 40)/25
    set point = "$&point"
    let gain_at_{$point} = mag(v(mix))*2
    print gain_at_{$point}
    destroy
  end
end

* MISMATCH DRAWS
print @m.xfe.xlna.xm1.msky130_fd_pr__nfet_01v8[delvto]
print @m.xfe.xdetectors.xfola.msky130_fd_pr__nfet_01v8[delvto]
print @m.xfe.xdetectors.xfolb.msky130_fd_pr__nfet_01v8[delvto]
.endc
.end
