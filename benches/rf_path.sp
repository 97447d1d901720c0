RF path from antenna pad to mixer input, antenna mode

.include $ROOT/tb/coil.spice
.include $ROOT/tb/mixer_quad.spice
.include $ROOT/tb/rf_loads.spice
.include $ROOT/tb/bond_pads.spice

.param vsup={vdd}
.param vac=1 iport1=0 iport2=0 iload=0 rsrc=50 enon=1
.param b0=0 b1=0 b2=0 b3=0 b4=1

* SOURCE AND SUPPLIES
* en steps at 20 ns with a 100 ps edge in the transient only. Every logic level
* follows vsup, so the supply steps move the cascode gates as the buffers would.
vdd vdd 0 {vsup}
vs src_in 0 dc 0 ac {vac}
rs src_in ant {rsrc}
xbond ant 0 bond_pad
ven en_in 0 dc {vsup*enon} pwl(0 0 20n 0 20.1n {vsup})
venb en_b_in 0 dc {vsup*(1-enon)} pwl(0 {vsup} 20n {vsup} 20.1n 0)
renb en_b_in en_b 50
ren en_in en 50
vselant selant 0 {vsup}
vselcal selcal 0 0

* REFERENCE AND PATH
xref en ibias nbias pbias vdd 0 ptat_reference
xsw ant pad_out rf selant selcal vdd 0 antenna_switch
xlna rf lg src drain mix c0 c1 c2 c3 c4 c0b c1b c2b c3b c4b en en_b ibias vdd 0 lna_core
xloads rf lg src drain mix vdd 0 rf_loads ls={ls_return}

