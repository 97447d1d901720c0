envelope detectors alone: slope over temperature, ripple, settling, enable and load on mix

.param freq=2.44g
.param amp_cal=115m amp_start=96m amp_end=96m t_step=1u
.param en_start={vdd} en_end={vdd} t_rise=50n t_fall=1650n ref_start={vdd}

* SUPPLY AND ENABLE
vsup vdd 0 {vdd}
ven det_en_src 0 pwl(0 {en_start} {t_rise} {en_start} {t_rise+100p} {vdd} {t_fall} {vdd} {t_fall+100p} {en_end})
ren det_en_src det_en 100

* REFERENCE
* en rises 5 ns before det_en, sooner than the state machine raises det_en (20 to 40 ns after en). In the
* slope and settling runs both start high and the reference starts from its transient.
vref en_src 0 pwl(0 {ref_start} {t_rise-5n} {ref_start} {t_rise-4.9n} {vdd})
rref en_src en 100
xref en ibias nbias pbias vdd 0 ptat_reference
xreplica ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58

* CAL FEED
* 50 ohm source with a 50 ohm load standing in for the pad, 56 mV at cal.
vcal cal_src 0 sin(0 {amp_cal} {freq})
rcal cal_src cal 50
rpad cal 0 50

* MIX FEED
* As in the front end: the LNA drain through Cout, the mixer bias and the mixer input capacitance.
* The AC source on the bias feed only drives the admittance measurement. 56 mV at mix.
vamp amp 0 pwl(0 {amp_start} {t_step} {amp_start} {t_step+1n} {amp_end} 10u {amp_end})
bmix mix_src 0 v = v(amp)*sin(2*pi*freq*time)
rmix mix_src mix_ser 80
cout mix_ser mix 5p
rbias mix mix_cm 5.1k
vcm mix_cm 0 dc 0.3 ac 1
cmix mix 0 0.5p
vprobe mix mix_det 0

xdet cal mix_det det_a det_b en nbias det_en vdd 0 envelope_detectors

.control
set num_threads=1
save xdet.filt_b xdet.hold_b
let amp0 = 96m
let half_db = 10^(0.5/20)
let amp_hi = amp0*half_db
let amp_lo = amp0/half_db
let temps = vector(3)
let temps[0] = -40
let temps[1] = 27
let temps[2] = 85
let slopes = vector(3)
let level_hi = 0

* SLOPE AT THREE TEMPERATURES
* Records are linearised on the 20 ps grid, so sample k is at k*20 ps.
let k = 0
while k < 3
  let temp_now = temps[k]
  alterparam amp_start = $&amp_hi
  alterparam amp_end = $&amp_hi
  reset
  option temp=$&temp_now
  tran 20p 600n 0 20p
  rusage tranpoints accept rejected traniter trantime
  linearize xdet.filt_b
  let level_hi = mean(v(xdet.filt_b)[27500,30000])
  alterparam amp_start = $&amp_lo
  alterparam amp_end = $&amp_lo
  reset
  option temp=$&temp_now
  tran 20p 600n 0 20p
  rusage tranpoints accept rejected traniter trantime
  linearize xdet.filt_b
  let slopes[k] = 1000*(level_hi - mean(v(xdet.filt_b)[27500,30000]))
  let k = k + 1
end
let slope_m40 = slopes[0]
let slope_27 = slopes[1]
let slope_85 = slopes[2]
echo "slope_mv_db_m40 = $&slope_m40"
echo "slope_mv_db_27 = $&slope_27"
echo "slope_mv_db_85 = $&slope_85"

