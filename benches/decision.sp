open-loop decisions of the detectors and comparator at the state machine's cadence

.include $ROOT/tb/coil.spice
.include $ROOT/tb/mixer_quad.spice
.include $ROOT/tb/bond_pads.spice

.param freq=2.44g phase=0 strobe_on=1
.param amp_cal=112.5m drive=1m
.param d1=1 d2=1 d3=1 d4=1 d5=1 d6=1

* SUPPLY, CLOCK TIMES AND ENABLE
* Clock edges fall at 10 ns + k*20 ns. en rises at 25 ns and det_en follows on the 30 ns edge, sooner
* than the state machine raises it (on its release, the second edge that sees en, 20 to 40 ns after
* en), so the reference has less time to start than in the loop. With WAIT_CYCLES = 27 and BIT_CYCLES = 14 the
* strobes rise 40 cycles after that edge and every 14 cycles after, and each decision is read on the
* edge that ends the strobe, where the trim steps the gain.
vsup vdd 0 {vdd}
ven en_src 0 pwl(0 0 25n 0 25.1n {vdd})
ren en_src en 100
vdet det_en_src 0 pwl(0 0 30n 0 30.1n {vdd})
rdet det_en_src det_en 100

* STROBE
* A 100 ohm source with 100 ps edges stands in for the kit buffer.
vstb strobe_src 0 pwl(0 0 830n 0 830.1n {vdd*strobe_on} 850n {vdd*strobe_on} 850.1n 0
+ 1110n 0 1110.1n {vdd*strobe_on} 1130n {vdd*strobe_on} 1130.1n 0
+ 1390n 0 1390.1n {vdd*strobe_on} 1410n {vdd*strobe_on} 1410.1n 0
+ 1670n 0 1670.1n {vdd*strobe_on} 1690n {vdd*strobe_on} 1690.1n 0
+ 1950n 0 1950.1n {vdd*strobe_on} 1970n {vdd*strobe_on} 1970.1n 0)
rstb strobe_src strobe 100

* REFERENCE
xref en ibias nbias pbias vdd 0 ptat_reference
xreplica ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
cwnbias nbias 0 40f

* CALIBRATION PORT
* The tester's 50 ohm source drives cal, the pad and the calibration arm of the switch into a
* 50 ohm stand-in for the matched LNA input. The antenna port is terminated. Both tones ramp up over
* the first 20 ns, so that no tone phase steps the DC of the coupling caps at time zero.
vramp ramp 0 pwl(0 0 20n 1)
bcal cal_src 0 v = {amp_cal}*v(ramp)*sin(2*pi*freq*time + {phase}*pi/180)
rcal cal_src cal 50
xpad cal pad_out vdd 0 cal_pad
xsw ant pad_out rf sel_ant sel_cal vdd 0 antenna_switch
vselcal sel_cal 0 {vdd}
vselant sel_ant 0 0
rant ant 0 50
xbond_ant ant 0 bond_pad
xbond_cal cal 0 bond_pad
rlna rf 0 50
cwcal cal 0 40f
cwpad pad_out 0 25f
cwrf rf 0 30f

* LNA OUTPUT
* The cascode is a current source into the drain node, which carries the load resistor and Ld of
* the front end (lna_core xrl1, rf_loads XLd). xcleg stands in for the cascode legs' drain
* capacitance, about 0.19 pF from the front end's drain admittance at code 16, tt.
* Cout couples to mix, which carries the mixer quad. The amplitude steps by the levels d1 to d6, each
* taking 1 ns, as a code change does, at the edge that ends each strobe.
vamp amp 0 pwl(0 {d1} 850n {d1} 851n {d2} 1130n {d2} 1131n {d3} 1410n {d3} 1411n {d4}
+ 1690n {d4} 1691n {d5} 1970n {d5} 1971n {d6})
bdrive drain 0 i = {drive}*v(amp)*v(ramp)*sin(2*pi*freq*time + {phase}*pi/180)
xrl drain vdd 0 sky130_fd_pr__res_generic_nd w=6 l=7
xld vdd drain coil l=5.5n
xcleg drain 0 sky130_fd_pr__cap_mim_m3_1 w=9.7 l=9.7
xcout drain mix sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xmixer mix vlo vcm 0 mixer_quad
vlo vlo 0 1.2
vcm vcm 0 0.3
cwmix mix 0 40f

* DETECTORS AND COMPARATOR
xdet cal mix det_a det_b en nbias det_en vdd 0 envelope_detectors
xcmp det_b det_a strobe decision vdd 0 strongarm_comparator
cwdeta det_a 0 15f
cwdetb det_b 0 15f
cwstb strobe 0 20f
cwdec decision 0 10f