* DETECTORS, OFF
* Detector B hangs on mix through its coupling capacitor and tunes the drain
* node, and its off-state load depends on nbias, so both come from the front end.
vdeten deten 0 0
xdet 0 mix deta detb en nbias deten vdd 0 envelope_detectors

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
* resistance of the switch, Lg, Ls and Ld reads directly from the operating point.
* A copy of lna_core's load resistor does the same. The switch copies, the second
* mixer and a copy of the detectors take 1 A AC with the drain's, for the switch's
* admittance from each side with the other grounded and the input admittance of the
* mixer and detector. The detector copy has a reference and a supply of its own,
* because a second load on nbias moves the detector on mix, and its input is a
* coupling capacitor, so 1 Gohm gives its node a DC level.
xswr antr padr 0 selant selcal vdd 0 antenna_switch
ir 0 antr dc 1m ac {iload}
xsws 0 pads rfs selant selcal vdd 0 antenna_switch
irs 0 rfs dc 0 ac {iload}
xloadr lgr 0 lsr ldr mixr 0 0 rf_loads
ilg 0 lgr 1m
ils 0 lsr 1m
ild 0 ldr 1m
xrlr rlr 0 0 sky130_fd_pr__res_generic_nd w=6 l=7    ; as xrl1 in lna_core
irl 0 rlr 1m
imr 0 mixr dc 0 ac {iload}
vddr vddr 0 {vsup}
xrefr en ibiasr nbiasr pbiasr vddr 0 ptat_reference
xmibr ibiasr ibiasr 0 0 sky130_fd_pr__nfet_01v8 w=12 l=3 nf=3 as=3.48 ad=3.48 ps=25.74 pd=25.74    ; as lna_core's mirror input
xdetr 0 detr detar detbr en nbiasr deten vddr 0 envelope_detectors
rdetr detr 0 1g
idr 0 detr dc 0 ac {iload}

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
* The gain splits as G = 2*f*gm*|vgs/vs|*|Zd|*|H| with vs the open-circuit source.
* The switch is a pi of Ron with shunts Ya at ant and Yb at rf, which gives the source
* seen from rf, Vth and Zth. Into Lg the path is
*   Zin = RLg + RLs + gm*Ls/Ct + j*(X - 1/(w*Ct) - gm*RLs/(w*Ct)),  vgs = Vth/((Zth + Zin)*j*w*Ct)
*   1/Zd = 1/Rl + 1/(RLd + j*w*Ld) + 1/(Zc + 1/(Ymixer + Ydet)) + Yrest
*   H = 1/(1 + Zc*(Ymixer + Ydet))
*   f = share*Yc/(Yc + gds + j*w*Ccas)
* gm, gds and the gate-source capacitance come from M1's operating point, Yc (gm, gmbs
* and gds of every cascode unit) from theirs, and every loss and admittance from the
* probes. Ct less M1's share, X, Zc, Yrest, share and Ccas are fitted to the simulated
* path at 27 C and held. Each term is the swing that one quantity's own law gives the
* equation from -40 to 85 C, the others held at 27 C, over 125 C. The rest is the
* gain's own slope less the sum of the terms.
alterparam iport2=0
alterparam rsrc=50
foreach t -40 27 85
  if $t < 0
    set tname = m40
  else
    set tname = $t
  end

  * losses and M1's operating point
  alterparam iload=1
  alterparam vac=0
  reset
  option temp=$t
  op
  let gm = @m.xlna.xm1.msky130_fd_pr__nfet_01v8[gm]
  let cgs = @m.xlna.xm1.msky130_fd_pr__nfet_01v8[cgso] - @m.xlna.xm1.msky130_fd_pr__nfet_01v8[cgs]
  let rsw = v(antr)/1m
  let rlg = v(lgr)/1m
  let rls = v(lsr)/1m
  let rl = v(rlr)/1m
  let rld = v(ldr)/1m
  let gds1 = @m.xlna.xm1.msky130_fd_pr__nfet_01v8[gds]
  * every cascode unit, fixed, steered and dumped, at the cas node
  let yc = 0
  let yc = yc + @m.xlna.xmfix.msky130_fd_pr__nfet_01v8[gm] + @m.xlna.xmfix.msky130_fd_pr__nfet_01v8[gmbs] + @m.xlna.xmfix.msky130_fd_pr__nfet_01v8[gds]
  let yc = yc + @m.xlna.xml0.msky130_fd_pr__nfet_01v8[gm] + @m.xlna.xml0.msky130_fd_pr__nfet_01v8[gmbs] + @m.xlna.xml0.msky130_fd_pr__nfet_01v8[gds]
  let yc = yc + @m.xlna.xml1.msky130_fd_pr__nfet_01v8[gm] + @m.xlna.xml1.msky130_fd_pr__nfet_01v8[gmbs] + @m.xlna.xml1.msky130_fd_pr__nfet_01v8[gds]
  let yc = yc + @m.xlna.xml2.msky130_fd_pr__nfet_01v8[gm] + @m.xlna.xml2.msky130_fd_pr__nfet_01v8[gmbs] + @m.xlna.xml2.msky130_fd_pr__nfet_01v8[gds]
  let yc = yc + @m.xlna.xml3.msky130_fd_pr__nfet_01v8[gm] + @m.xlna.xml3.msky130_fd_pr__nfet_01v8[gmbs] + @m.xlna.xml3.msky130_fd_pr__nfet_01v8[gds]
  let yc = yc + @m.xlna.xml4.msky130_fd_pr__nfet_01v8[gm] + @m.xlna.xml4.msky130_fd_pr__nfet_01v8[gmbs] + @m.xlna.xml4.msky130_fd_pr__nfet_01v8[gds]
  let yc = yc + @m.xlna.xmd0.msky130_fd_pr__nfet_01v8[gm] + @m.xlna.xmd0.msky130_fd_pr__nfet_01v8[gmbs] + @m.xlna.xmd0.msky130_fd_pr__nfet_01v8[gds]
  let yc = yc + @m.xlna.xmd1.msky130_fd_pr__nfet_01v8[gm] + @m.xlna.xmd1.msky130_fd_pr__nfet_01v8[gmbs] + @m.xlna.xmd1.msky130_fd_pr__nfet_01v8[gds]
  let yc = yc + @m.xlna.xmd2.msky130_fd_pr__nfet_01v8[gm] + @m.xlna.xmd2.msky130_fd_pr__nfet_01v8[gmbs] + @m.xlna.xmd2.msky130_fd_pr__nfet_01v8[gds]
  let yc = yc + @m.xlna.xmd3.msky130_fd_pr__nfet_01v8[gm] + @m.xlna.xmd3.msky130_fd_pr__nfet_01v8[gmbs] + @m.xlna.xmd3.msky130_fd_pr__nfet_01v8[gds]
  let yc = yc + @m.xlna.xmd4.msky130_fd_pr__nfet_01v8[gm] + @m.xlna.xmd4.msky130_fd_pr__nfet_01v8[gmbs] + @m.xlna.xmd4.msky130_fd_pr__nfet_01v8[gds]
  let gm_op_ms = gm*1000
  let rloss = rsw + rlg + rls
  echo "gm_op_ms_$tname = $&gm_op_ms"
  echo "rloss_ohm_$tname = $&rloss"
  echo "rload_ohm_$tname = $&rl"
  echo "rld_ohm_$tname = $&rld"
  set gm_$tname = "$&gm"
  set cgs_$tname = "$&cgs"
  set rsw_$tname = "$&rsw"
  set rlg_$tname = "$&rlg"
  set rls_$tname = "$&rls"
  set rl_$tname = "$&rl"
  set rld_$tname = "$&rld"
  set gm_now = "$&gm"
  set gds1_$tname = "$&gds1"
  set yc_$tname = "$&yc"
  set rsw_now = "$&rsw"
  let rls_now = @r.xloads.xls.r1[resistance]
  set rls_now = "$&rls_now"

  * admittances of the switch, drain, mixer and detector
  ac lin 1 2.44e9 2.44e9
  let zd = mag(v(drain))
  echo "zd_ohm_$tname = $&zd"
  let zd_re = real(v(drain))
  let zd_im = imag(v(drain))
  let ya_re = real(1/v(antr)) - 1/$rsw_now
  let ya_im = imag(1/v(antr))
  let yb_re = real(1/v(rfs)) - 1/$rsw_now
  let yb_im = imag(1/v(rfs))
  let ymx_re = real(1/v(mixr))
  let ymx_im = imag(1/v(mixr))
  let ydt_re = real(1/v(detr))
  let ydt_im = imag(1/v(detr))
  set zd_re_now = "$&zd_re"
  set zd_im_now = "$&zd_im"
  set zd_re_$tname = "$&zd_re"
  set zd_im_$tname = "$&zd_im"
  set ya_re_$tname = "$&ya_re"
  set ya_im_$tname = "$&ya_im"
  set yb_re_$tname = "$&yb_re"
  set yb_im_$tname = "$&yb_im"
  set ymx_re_$tname = "$&ymx_re"
  set ymx_im_$tname = "$&ymx_im"
  set ydt_re_$tname = "$&ydt_re"
  set ydt_im_$tname = "$&ydt_im"

  * the path itself
  alterparam iload=0
  alterparam vac=1
  reset
  option temp=$t
  ac lin 1 2.44e9 2.44e9
  let gain = vm(mix)/0.5
  let gain_db = db(gain)
  echo "gain_db_$tname = $&gain_db"
  let vgs = v(xlna.gate) - v(src)
  let vgs_re = real(vgs)
  let vgs_im = imag(vgs)
  let h_re = real(v(mix)/v(drain))
  let h_im = imag(v(mix)/v(drain))
  let zd_now = $zd_re_now + j($zd_im_now)
  let f_eff = -v(drain)/(zd_now*$gm_now*vgs)
  let f_re = real(f_eff)
  let f_im = imag(f_eff)
  * the real part of Ls's current over vgs, with Ls's loss at its nominal value, is not gm
  let source_current = (v(src) - v(xloads.xls.mid))/$rls_now
  let gm_ls_ms = real(source_current/vgs)*1000
  echo "gm_ls_ms_$tname = $&gm_ls_ms"
  set gain_$tname = "$&gain"
  set vgs_re_$tname = "$&vgs_re"
  set vgs_im_$tname = "$&vgs_im"
  set h_re_$tname = "$&h_re"
  set h_im_$tname = "$&h_im"
  set f_re_$tname = "$&f_re"
  set f_im_$tname = "$&f_im"
