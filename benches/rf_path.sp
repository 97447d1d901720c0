RF path from antenna pad to mixer input, antenna mode

.include $ROOT/tb/coil.spice
.include $ROOT/tb/mixer_quad.spice
.include $ROOT/tb/rf_loads.spice

.param vsup={vdd}
.param vac=1 iport1=0 iport2=0 iload=0 rsrc=50 enon=1
.param b0=0 b1=0 b2=0 b3=0 b4=1

* SOURCE AND SUPPLIES
* en steps at 20 ns with a 100 ps edge in the transient only. Every logic level
* follows vsup, so the supply steps move the cascode gates as the buffers would.
vdd vdd 0 {vsup}
vs src_in 0 dc 0 ac {vac}
rs src_in ant {rsrc}
ven en_in 0 dc {vsup*enon} pwl(0 0 20n 0 20.1n {vsup})
ren en_in en 50
vselant selant 0 {vsup}
vselcal selcal 0 0

* REFERENCE AND PATH
xref en ibias nbias pbias vdd 0 ptat_reference
xsw ant pad_out rf selant selcal 0 antenna_switch
xlna rf lg src drain mix c0 c1 c2 c3 c4 c0b c1b c2b c3b c4b en ibias vdd 0 lna_core
xloads rf lg src drain mix vdd 0 rf_loads

* DETECTORS, OFF
* Detector B hangs on mix through its coupling capacitor and tunes the drain
* node, and its off-state load depends on nbias, so both come from the front end.
vdeten deten 0 0
xdet 0 mix deta detb nbias deten vdd 0 envelope_detectors

* PORT INJECTION FOR TWO-PORT PARAMETERS
ip1 0 ant dc 0 ac {iport1}
ip2 0 mix dc 0 ac {iport2}
ip3 0 drain dc 0 ac {iload}

* TRIM CODE
* The 500 ohm resistors stand in for the output of the kit buffers.
vb0 b0n 0 {b0*vsup}
vb1 b1n 0 {b1*vsup}
vb2 b2n 0 {b2*vsup}
vb3 b3n 0 {b3*vsup}
vb4 b4n 0 {b4*vsup}
vb0b b0bn 0 {(1-b0)*vsup}
vb1b b1bn 0 {(1-b1)*vsup}
vb2b b2bn 0 {(1-b2)*vsup}
vb3b b3bn 0 {(1-b3)*vsup}
vb4b b4bn 0 {(1-b4)*vsup}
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

* GATE SETTLING
* The reference starts on en. The gate time constant is counted from the moment
* the current into the mirror reaches 63% of its final value.
op
let vnom = v(vdd)
set vnom = "$&vnom"
alterparam enon=0
reset
save xlna.gate @m.xref.xout1.msky130_fd_pr__pfet_01v8_lvt[id]
tran 0.1n 400n 0 0.2n
let vg = v(xlna.gate)
let ib = abs(@m.xref.xout1.msky130_fd_pr__pfet_01v8_lvt[id])
let vfinal = vg[length(vg)-1]
let ibfinal = ib[length(ib)-1]
let tib = vecmin(time + 1 * (ib lt 0.632*ibfinal))
let t63 = vecmin(time + 1 * (vg lt 0.632*vfinal))
let t99 = vecmin(time + 1 * (vg lt 0.99*vfinal))
let ibias_start_ns = (tib - 20.05e-9)*1e9
let gate_tau_ns = (t63 - tib)*1e9
let gate_settle_ns = (t99 - tib)*1e9
print ibias_start_ns gate_tau_ns gate_settle_ns
destroy all
alterparam enon=1

* SUPPLY TRACKING AT CODE 16
save all
foreach v 1.62 1.98
  if $v < 1.8
    set vname = lo
  else
    set vname = hi
  end
  alterparam vsup=$v
  reset
  op
  let id_m1 = @r.xloads.xls.r1[i]*1000
  let id_ref = 9*abs(@m.xref.xout1.msky130_fd_pr__pfet_01v8_lvt[id])*1e6
  echo "id_m1_ma_$vname = $&id_m1"
  echo "ibias_ua_$vname = $&id_ref"
  ac lin 1 2.44e9 2.44e9
  let gain = db(vm(mix)/0.5)
  echo "gain_code16_db_$vname = $&gain"
  destroy all
