terminal voltages of the front end's devices under a stepped tone at the antenna

.include $ROOT/tb/coil.spice
.include $ROOT/tb/mixer_quad.spice
.include $ROOT/tb/rf_loads.spice
.include $ROOT/tb/bond_pads.spice
.include $ROOT/cells/rx_frontend.spice

.param b0=0 b1=0 b2=0 b3=0 b4=1

* FRONT END AND ITS LOADS
xfe ant cal rf lg src drain mix en_logic sel_cal_logic det_en_logic strobe_logic
+ code0_logic code1_logic code2_logic code3_logic code4_logic decision vdd 0 rx_frontend
xloads rf lg src drain mix vdd 0 rf_loads
xbond_ant ant 0 bond_pad
xbond_cal cal 0 bond_pad
vdd vdd 0 {vdd}

* LOGIC HELD IN ANTENNA MODE
ven en_logic 0 {vdd}
vsel sel_cal_logic 0 0
vdet det_en_logic 0 0
vstrobe strobe_logic 0 0
vcode0 code0_logic 0 {b0*vdd}
vcode1 code1_logic 0 {b1*vdd}
vcode2 code2_logic 0 {b2*vdd}
vcode3 code3_logic 0 {b3*vdd}
vcode4 code4_logic 0 {b4*vdd}

* STEPPED TONE AT THE ANTENNA
* 50 ohm source, -30 to +5 dBm available in 1 dB steps of 4 ns from 20 ns. The PWL sets the
* open-circuit peak 2*sqrt(2*50*P) at the start and end of each step, with 50 ps edges.
.param p0=-30 tstep=4n t0=20n
.func amp(k) {2*sqrt(0.1*10^((p0 + k)/10))}
vcarrier carrier 0 sin(0 1 2.44g)
venvelope envelope 0 pwl(0 0 {t0-50p} 0
+ {t0+0*tstep} {amp(0)} {t0+1*tstep-50p} {amp(0)} {t0+1*tstep} {amp(1)} {t0+2*tstep-50p} {amp(1)}
+ {t0+2*tstep} {amp(2)} {t0+3*tstep-50p} {amp(2)} {t0+3*tstep} {amp(3)} {t0+4*tstep-50p} {amp(3)}
+ {t0+4*tstep} {amp(4)} {t0+5*tstep-50p} {amp(4)} {t0+5*tstep} {amp(5)} {t0+6*tstep-50p} {amp(5)}
+ {t0+6*tstep} {amp(6)} {t0+7*tstep-50p} {amp(6)} {t0+7*tstep} {amp(7)} {t0+8*tstep-50p} {amp(7)}
+ {t0+8*tstep} {amp(8)} {t0+9*tstep-50p} {amp(8)} {t0+9*tstep} {amp(9)} {t0+10*tstep-50p} {amp(9)}
+ {t0+10*tstep} {amp(10)} {t0+11*tstep-50p} {amp(10)} {t0+11*tstep} {amp(11)} {t0+12*tstep-50p} {amp(11)}
+ {t0+12*tstep} {amp(12)} {t0+13*tstep-50p} {amp(12)} {t0+13*tstep} {amp(13)} {t0+14*tstep-50p} {amp(13)}
+ {t0+14*tstep} {amp(14)} {t0+15*tstep-50p} {amp(14)} {t0+15*tstep} {amp(15)} {t0+16*tstep-50p} {amp(15)}
+ {t0+16*tstep} {amp(16)} {t0+17*tstep-50p} {amp(16)} {t0+17*tstep} {amp(17)} {t0+18*tstep-50p} {amp(17)}
+ {t0+18*tstep} {amp(18)} {t0+19*tstep-50p} {amp(18)} {t0+19*tstep} {amp(19)} {t0+20*tstep-50p} {amp(19)}
+ {t0+20*tstep} {amp(20)} {t0+21*tstep-50p} {amp(20)} {t0+21*tstep} {amp(21)} {t0+22*tstep-50p} {amp(21)}
+ {t0+22*tstep} {amp(22)} {t0+23*tstep-50p} {amp(22)} {t0+23*tstep} {amp(23)} {t0+24*tstep-50p} {amp(23)}
+ {t0+24*tstep} {amp(24)} {t0+25*tstep-50p} {amp(24)} {t0+25*tstep} {amp(25)} {t0+26*tstep-50p} {amp(25)}
+ {t0+26*tstep} {amp(26)} {t0+27*tstep-50p} {amp(26)} {t0+27*tstep} {amp(27)} {t0+28*tstep-50p} {amp(27)}
+ {t0+28*tstep} {amp(28)} {t0+29*tstep-50p} {amp(28)} {t0+29*tstep} {amp(29)} {t0+30*tstep-50p} {amp(29)}
+ {t0+30*tstep} {amp(30)} {t0+31*tstep-50p} {amp(30)} {t0+31*tstep} {amp(31)} {t0+32*tstep-50p} {amp(31)}
+ {t0+32*tstep} {amp(32)} {t0+33*tstep-50p} {amp(32)} {t0+33*tstep} {amp(33)} {t0+34*tstep-50p} {amp(33)}
+ {t0+34*tstep} {amp(34)} {t0+35*tstep-50p} {amp(34)} {t0+35*tstep} {amp(35)} {t0+36*tstep-50p} {amp(35)})
btone ant_source 0 v = v(envelope)*v(carrier)
rant ant_source ant 50

* CALIBRATION PORT TERMINATED
rcal cal 0 50

.control
set num_threads=1
set filetype=binary

* STEP PLAN, READ BY THE SCRIPT
let first_dbm = -30
let steps = 36
let step_ns = 4
let start_ns = 20
print first_dbm steps step_ns start_ns

* CODES 0, 16 AND 31
* Every node is written at each code, so that the script can take each device's
* terminals from the netlist it was given.
foreach code 0 16 31
  let c = $code
  let bit0 = c - 2*floor(c/2)
  let bit1 = floor(c/2) - 2*floor(c/4)
  let bit2 = floor(c/4) - 2*floor(c/8)
  let bit3 = floor(c/8) - 2*floor(c/16)
  let bit4 = floor(c/16)
  alterparam b0 = $&bit0
  alterparam b1 = $&bit1
  alterparam b2 = $&bit2
  alterparam b3 = $&bit3
  alterparam b4 = $&bit4
  reset
  save all
  tran 20p 164n 0 20p
  set rawfile = stress_code$code
  write {$rawfile}.raw
  destroy all
end
.endc
.end