end
let ls = @l.xloads.xls.l1[inductance]
let ld = @l.xloads.xld.l1[inductance]
let w = 2*pi*2.44e9

* quantities at -40, 27 and 85 C
let t_gain = vector(3)
let t_gain[0] = $gain_m40
let t_gain[1] = $gain_27
let t_gain[2] = $gain_85
let t_gm = vector(3)
let t_gm[0] = $gm_m40
let t_gm[1] = $gm_27
let t_gm[2] = $gm_85
let t_cgs = vector(3)
let t_cgs[0] = $cgs_m40
let t_cgs[1] = $cgs_27
let t_cgs[2] = $cgs_85
let t_rsw = vector(3)
let t_rsw[0] = $rsw_m40
let t_rsw[1] = $rsw_27
let t_rsw[2] = $rsw_85
let t_rlg = vector(3)
let t_rlg[0] = $rlg_m40
let t_rlg[1] = $rlg_27
let t_rlg[2] = $rlg_85
let t_rls = vector(3)
let t_rls[0] = $rls_m40
let t_rls[1] = $rls_27
let t_rls[2] = $rls_85
let t_rl = vector(3)
let t_rl[0] = $rl_m40
let t_rl[1] = $rl_27
let t_rl[2] = $rl_85
let t_rld = vector(3)
let t_rld[0] = $rld_m40
let t_rld[1] = $rld_27
let t_rld[2] = $rld_85
let t_gds1 = vector(3)
let t_gds1[0] = $gds1_m40
let t_gds1[1] = $gds1_27
let t_gds1[2] = $gds1_85
let t_yc = vector(3)
let t_yc[0] = $yc_m40
let t_yc[1] = $yc_27
let t_yc[2] = $yc_85
let t_f = vector(3) + j(0)
let t_f[0] = $f_re_m40 + j($f_im_m40)
let t_f[1] = $f_re_27 + j($f_im_27)
let t_f[2] = $f_re_85 + j($f_im_85)
let t_ya = vector(3) + j(0)
let t_ya[0] = $ya_re_m40 + j($ya_im_m40)
let t_ya[1] = $ya_re_27 + j($ya_im_27)
let t_ya[2] = $ya_re_85 + j($ya_im_85)
let t_yb = vector(3) + j(0)
let t_yb[0] = $yb_re_m40 + j($yb_im_m40)
let t_yb[1] = $yb_re_27 + j($yb_im_27)
let t_yb[2] = $yb_re_85 + j($yb_im_85)
let t_ymx = vector(3) + j(0)
let t_ymx[0] = $ymx_re_m40 + j($ymx_im_m40)
let t_ymx[1] = $ymx_re_27 + j($ymx_im_27)
let t_ymx[2] = $ymx_re_85 + j($ymx_im_85)
let t_ydt = vector(3) + j(0)
let t_ydt[0] = $ydt_re_m40 + j($ydt_im_m40)
let t_ydt[1] = $ydt_re_27 + j($ydt_im_27)
let t_ydt[2] = $ydt_re_85 + j($ydt_im_85)
let t_zd = vector(3) + j(0)
let t_zd[0] = $zd_re_m40 + j($zd_im_m40)
let t_zd[1] = $zd_re_27 + j($zd_im_27)
let t_zd[2] = $zd_re_85 + j($zd_im_85)
let t_vgs = vector(3) + j(0)
let t_vgs[0] = $vgs_re_m40 + j($vgs_im_m40)
let t_vgs[1] = $vgs_re_27 + j($vgs_im_27)
let t_vgs[2] = $vgs_re_85 + j($vgs_im_85)
let t_h = vector(3) + j(0)
let t_h[0] = $h_re_m40 + j($h_im_m40)
let t_h[1] = $h_re_27 + j($h_im_27)
let t_h[2] = $h_re_85 + j($h_im_85)

