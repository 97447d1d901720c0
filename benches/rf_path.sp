RF path from antenna pad to mixer input, antenna mode

.include $ROOT/tb/coil.spice
.include $ROOT/tb/mixer_quad.spice
.include $ROOT/tb/rf_loads.spice

.param vac=1 iport1=0 iport2=0 iload=0 rsrc=50 ibv=35u ibon=1
.param b0=0 b1=0 b2=0 b3=0 b4=1

* SOURCE AND SUPPLIES
vdd vdd 0 {vdd}
vs src_in 0 dc 0 ac {vac}
rs src_in ant {rsrc}
ibias vdd ibias dc {ibv*ibon} pwl(0 0 1n 0 1.1n {ibv})
vselant selant 0 {vdd}
vselcal selcal 0 0

* PATH
xsw ant pad_out rf selant selcal 0 antenna_switch
xlna rf lg src drain mix c0 c1 c2 c3 c4 c0b c1b c2b c3b c4b ibias vdd 0 lna_core
xloads rf lg src drain mix vdd 0 rf_loads

* DETECTORS, OFF
* Detector B hangs on mix through its coupling capacitor and tunes the drain
* node, so it stays in the bench as the load it is in the front end.
vdeten deten 0 0
vnbias nbias 0 0
xdet 0 mix deta detb nbias deten vdd 0 envelope_detectors

* PORT INJECTION FOR TWO-PORT PARAMETERS
ip1 0 ant dc 0 ac {iport1}
ip2 0 mix dc 0 ac {iport2}
ip3 0 drain dc 0 ac {iload}

* TRIM CODE
* The 500 ohm resistors stand in for the output of the kit buffers.
vb0 b0n 0 {b0*vdd}
vb1 b1n 0 {b1*vdd}
vb2 b2n 0 {b2*vdd}
vb3 b3n 0 {b3*vdd}
vb4 b4n 0 {b4*vdd}
vb0b b0bn 0 {(1-b0)*vdd}
vb1b b1bn 0 {(1-b1)*vdd}
vb2b b2bn 0 {(1-b2)*vdd}
vb3b b3bn 0 {(1-b3)*vdd}
vb4b b4bn 0 {(1-b4)*vdd}
rb0 b0n c0 500
rb1 b1n c1 500
rb2 b2n c2 500
rb3 b3n c3 500
rb4 b4n c4 500
rb0b b0bn c0b 500
rb1b b1bn c1b 500
rb2b b2bn c2b 500
rb3b b3bn c3b 500
rb4b b4bn c4b 500

* LOSS PROBES
* A copy of the switch and a second rf_loads carry 1 mA DC, so the series
* resistance of the switch, Lg and Ls reads directly from the operating point.
xswr antr padr 0 selant selcal 0 antenna_switch
ir 0 antr 1m
xloadr lgr 0 lsr vdd mixr vdd 0 rf_loads
ilg 0 lgr 1m
ils 0 lsr 1m

.control
set num_threads=1
set wr_singlescale

* GATE SETTLING AND SUPPLY TRACKING
* The transient starts from ibias = 0 and steps it on at 1 ns with a 100 ps edge.
op
let vnom = v(vdd)
set vnom = "$&vnom"
alterparam ibon=0
reset
save xlna.gate
tran 0.1n 300n 0 0.2n
let vg = v(xlna.gate)
let vfinal = vg[length(vg)-1]
let t63 = vecmin(time + (vg lt 0.632*vfinal))
let t99 = vecmin(time + (vg lt 0.99*vfinal))
let gate_tau_ns = (t63 - 1.05e-9)*1e9
let gate_settle_ns = (t99 - 1.05e-9)*1e9
print gate_tau_ns gate_settle_ns
destroy all
save all
alterparam ibon=1
reset
alter vdd dc=1.62
op
let id_m1_ma_lo = @m.xlna.xm1.msky130_fd_pr__nfet_01v8[id]*1000
print id_m1_ma_lo
alter vdd dc=1.98
op
let id_m1_ma_hi = @m.xlna.xm1.msky130_fd_pr__nfet_01v8[id]*1000
print id_m1_ma_hi
alter vdd dc=$vnom
destroy all

