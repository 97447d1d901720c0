detector pair and comparator offset referred to the detector inputs

.include $ROOT/tb/coil.spice
.include $ROOT/tb/mixer_quad.spice
.include $ROOT/tb/bond_pads.spice

.param freq=2.44g
.param amp_cal=112.5m drive=0.752m

* SUPPLY AND ENABLE
* en starts the reference at 5 ns and det_en follows 5 ns later, sooner than the state machine raises
* it (20 to 40 ns after en).
vsup vdd 0 {vdd}
ven en_src 0 pwl(0 0 5n 0 5.1n {vdd})
ren en_src en 100
vdet det_en_src 0 pwl(0 0 10n 0 10.1n {vdd})
rdet det_en_src det_en 100

* STROBES
* The state machine's cadence: the first strobe 800 ns after det_en, then one every 14 cycles
* of 20 ns, each 20 ns wide. A 100 ohm source with 100 ps edges stands in for the kit buffer.
vstb strobe_src 0 pulse(0 {vdd} 810n 100p 100p 20n 280n)
rstb strobe_src strobe 100

* REFERENCE
xref en ibias nbias pbias vdd 0 ptat_reference
xreplica ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
cwnbias nbias 0 40f

* CALIBRATION PORT
* The tester's 50 ohm source drives cal, the pad and the calibration arm of the switch into a
* 50 ohm stand-in for the matched LNA input, as in the decision bench. Both tones ramp up over
* the first 20 ns, so that no step reaches the coupling caps at time zero.
vramp ramp 0 pwl(0 0 20n 1)
bcal cal_src 0 v = {amp_cal}*v(ramp)*sin(2*pi*freq*time)
rcal cal_src cal 50
xpad cal pad_out vdd 0 cal_pad
xsw ant pad_out rf sel_ant sel_cal vdd 0 antenna_switch
xbond_ant ant 0 bond_pad
xbond_cal cal 0 bond_pad
vselcal sel_cal 0 {vdd}
vselant sel_ant 0 0
rant ant 0 50
rlna rf 0 50
cwcal cal 0 40f
cwpad pad_out 0 25f
cwrf rf 0 30f

* LNA OUTPUT
* The cascode is a current source into the drain node with the front end's load resistor and Ld,
* and xcleg for the legs' drain capacitance, as in the decision bench. The search sets the
* drive's level between strobes with alter, and the RC gives the 1 ns step of a code change.
vlevel level 0 dc 1
rlevel level level_rc 1k
clevel level_rc 0 0.3p
bdrive drain 0 i = {drive}*v(level_rc)*v(ramp)*sin(2*pi*freq*time)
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
save cal mix decision

* One transient holds the whole search. It stops after each strobe, reads the decision taken
* 19 ns after the strobe rose, sets the next level with alter and resumes, so every strobe
* comes at the loop's own time and sees the residue of the strobes before it.
let period = 1/2.44g
let tick = period/20
set tick_value = $&tick
let steps = 6
let strobes = vector(steps)*280n + 810n

* SEARCH STATE
let level_try = 1
let gain_mix = 1
let lo_level = 0
let hi_level = 0
set step_high = -1
set step_low = -1
let n = 0

* BINARY SEARCH ON THE MIX LEVEL
* drive puts the first strobe within about 1 mV of balance at tt, and its decision takes a
* bracket 8 mV wide on its side. Five more strobes leave 0.25 mV.
* Ld of the drain stand-in asks for steps under the 20 ps maximum and had one time point in seven
* rejected. trtol 20 keeps the step at 20 ps, where it sits everywhere else, and the tones are read
* from the run itself.
option trtol=20
let t_stop = strobes[0] + 20.2n
stop when time > $&t_stop
tran $tick_value 2231n 0 20p
while n < steps
  let index = vector(length(time))
  let t_read = strobes[n] + 19n
  let k_read = vecmax((time le t_read)*index)
  let dec_now = v(decision)[k_read] gt 0.5
  if n = 0
    * tone at mix per unit level, from the raw points, which sit on the 20 ps maximum step here
    let window = (time gt strobes[0] - 48*period)*(time le strobes[0])
    let phase = 2*pi*2.44g*time
    let mix_dc = mean(v(mix)*window)/mean(window)
    let mix_i = mean((v(mix) - mix_dc)*sin(phase)*window)/mean(window)
    let mix_q = mean((v(mix) - mix_dc)*cos(phase)*window)/mean(window)
    let gain_mix = 2*sqrt(mix_i^2 + mix_q^2)/level_try
    let lo_level = level_try - 8m/gain_mix
    let hi_level = level_try + 8m/gain_mix
  end
  if dec_now
    let hi_level = level_try
    set step_high = "$&n"
  else
    let lo_level = level_try
    set step_low = "$&n"
  end
  echo step $&n level $&level_try decision $&dec_now
  let level_try = (lo_level + hi_level)/2
  let n = n + 1
  alter vlevel dc = $&level_try
  delete all
  if n < steps
    let t_stop = strobes[n] + 20.2n
    stop when time > $&t_stop
  end
  resume
end
rusage tranpoints accept rejected traniter trantime

* INPUT DIFFERENCE AT EACH STROBE
* Tone amplitudes over the 48 carrier periods before each strobe, on the tick grid.
linearize cal mix
let carrier = 2*pi*2.44g*time
let diff_mv = vector(6)
let j = 0
while j < 6
  let last = floor(strobes[j]/tick + 0.5) - 1
  let first = last - 959
  let ci = mean(v(cal)[first,last]*sin(carrier[first,last]))
  let cq = mean(v(cal)[first,last]*cos(carrier[first,last]))
  let mi = mean(v(mix)[first,last]*sin(carrier[first,last]))
  let mq = mean(v(mix)[first,last]*cos(carrier[first,last]))
  let diff_mv[j] = 2000*(sqrt(mi^2 + mq^2) - sqrt(ci^2 + cq^2))
  let diff_now = diff_mv[j]
  echo strobe $&j input difference $&diff_now mV
  let j = j + 1
end

* Without a decision of each sign the trip point lies outside the bracket, and the
* undefined index voids the run.
let offset = (diff_mv[$step_high] + diff_mv[$step_low])/2
echo "offset_mv = $&offset"
.endc
.end