* fitted at 27 C
let zth = 50/(1 + 50*t_ya[1]) + t_rsw[1]
let vth = 1/((1 + 50*t_ya[1])*(1 + zth*t_yb[1]))
let zth = zth/(1 + zth*t_yb[1])
let m = vth/(j(w)*t_vgs[1])
let ct27 = (real(m) - t_gm[1]*ls)/real(zth + t_rlg[1] + t_rls[1])
let ct_other = ct27 - t_cgs[1]
let x_other = (imag(m) + (1 + t_gm[1]*t_rls[1])/w)/ct27 - imag(zth)
let zm27 = 1/(t_ymx[1] + t_ydt[1])
let zc = zm27*(1/t_h[1] - 1)
let yrest = 1/t_zd[1] - 1/t_rl[1] - 1/(t_rld[1] + j(w*ld)) - 1/(zc + zm27)
let share = (t_yc[1] + t_gds1[1])/real(t_yc[1]/t_f[1])
let ccas = share*imag(t_yc[1]/t_f[1])/w

* one term at a time through the equation, then all at once
let tc_terms_ppm = 0
foreach term gm cgs gds1 yc rsw ya yb rlg rls rl rld ymx ydt
  let e_gm = t_gm*0 + t_gm[1]
  let e_cgs = t_cgs*0 + t_cgs[1]
  let e_rsw = t_rsw*0 + t_rsw[1]
  let e_ya = t_ya*0 + t_ya[1]
  let e_yb = t_yb*0 + t_yb[1]
  let e_rlg = t_rlg*0 + t_rlg[1]
  let e_rls = t_rls*0 + t_rls[1]
  let e_rl = t_rl*0 + t_rl[1]
  let e_rld = t_rld*0 + t_rld[1]
  let e_ymx = t_ymx*0 + t_ymx[1]
  let e_ydt = t_ydt*0 + t_ydt[1]
  let e_gds1 = t_gds1*0 + t_gds1[1]
  let e_yc = t_yc*0 + t_yc[1]
  let e_$term = t_$term
  let zth = 50/(1 + 50*e_ya) + e_rsw
  let vth = 1/((1 + 50*e_ya)*(1 + zth*e_yb))
  let zth = zth/(1 + zth*e_yb)
  let ct = ct_other + e_cgs
  let zin = e_rlg + e_rls + e_gm*ls/ct + j(x_other - (1 + e_gm*e_rls)/(w*ct))
  let vgs = vth/((zth + zin)*j(w)*ct)
  let zm = 1/(e_ymx + e_ydt)
  let yd = 1/e_rl + 1/(e_rld + j(w*ld)) + 1/(zc + zm) + yrest
  let f = share*e_yc/(e_yc + e_gds1 + j(w*ccas))
  let g = 2*mag(f)*e_gm*mag(vgs)*mag(zm/(zm + zc))/mag(yd)
  let tc_$term = 1e6*(g[2] - g[0])/(125*t_gain[1])
  let tc_terms_ppm = tc_terms_ppm + tc_$term