* RIPPLE AND SETTLING AT THE CORNER TEMPERATURE
* The amplitude falls by 1.7 dB at 1.5 us, the slow direction for a peak detector. The error 260 ns
* later, where the next strobe comes 13 cycles after a code change, is averaged over 24 carrier periods and
* referred through the 27 C slope. The reference starts at time zero, and the step waits 1.5 us
* because both outputs still drift together by about 1 mV over the first microsecond. The pair
* error, B less A with A at a steady tone, is printed beside it.
let amp_up = amp0*10^(1.7/20)
alterparam amp_start = $&amp_up
alterparam amp_end = $&amp0
alterparam t_step = 1500n
reset
save xdet.filt_a xdet.filt_b xdet.hold_b
tran 20p 3000n 0 20p
rusage tranpoints accept rejected traniter trantime
linearize xdet.filt_a xdet.filt_b xdet.hold_b
let ripple = 500*(vecmax(v(xdet.filt_b)[73000,75000]) - vecmin(v(xdet.filt_b)[73000,75000]))
let hold_ripple = 500*(vecmax(v(xdet.hold_b)[73000,75000]) - vecmin(v(xdet.hold_b)[73000,75000]))
let level_final = mean(v(xdet.filt_b)[147500,150000])
let step_mv = 1000*(mean(v(xdet.filt_b)[74000,75000]) - level_final)
let settle = 1000*(mean(v(xdet.filt_b)[87500,88000]) - level_final)/slopes[1]
let pair = v(xdet.filt_b) - v(xdet.filt_a)
let pair_settle = 1000*(mean(pair[87500,88000]) - mean(pair[147500,150000]))/slopes[1]
echo "settle_pair_err_db = $&pair_settle"
echo "ripple_mv = $&ripple"
echo "settle_err_db = $&settle"
echo hold node ripple $&hold_ripple mV, step $&step_mv mV, final level $&level_final V

* ENABLE
* en rises at 45 ns, det_en at 50 ns, and det_en falls at 1650 ns with both tones on. The first strobe
* comes 800 ns after det_en rises. The step is sampled 20 times a carrier period, so 20 samples
* average one period. The pair is read at the detector outputs, ahead of the preamplifier.
alterparam amp_start = $&amp0
alterparam amp_end = $&amp0
alterparam t_step = 1u
alterparam en_start = 0
alterparam en_end = 0
alterparam ref_start = 0
reset
let tick = 1/2.44g/20
set tick_value = $&tick
save cal mix xdet.filt_a xdet.filt_b
tran $tick_value 2200n 0 20p
rusage tranpoints accept rejected traniter trantime
linearize cal mix xdet.filt_a xdet.filt_b
let tick = 1/2.44g/20
let diff = v(xdet.filt_b) - v(xdet.filt_a)
let k_strobe = floor(850n/tick)
let k_settled = floor(1600n/tick)
let settled = mean(diff[k_settled-2000,k_settled])
let enable_err = 1000*(diff[k_strobe] - settled)
echo "enable_err_mv = $&enable_err"

* Node amplitudes over the last 50 periods before det_en falls, for reference.
let phase = 2*pi*2.44g*time
let first = k_settled - 999
let cal_i = mean(v(cal)[first,k_settled]*sin(phase[first,k_settled]))
let cal_q = mean(v(cal)[first,k_settled]*cos(phase[first,k_settled]))
let mix_i = mean(v(mix)[first,k_settled]*sin(phase[first,k_settled]))
let mix_q = mean(v(mix)[first,k_settled]*cos(phase[first,k_settled]))
let node_cal = 2000*sqrt(cal_i^2 + cal_q^2)
let node_mix = 2000*sqrt(mix_i^2 + mix_q^2)
echo tone at cal $&node_cal mV, at mix $&node_mix mV, settled difference $&settled V

* Mix DC is the mean over each carrier period, taken against its value before each edge.
let k_rise = floor(50n/tick)
let k_fall = floor(1650n/tick)
let before_rise = mean(v(mix)[k_rise-400,k_rise-1])
let before_fall = mean(v(mix)[k_fall-400,k_fall-1])
let mix_step = 0
let k = k_rise
let k_last = length(time) - 21
while k < k_last
  let reference = before_rise
  if k >= k_fall
    let reference = before_fall
  end
  let excursion = 1000*abs(mean(v(mix)[k,k+19]) - reference)
  if excursion > mix_step
    let mix_step = excursion
  end
  let k = k + 20
end
echo "mix_step_mv = $&mix_step"

* LOAD ON MIX, DET_EN HIGH AND LOW
alterparam en_start = {vdd}
alterparam ref_start = {vdd}
reset
op
let nbias_op = v(nbias)
echo operating point with det_en high: nbias $&nbias_op V
ac lin 1 2.44g 2.44g
let y_on = i(vprobe)/v(mix_det)
let cin_on = 1e15*imag(y_on)/(2*pi*2.44g)
let gin_on = 1e6*real(y_on)
echo "cin_on_ff = $&cin_on"
echo "gin_on_us = $&gin_on"
alterparam en_start = 0
reset
ac lin 1 2.44g 2.44g
let y_off = i(vprobe)/v(mix_det)
let cin_off = 1e15*imag(y_off)/(2*pi*2.44g)
let gin_off = 1e6*real(y_off)
echo "cin_off_ff = $&cin_off"
echo "gin_off_us = $&gin_off"
.endc
.end
