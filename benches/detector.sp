envelope detectors alone: slope over temperature, ripple and settling

.param freq=2.44g
.param amp_cal=61m amp_start=66.7m amp_end=66.7m t_step=1u

* SUPPLY AND ENABLE
vsup vdd 0 {vdd}
ven det_en 0 {vdd}

* BIAS
* Bench stand-in for the PTAT reference: 5 uA into a W = 4 L = 2 um diode, as in the reference.
ibias vdd nbias 5u
xdiode nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58

* TONES
* The detectors load each input with about 0.53 pF, so the sources are set for 56 mV at cal and mix.
vcal cal_src 0 sin(0 {amp_cal} {freq})
rcal cal_src cal 50
vamp amp 0 pwl(0 {amp_start} {t_step} {amp_start} {t_step+1n} {amp_end} 10u {amp_end})
bmix mix_src 0 v = 0.3 + v(amp)*sin(2*pi*freq*time)
rmix mix_src mix 80

xdet cal mix det_a det_b nbias det_en vdd 0 envelope_detectors

.control
set num_threads=1
save det_b xdet.hold_b
let amp0 = 66.7m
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
  tran 20p 400n 0 20p
  linearize det_b
  let level_hi = mean(v(det_b)[17500,20000])
  alterparam amp_start = $&amp_lo
  alterparam amp_end = $&amp_lo
  reset
  option temp=$&temp_now
  tran 20p 400n 0 20p
  linearize det_b
  let slopes[k] = 1000*(level_hi - mean(v(det_b)[17500,20000]))
  let k = k + 1
end
let slope_m40 = slopes[0]
let slope_27 = slopes[1]
let slope_85 = slopes[2]
echo "slope_mv_db_m40 = $&slope_m40"
echo "slope_mv_db_27 = $&slope_27"
echo "slope_mv_db_85 = $&slope_85"

* RIPPLE AND SETTLING AT THE CORNER TEMPERATURE
* The amplitude falls by 1.7 dB at 400 ns, the slow direction for a peak detector. The error 300 ns
* later is averaged over 24 carrier periods and referred through the 27 C slope.
let amp_up = amp0*10^(1.7/20)
alterparam amp_start = $&amp_up
alterparam amp_end = $&amp0
alterparam t_step = 400n
reset
tran 20p 1500n 0 20p
linearize det_b xdet.hold_b
let ripple = 500*(vecmax(v(det_b)[18000,20000]) - vecmin(v(det_b)[18000,20000]))
let hold_ripple = 500*(vecmax(v(xdet.hold_b)[18000,20000]) - vecmin(v(xdet.hold_b)[18000,20000]))
let level_final = mean(v(det_b)[72500,75000])
let step_mv = 1000*(mean(v(det_b)[19000,20000]) - level_final)
let settle = 1000*(mean(v(det_b)[34500,35000]) - level_final)/slopes[1]
echo "ripple_mv = $&ripple"
echo "settle_err_db = $&settle"
echo hold node ripple $&hold_ripple mV, step $&step_mv mV, final level $&level_final V
.endc
.end