end
alterparam vsup=$vnom
reset
op
let id_m1_ma = @r.xloads.xls.r1[i]*1000
let ibias_ua = 9*abs(@m.xref.xout1.msky130_fd_pr__pfet_01v8_lvt[id])*1e6
let vgs_m1_v = v(xlna.gate) - v(src)
let vds_m1_v = v(xlna.cas) - v(src)
let vds_replica_v = v(xlna.rcas)
let lna_power_mw = -i(vdd)*v(vdd)*1000
print id_m1_ma ibias_ua vgs_m1_v vds_m1_v vds_replica_v lna_power_mw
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
let added = onoise_spectrum^2 - onoise_rs^2
let nf_db = 10*log10(1 + added/source_share)
print nf_db

* NOISE CONTRIBUTORS AT CODE 16
* The noise plot goes to a file, and the bench's post script ranks the devices in it,
* so that the ranking holds on extracted netlists, whose devices are renumbered.
print all > noise_code16.txt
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

* GAIN TC BUDGET AT CODE 16
* The reference sets ibias at each temperature. With Rin = Rs at the match the
* gain goes as f*gm*|Zd|/(Rs + Rloss + wT*Ls), so gm acts with the weight
* (Rs + Rloss)/(Rs + Rloss + wT*Ls), |Zd| fully and Rloss through the denominator.
* Each term is its swing from -40 to 85 C over 125 C. The rest is what the three
* terms leave of the gain's own swing (match, Cgs and the mixer's capacitance).
alterparam iport2=0
alterparam rsrc=50
foreach t -40 27 85
  if $t < 0
    set tname = m40
  else
    set tname = $t
  end
  alterparam iload=1
  alterparam vac=0
  reset
  option temp=$t
  op
  let rloss = v(antr)/1m + v(lgr)/1m + v(lsr)/1m
  let rls = @r.xloads.xls.r1[resistance]
  set rloss_$tname = "$&rloss"
  set rls_now = "$&rls"
  echo "rloss_ohm_$tname = $&rloss"
  ac lin 1 2.44e9 2.44e9
  let rl = 1/real(1/v(drain))
  let zd = mag(v(drain))
  set zd_$tname = "$&zd"
  echo "rl_ohm_$tname = $&rl"
  echo "zd_ohm_$tname = $&zd"
  alterparam iload=0
  alterparam vac=1
  reset
  option temp=$t
  ac lin 1 2.44e9 2.44e9
  let gain = vm(mix)/0.5
  set gain_$tname = "$&gain"
  * gm from the source current through Ls; the gate capacitances carry only its imaginary part
  let source_current = (v(src) - v(xloads.xls.mid))/$rls_now
  let gm = real(source_current/(v(xlna.gate) - v(src)))*1000
  set gm_$tname = "$&gm"
  echo "gm_ms_$tname = $&gm"
  let gain_db = db(gain)
  echo "gain_db_$tname = $&gain_db"
end
let gains = vector(3)
let gains[0] = $gain_m40
let gains[1] = $gain_27
let gains[2] = $gain_85
let tc_ppm = 1e6*(vecmax(gains) - vecmin(gains))/(125*mean(gains))
let wt_ls = 50 - $rloss_27
let weight_gm = (50 + $rloss_27)/(50 + $rloss_27 + wt_ls)
let swing_gm = weight_gm*($gm_85 - $gm_m40)/$gm_27
let swing_zd = ($zd_85 - $zd_m40)/$zd_27
let swing_rloss = -($rloss_85 - $rloss_m40)/(50 + $rloss_27 + wt_ls)
let swing_gain = ($gain_85 - $gain_m40)/$gain_27
let swing_rest = swing_gain - swing_gm - swing_zd - swing_rloss
let tc_gm_ppm = 1e6*swing_gm/125
let tc_zd_ppm = 1e6*swing_zd/125
let tc_rloss_ppm = 1e6*swing_rloss/125
let tc_rest_ppm = 1e6*swing_rest/125
let tc_slope_ppm = 1e6*swing_gain/125
print weight_gm tc_gm_ppm tc_zd_ppm tc_rloss_ppm tc_rest_ppm tc_slope_ppm tc_ppm
.endc
.end