.control
set num_threads=1
let cal_amp = 0
let mix_amp = 0
let drive_bal = 0
let work_a = 0
let work_b = 0
let half = 0
let phase_now = 0
let p = 0

* Gain steps as the trim would make them: +0.8, -0.8, +0.4, -0.4, +0.2 dB about balance.
let steps = vector(6)
let steps[0] = 0.8
let steps[1] = -0.8
let steps[2] = 0.4
let steps[3] = -0.4
let steps[4] = 0.2
let steps[5] = 0.8
let level1 = 10^(steps[0]/20)
let level2 = 10^(steps[1]/20)
let level3 = 10^(steps[2]/20)
let level4 = 10^(steps[3]/20)
let level5 = 10^(steps[4]/20)
let level6 = 10^(steps[5]/20)

* STROBE TIMES
let strobes = vector(5)
let strobes[0] = 830n
let strobes[1] = 1110n
let strobes[2] = 1390n
let strobes[3] = 1670n
let strobes[4] = 1950n
let tick = 20p

* Levels are means over the 2 ns before each strobe, on a 20 ps grid.
let filt_a_ref = vector(5)
let filt_b_ref = vector(5)
let diff_ref = vector(5)
let filt_a_now = vector(5)
let filt_b_now = vector(5)
let diff_now = vector(5)

let phases = vector(3)
let phases[0] = 0
let phases[1] = 120
let phases[2] = 240
let errors = 0
let errors_big = 0
let disturb_max = 0
let disturb_diff_max = 0
let first_level_max = 0

* BALANCE
* A run with the detectors on sets the drive that puts equal tones at cal and mix. The
* detectors load both nodes differently on and off at this amplitude, so an off-state run would
* miss balance by about 0.4 dB. The tones are read at 740 to 757 ns, just before the first
* strobe: read at 250 ns, while detector B's load on mix still settled from enable, the balance
* was 0.2 dB off at the strobes at ss_cold and the +0.2 dB step arrived at -0.006 dB.
alterparam strobe_on = 0
reset
save cal mix vdd
tran 20p 760n 0 20p
rusage tranpoints accept rejected traniter trantime
linearize cal mix vdd
let half = 0.5*v(vdd)[0]
let carrier = 2*pi*2.44g*time
let ci = mean(v(cal)[37000,37839]*sin(carrier[37000,37839]))
let cq = mean(v(cal)[37000,37839]*cos(carrier[37000,37839]))
let mi = mean(v(mix)[37000,37839]*sin(carrier[37000,37839]))
let mq = mean(v(mix)[37000,37839]*cos(carrier[37000,37839]))
let cal_amp = 2*sqrt(ci^2 + cq^2)
let mix_amp = 2*sqrt(mi^2 + mq^2)
let drive_bal = 1m*cal_amp/mix_amp
echo balance drive $&drive_bal A, tones at cal $&cal_amp V and at mix $&mix_amp V for 1 mA

* Detector B's load on mix depends on the tone's amplitude, so the drive scaled from 1 mA
* missed balance by about 0.2 dB at ss_cold. A second run at that drive corrects it.
set drive_first = "$&drive_bal"
alterparam drive = $&drive_bal
reset
tran 20p 760n 0 20p
rusage tranpoints accept rejected traniter trantime
linearize cal mix vdd
let carrier = 2*pi*2.44g*time
let ci = mean(v(cal)[37000,37839]*sin(carrier[37000,37839]))
let cq = mean(v(cal)[37000,37839]*cos(carrier[37000,37839]))
let mi = mean(v(mix)[37000,37839]*sin(carrier[37000,37839]))
let mq = mean(v(mix)[37000,37839]*cos(carrier[37000,37839]))
let cal_amp = 2*sqrt(ci^2 + cq^2)
let mix_amp = 2*sqrt(mi^2 + mq^2)
let drive_bal = $drive_first*cal_amp/mix_amp
let half = 0.5*v(vdd)[0]
echo balance drive $&drive_bal A after the second run, tones at cal $&cal_amp V and at mix $&mix_amp V

alterparam drive = $&drive_bal
alterparam d1 = $&level1
alterparam d2 = $&level2
alterparam d3 = $&level3
alterparam d4 = $&level4
alterparam d5 = $&level5
alterparam d6 = $&level6

* REFERENCE RUN WITHOUT STROBES
* The same tones and steps, then 600 ns more at +0.8 dB, whose end gives each output's working level
* at the first strobe.
alterparam strobe_on = 0
alterparam phase = 0
reset
save xdet.filt_a xdet.filt_b
tran 20p 2570n 0 20p
rusage tranpoints accept rejected traniter trantime
linearize xdet.filt_a xdet.filt_b
let fa = v(xdet.filt_a)
let fb = v(xdet.filt_b)
let j = 0
while j < 5
  let k = floor(strobes[j]/tick + 0.5)
  let filt_a_ref[j] = mean(fa[k-100,k-1])
  let filt_b_ref[j] = mean(fb[k-100,k-1])
  let diff_ref[j] = filt_b_ref[j] - filt_a_ref[j]
  let j = j + 1