end
let e_gm = t_gm
let e_cgs = t_cgs
let e_rsw = t_rsw
let e_ya = t_ya
let e_yb = t_yb
let e_rlg = t_rlg
let e_rls = t_rls
let e_rl = t_rl
let e_rld = t_rld
let e_ymx = t_ymx
let e_ydt = t_ydt
let e_gds1 = t_gds1
let e_yc = t_yc
let zth = 50/(1 + 50*e_ya) + e_rsw
let vth = 1/((1 + 50*e_ya)*(1 + zth*e_yb))
let zth = zth/(1 + zth*e_yb)
let ct = ct_other + e_cgs
let zin = e_rlg + e_rls + e_gm*ls/ct + j(x_other - (1 + e_gm*e_rls)/(w*ct))
let vgs = vth/((zth + zin)*j(w)*ct)
let zm = 1/(e_ymx + e_ydt)
let yd = 1/e_rl + 1/(e_rld + j(w*ld)) + 1/(zc + zm) + yrest
let f = share*e_yc/(e_yc + e_gds1 + j(w*ccas))
let g = 2*mag(f)*e_gm*mag(vgs)*mag(zm/(zm + zc))/mag(yd)
let tc_all = 1e6*(g[2] - g[0])/(125*t_gain[1])
let g_check = g[1]/t_gain[1]

let tc_gm_ppm = tc_gm
let tc_cgs_ppm = tc_cgs
let tc_cascode_ppm = tc_gds1 + tc_yc
let tc_switch_ppm = tc_rsw + tc_ya + tc_yb
let tc_lg_ppm = tc_rlg
let tc_ls_ppm = tc_rls
let tc_load_ppm = tc_rl
let tc_ld_ppm = tc_rld
let tc_mixer_ppm = tc_ymx
let tc_detector_ppm = tc_ydt
let tc_slope_ppm = 1e6*(t_gain[2] - t_gain[0])/(125*t_gain[1])
let tc_rest_ppm = tc_slope_ppm - tc_terms_ppm
let tc_joint_ppm = tc_all - tc_terms_ppm
let tc_ppm = 1e6*(vecmax(t_gain) - vecmin(t_gain))/(125*mean(t_gain))

