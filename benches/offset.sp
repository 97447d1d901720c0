detector pair and comparator offset referred to the detector inputs

.param freq=2.44g
.param amp_cal=61m amp_mix=66.7m

* SUPPLY AND ENABLE
* en starts the reference at 5 ns and det_en follows 5 ns later, as on the first clock edge.
vsup vdd 0 {vdd}
ven en_src 0 pwl(0 0 5n 0 5.1n {vdd})
ren en_src en 100
vdet det_en_src 0 pwl(0 0 10n 0 10.1n {vdd})
rdet det_en_src det_en 100

* REFERENCE
xref en ibias nbias pbias vdd 0 ptat_reference
xreplica ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58

* TONES
* The detectors load each input with about 0.53 pF, so the sources are set for 56 mV at cal and mix.
vcal cal_src 0 sin(0 {amp_cal} {freq})
rcal cal_src cal 50
vmix mix_src 0 sin(0.3 {amp_mix} {freq})
rmix mix_src mix 80

* STROBE
vstb strobe_src 0 pulse(0 {vdd} 300n 100p 100p 20n 1)
rstb strobe_src strobe 100

xdet cal mix det_a det_b en nbias det_en vdd 0 envelope_detectors
xcmp det_b det_a strobe decision vdd 0 strongarm_comparator

.control
set num_threads=1
save cal mix decision

* The tran step is a twentieth of the carrier period, so the linearised record holds whole periods.
* Samples 13680 to 14639 are the 48 periods before the strobe at 300 ns. The decision is read at 319 ns,
* just before the edge that ends the strobe, on which the state machine reads the decision.
let period = 1/2.44g
let tick = period/20
set tick_value = $&tick
let first = 13680
let last = 14639
let read_index = floor(319n/tick)

* SEARCH STATE
let amp_try = 66.7m
let gain_mix = 1
let node_cal = 0
let node_mix = 0
let lo_src = 0
let hi_src = 0
let diff_high = 8
let diff_low = -8
let diff_mv = 0
let dec_now = 0
let n = 0

* BINARY SEARCH ON THE MIX AMPLITUDE
* The first step runs near equal input amplitudes and sets the bracket to 8 mV either side of cal.
* The first step lands about 3 mV from the trip point, not at it, so seven steps leave a bracket of
* 0.08 to 0.17 mV and the midpoint is within 0.09 mV of the trip point.
while n < 7
  alterparam amp_mix = $&amp_try
  reset
  tran $tick_value 320n 0 20p
  rusage tranpoints accept rejected traniter trantime
  linearize cal mix decision
  let phase = 2*pi*2.44g*time
  let cal_i = mean(v(cal)[first,last]*sin(phase[first,last]))
  let cal_q = mean(v(cal)[first,last]*cos(phase[first,last]))
  let mix_i = mean(v(mix)[first,last]*sin(phase[first,last]))
  let mix_q = mean(v(mix)[first,last]*cos(phase[first,last]))
  let node_cal = 2*sqrt(cal_i^2 + cal_q^2)
  let node_mix = 2*sqrt(mix_i^2 + mix_q^2)
  let diff_mv = 1000*(node_mix - node_cal)
  let dec_now = v(decision)[read_index]
  if n = 0
    let gain_mix = node_mix/amp_try
    let lo_src = (node_cal - 8m)/gain_mix
    let hi_src = (node_cal + 8m)/gain_mix
  end
  if dec_now > 0.5
    let hi_src = amp_try
    let diff_high = diff_mv
  else
    let lo_src = amp_try
    let diff_low = diff_mv
  end
  echo step $&n input difference $&diff_mv mV decision $&dec_now
  let amp_try = (lo_src + hi_src)/2
  let n = n + 1
end

let offset = (diff_high + diff_low)/2
echo "offset_mv = $&offset"
.endc
.end