* GAIN OVER CODE
alterparam b4=0
reset
ac lin 1 2.44e9 2.44e9
let gain_code0_db = db(vm(mix)/0.5)
print gain_code0_db
alterparam b0=1
alterparam b1=1
alterparam b2=1
alterparam b3=1
alterparam b4=1
reset
ac lin 1 2.44e9 2.44e9
let gain_code31_db = db(vm(mix)/0.5)
print gain_code31_db

* NOISE AT LOW CODES
* The source noise is scaled to T0 = 290 K, as the noise figure is defined,
* while the circuit runs at the corner's temperature.
alterparam b0=0
alterparam b1=0
alterparam b2=0
alterparam b4=0
reset
noise v(mix) vs lin 1 2.44e9 2.44e9 1
let source_share = onoise_rs^2*290/(@rs[temp] + 273.15)
let nf_code8_db = 10*log10(1 + (onoise_spectrum^2 - onoise_rs^2)/source_share)
print nf_code8_db
destroy all
alterparam b2=1
alterparam b3=0
reset
noise v(mix) vs lin 1 2.44e9 2.44e9 1
let source_share = onoise_rs^2*290/(@rs[temp] + 273.15)
let nf_code4_db = 10*log10(1 + (onoise_spectrum^2 - onoise_rs^2)/source_share)
print nf_code4_db
destroy all

* CODE 16
alterparam b2=0
alterparam b4=1
reset
ac lin 1 2.44e9 2.44e9
let gain_code16_db = db(vm(mix)/0.5)
print gain_code16_db
ac lin 9 2.40e9 2.48e9
let zin = v(ant)/(-i(vs))
let s11_db = vecmax(db((zin-50)/(zin+50)))
print s11_db
noise v(mix) vs lin 1 2.44e9 2.44e9 1
let source_share = onoise_rs^2*290/(@rs[temp] + 273.15)
let nf_db = 10*log10(1 + (onoise_spectrum^2 - onoise_rs^2)/source_share)
print nf_db
destroy all

* STABILITY FROM Z-PARAMETERS
* Current injected at one port with the source removed gives one column of Z,
* which is then converted to S for 50 ohm.
alterparam vac=0
alterparam rsrc=1e6
alterparam iport1=1
reset
ac dec 10 0.1e9 10e9
set port1 = $curplot
alterparam iport1=0
alterparam iport2=1
reset
ac dec 10 0.1e9 10e9
let z11 = {$port1}.v(ant)
let z21 = {$port1}.v(mix)
let z12 = v(ant)
let z22 = v(mix)
let den = (z11+50)*(z22+50) - z12*z21
let s11 = ((z11-50)*(z22+50) - z12*z21)/den
let s22 = ((z11+50)*(z22-50) - z12*z21)/den
let s12 = 100*z12/den
let s21 = 100*z21/den
let delta = s11*s22 - s12*s21
let s11conj = real(s11) - j(imag(s11))
let mu = (1 - mag(s11)^2)/(mag(s22 - delta*s11conj) + mag(s12*s21))
let mu_min = vecmin(mu)
print mu_min
destroy all

* LOAD, LOSS AND GM OVER TEMPERATURE
* The bench current follows T here, as the reference does.
alterparam iport2=0
alterparam rsrc=50
alterparam iload=1
foreach t -40 27 85
  if $t < 0
    set tname = m40
  else
    set tname = $t
  end
  let ptat = 35e-6*($t + 273.15)/300.15
  alterparam ibv = $&ptat
  reset
  option temp=$t
  op
  let rloss = v(antr)/1m + v(lgr)/1m + v(lsr)/1m
  let gm = @m.xlna.xm1.msky130_fd_pr__nfet_01v8[gm]*1000
  echo "rloss_ohm_$tname = $&rloss"
  echo "gm_ms_$tname = $&gm"
  ac lin 1 2.44e9 2.44e9
  let rl = 1/real(1/v(drain))
  echo "rl_ohm_$tname = $&rl"
end
.endc
.end
