detector pair balance with equal tones at cal and mix, referred to the detector inputs

.param freq=2.44g
.param amp_cal=61m amp_mix=66.7m

* SUPPLY AND ENABLE
* en and det_en are high from the start, so the operating point is the enabled one.
vsup vdd 0 {vdd}
ven en 0 {vdd}
vdet det_en 0 {vdd}

* BIAS
* 15 uA into a diode of the reference's nbias size stands in for the reference, which keeps
* the run short. The pair sees the same nbias on both sides either way.
ibias vdd nbias dc 15u
xdiode nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=12 l=2 nf=3 as=3.48 ad=3.48 ps=25.74 pd=25.74

* TONES
* The sources are set for about 56 mV at each node, as in the offset bench. The amplitudes
* are measured at cal and mix and their difference is taken out of the figure.
vcal cal_src 0 sin(0 {amp_cal} {freq})
rcal cal_src cal 50
vmix mix_src 0 sin(0.3 {amp_mix} {freq})
rmix mix_src mix 80

xdet cal mix det_a det_b en nbias det_en vdd 0 envelope_detectors

.control
set num_threads=1
save cal mix det_a det_b

* The tran step is a twentieth of the carrier period, so the linearised record holds whole
* periods. Samples 16120 to 17079 are the last 48 periods before 350 ns.
let period = 1/2.44g
let tick = period/20
set tick_value = $&tick
let first = 16120
let last = 17079
let amp_base = 66.7m
let amp_step = 1.2m
let pair = vector(2)
let input = vector(2)

* BASE RUN AND A RUN WITH MIX ABOUT 1 MV LARGER
let n = 0
while n < 2
  let amp_now = amp_base + n*amp_step
  alterparam amp_mix = $&amp_now
  reset
  tran $tick_value 350n 0 20p
  linearize cal mix det_a det_b
  let phase = 2*pi*2.44g*time
  let cal_i = mean(v(cal)[first,last]*sin(phase[first,last]))
  let cal_q = mean(v(cal)[first,last]*cos(phase[first,last]))
  let mix_i = mean(v(mix)[first,last]*sin(phase[first,last]))
  let mix_q = mean(v(mix)[first,last]*cos(phase[first,last]))
  let input[n] = 2000*(sqrt(mix_i^2 + mix_q^2) - sqrt(cal_i^2 + cal_q^2))
  let pair[n] = 1000*mean(v(det_b)[first,last] - v(det_a)[first,last])
  let pair_now = pair[n]
  let input_now = input[n]
  echo run $&n: mix less cal $&input_now mV at the inputs, det_b less det_a $&pair_now mV
  let n = n + 1
end

* The gain is the slope between the two runs, output difference over input difference.
let gain = (pair[1] - pair[0])/(input[1] - input[0])
let offset = pair[0]/gain - input[0]
echo pair gain $&gain
echo "pair_offset_mv = $&offset"
.endc
.end