* what the fitted parts leave: input, drain, output and the cascode's share
let rest_input_ppm = 1e6*((mag(t_vgs[2]) - mag(t_vgs[0]))/mag(t_vgs[1]) - (mag(vgs[2]) - mag(vgs[0]))/mag(vgs[1]))/125
let rest_drain_ppm = 1e6*((mag(t_zd[2]) - mag(t_zd[0]))/mag(t_zd[1]) - (1/mag(yd[2]) - 1/mag(yd[0]))*mag(yd[1]))/125
let rest_cascode_ppm = 1e6*((mag(t_f[2]) - mag(t_f[0]))/mag(t_f[1]) - (mag(f[2]) - mag(f[0]))/mag(f[1]))/125
print tc_gm_ppm tc_cgs_ppm tc_cascode_ppm tc_switch_ppm tc_lg_ppm tc_ls_ppm tc_load_ppm tc_ld_ppm tc_mixer_ppm tc_detector_ppm
print g_check tc_terms_ppm tc_joint_ppm tc_rest_ppm rest_input_ppm rest_drain_ppm rest_cascode_ppm tc_slope_ppm tc_ppm
* SOURCE RETURN INDUCTANCE
* Ls is the source return through the bonds to the board, so it spreads with the assembly.
* Each case runs the loop's search in .ac for the code that gives 12 dB, one bit at a time
* from the MSB, then reads the code between the one found and the next, or past code 0 or 31.
destroy all
alterparam vac=1
alterparam rsrc=50
alterparam iload=0
alterparam iport1=0
alterparam iport2=0
reset
op
let ls_now = @l.xloads.xls.l1[inductance]
set ls_nominal = "$&ls_now"
destroy all
foreach delta 0 -0.2 -0.1 0.1 0.2
  if $delta < 0
    set case = minus
  else
    set case = plus
  end
  let ls_case = $ls_nominal + $delta*1e-9
  alterparam ls_return = $&ls_case

  * noise at code 16
  alterparam b0=0
  alterparam b1=0
  alterparam b2=0
  alterparam b3=0
  alterparam b4=1
  reset
  noise v(mix) vs lin 1 2.44e9 2.44e9 1
  let source_share = onoise_rs^2*290/(@rs[temp] + 273.15)
  let nf_now = 10*log10(1 + (onoise_spectrum^2 - onoise_rs^2)/source_share)
  set nf16 = "$&nf_now"
  destroy all

  * search for 12 dB, whose first step is code 16
  set code = 0
  foreach weight 16 8 4 2 1
    let try = $code + $weight
    foreach k 0 1 2 3 4
      let bit = floor(try/2^$k) - 2*floor(try/2^($k + 1))
      alterparam b$k = $&bit
    end
    reset
    ac lin 1 2.44e9 2.44e9
    let gain_try = db(vm(mix)/0.5)
    if $weight = 16
      set gain16 = "$&gain_try"
    end
    if gain_try < 12
      set code = "$&try"
    end
    destroy all
  end
  let low = $code
  if low > 30
    let low = 30
  end
  set low = "$&low"
  foreach step 0 1
    let try = $low + $step
    foreach k 0 1 2 3 4
      let bit = floor(try/2^$k) - 2*floor(try/2^($k + 1))
      alterparam b$k = $&bit
    end
    reset
    ac lin 1 2.44e9 2.44e9
    let gain_try = db(vm(mix)/0.5)
    set gain_step$step = "$&gain_try"
    destroy all
  end
  let code_for_12 = $low + (12 - $gain_step0)/($gain_step1 - $gain_step0)

  if $delta = 0
    set gain16_nominal = "$gain16"
    set nf16_nominal = "$nf16"
    let ls_nh = $ls_nominal*1e9
    echo "ls_nominal_nh = $&ls_nh"
    echo "ls_code_nominal = $&code_for_12"
  else
    let size = 10*abs($delta)
    set name = "{$case}0p$&size"
    let gain_change = $gain16 - $gain16_nominal
    let nf_change = $nf16 - $nf16_nominal
    echo "gain_ls_{$name}_db = $&gain_change"
    echo "nf_ls_{$name}_db = $&nf_change"
    echo "code_ls_{$name} = $&code_for_12"
  end
  if $delta = -0.2
    echo "ls_code_minus = $&code_for_12"
  end
  if $delta = 0.2
    echo "ls_code_plus = $&code_for_12"

    * noise at the code nearest 12 dB
    let landing = floor(code_for_12 + 0.5)
    if landing > 31
      let landing = 31
    end
    if landing < 0
      let landing = 0
    end
    foreach k 0 1 2 3 4
      let bit = floor(landing/2^$k) - 2*floor(landing/2^($k + 1))
      alterparam b$k = $&bit
    end
    echo "ls_plus_landing_code = $&landing"
    reset
    noise v(mix) vs lin 1 2.44e9 2.44e9 1
    let source_share = onoise_rs^2*290/(@rs[temp] + 273.15)
    let nf_ls_plus_db = 10*log10(1 + (onoise_spectrum^2 - onoise_rs^2)/source_share)
    print nf_ls_plus_db
    destroy all
  end
end
.endc

* SOURCE RETURN INDUCTANCE
.param ls_return=0.4n
.end