end
let k_end = length(fa) - 1
let work_a = mean(fa[k_end-100,k_end])
let work_b = mean(fb[k_end-100,k_end])
let first_err_a = 1000*(filt_a_ref[0] - work_a)
let first_err_b = 1000*(filt_b_ref[0] - work_b)
echo working level filt_a $&work_a V, filt_b $&work_b V
echo "first_level_err_a_mv = $&first_err_a"
echo "first_level_err_b_mv = $&first_err_b"

* DECISION RUNS AT THREE TONE PHASES
alterparam strobe_on = 1
let p = 0
while p < 3
  let phase_now = phases[p]
  alterparam phase = $&phase_now
  reset
  save xdet.filt_a xdet.filt_b det_a det_b decision cal mix
  tran 20p 1980n 0 20p
  rusage tranpoints accept rejected traniter trantime
  linearize xdet.filt_a xdet.filt_b det_a det_b decision cal mix
  let fa = v(xdet.filt_a)
  let fb = v(xdet.filt_b)
  let da = v(det_a)
  let db = v(det_b)
  let dec = v(decision)
  let carrier = 2*pi*2.44g*time
  let j = 0
  while j < 5
    let k = floor(strobes[j]/tick + 0.5)
    let filt_a_now[j] = mean(fa[k-100,k-1])
    let filt_b_now[j] = mean(fb[k-100,k-1])
    let diff_now[j] = filt_b_now[j] - filt_a_now[j]
    let out_a = mean(da[k-100,k-1])
    let out_b = mean(db[k-100,k-1])

    * Tone amplitudes over the 41 carrier periods before the strobe.
    let span = 840
    let ci = mean(v(cal)[k-span,k-1]*sin(carrier[k-span,k-1]))
    let cq = mean(v(cal)[k-span,k-1]*cos(carrier[k-span,k-1]))
    let mi = mean(v(mix)[k-span,k-1]*sin(carrier[k-span,k-1]))
    let mq = mean(v(mix)[k-span,k-1]*cos(carrier[k-span,k-1]))
    let ratio_db = 20*log10(sqrt(mi^2 + mq^2)/sqrt(ci^2 + cq^2))
    let cal_mv = 2000*sqrt(ci^2 + cq^2)

    * Decision 19 ns after the strobe rises, just before the edge that reads it.
    let k_read = floor((strobes[j] + 19n)/tick + 0.5)
    let got = dec[k_read] gt half
    let want = ratio_db gt 0
    if got <> want
      let errors = errors + 1
      if abs(steps[j]) > 0.7
        let errors_big = errors_big + 1
      end
      let step_now = steps[j]
      echo wrong decision: phase $&phase_now strobe $&j step $&step_now dB
    end
    let pair_mv = 1000*diff_now[j]
    let level_a = filt_a_now[j]
    let level_b = filt_b_now[j]
    let step_now = steps[j]
    echo phase $&phase_now strobe $&j step $&step_now dB tones $&ratio_db dB cal $&cal_mv mV filt_a $&level_a filt_b $&level_b pair $&pair_mv mV det_a $&out_a det_b $&out_b decision $&got

    * What the earlier strobes leave, against the run without strobes.
    if j > 0
      let disturb_a = 1000*abs(filt_a_now[j] - filt_a_ref[j])
      let disturb_b = 1000*abs(filt_b_now[j] - filt_b_ref[j])
      let disturb_d = 1000*abs(diff_now[j] - diff_ref[j])
      if disturb_a > disturb_max
        let disturb_max = disturb_a
      end
      if disturb_b > disturb_max
        let disturb_max = disturb_b
      end
      if disturb_d > disturb_diff_max
        let disturb_diff_max = disturb_d
      end
    end
    let j = j + 1
  end
  let lead_a = 1000*abs(filt_a_now[0] - work_a)
  let lead_b = 1000*abs(filt_b_now[0] - work_b)
  if lead_a > first_level_max
    let first_level_max = lead_a
  end
  if lead_b > first_level_max
    let first_level_max = lead_b
  end
  let p = p + 1
end

echo "decision_errors = $&errors"
echo "decision_errors_08db = $&errors_big"
echo "first_level_err_mv = $&first_level_max"
echo "strobe_residue_mv = $&disturb_max"
echo "strobe_residue_pair_mv = $&disturb_diff_max"
.endc
.end
