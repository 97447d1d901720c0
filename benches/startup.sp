PTAT reference start-up from a slow supply ramp, from en and from a fast supply ramp

* SUPPLY AND ENABLE
* The supply ramps over 100 us with en following it. en then drops for 10 us to give the
* enable start-up and the off current with the supply steady. At 160 us the supply falls,
* stays off for 20 us and returns over 100 ns, which gives the settling after a fast switch-on.
* det_en follows en on both ramps, and at the enable step rises one clock period after en, the least
* that the state machine leaves.
vsup sup 0 pwl(0 0 100u {vdd} 160u {vdd} 161u 0 181u 0 181.1u {vdd})
rsup sup vdd 1
ven enable 0 pwl(0 0 100u {vdd} 130u {vdd} 130.0001u 0 140u 0 140.0001u {vdd}
+ 160u {vdd} 161u 0 181u 0 181.1u {vdd})
ren enable en 100
vdet det_enable 0 pwl(0 0 100u {vdd} 130u {vdd} 130.0001u 0 140.02u 0 140.0201u {vdd}
+ 160u {vdd} 161u 0 181u 0 181.1u {vdd})
rdet det_enable det_en 100

* REFERENCE
xref en ibias nbias pbias vdd 0 ptat_reference

* IBIAS LOAD, LNA_CORE'S MIRROR INPUT
* The input devices of lna_core's reference mirror, as drawn there: the self-cascode
* diode and the folded copy, whose drain sits on vdd here instead of ycmp.
vmeas ibias ibias_in 0
xmin ibias_in ibias_in nmid 0 sky130_fd_pr__nfet_01v8_lvt w=48 l=1 nf=6 as=13.92 ad=13.92 ps=99.48 pd=99.48
xminb nmid ibias_in 0 0 sky130_fd_pr__nfet_01v8 w=12 l=3 nf=3 as=3.48 ad=3.48 ps=25.74 pd=25.74
xmfold vdd ibias_in fmid 0 sky130_fd_pr__nfet_01v8_lvt w=48 l=1 nf=6 as=13.92 ad=13.92 ps=99.48 pd=99.48
xmfoldb fmid ibias_in 0 0 sky130_fd_pr__nfet_01v8 w=12 l=3 nf=3 as=3.48 ad=3.48 ps=25.74 pd=25.74
cwibias ibias 0 30f

* NBIAS LOAD, THE DETECTOR TAILS
xdet 0 0 det_a det_b en nbias det_en vdd 0 envelope_detectors
cwnbias nbias 0 40f

.control
set num_threads=1
save i(vmeas) i(vsup) vdd
tran 1n 205u 0 10n

let index = vector(length(time))
let iout = i(vmeas)
let supply = v(vdd)

* SLOW RAMP
let final_window = (time ge 125u) * (time le 130u)
let ifinal = mean(iout * final_window) / mean(final_window)
let vfinal = mean(supply * final_window) / mean(final_window)
let idd = -mean(i(vsup) * final_window) / mean(final_window)

* From the supply's first crossing of 95% to the current's last entry into the 2% band before
* the final window. On this ramp the current is in the band before the supply crosses, so the
* figure is negative, and settle_us takes the fast ramp's.
let up = vecmin(index + length(time) * ((supply lt 0.95*vfinal) + (time gt 125u)))
let t95 = time[up-1] + (time[up] - time[up-1]) * (0.95*vfinal - supply[up-1]) / (supply[up] - supply[up-1])
let err = abs(iout - ifinal) / (abs(ifinal) + 1e-12)
let last = vecmax((err gt 0.02) * (time le 125u) * index)
let t0 = time[last]
let t1 = time[last + 1]
let e0 = err[last]
let e1 = err[last + 1]
let tin = t0 + (t1 - t0) * (e0 - 0.02) / (e0 - e1)
let settle_slow = tin - t95

* ENABLE STEP
let off_window = (time ge 135u) * (time le 140u)
let ioff = -mean(i(vsup) * off_window) / mean(off_window)
let on_window = (time ge 150u) * (time le 155u)
let ion = mean(iout * on_window) / mean(on_window)
let err = abs(iout - ion) / (abs(ion) + 1e-12)
let last = vecmax((err gt 0.02) * (time ge 140u) * (time le 155u) * index)
let t0 = time[last]
let t1 = time[last + 1]
let e0 = err[last]
let e1 = err[last + 1]
let ton = t0 + (t1 - t0) * (e0 - 0.02) / (e0 - e1) - 140u

* FAST RAMP
let fast_window = (time ge 200u) * (time le 205u)
let ifast = mean(iout * fast_window) / mean(fast_window)
let up = vecmin(index + length(time) * ((supply lt 0.95*vfinal) + (time lt 181u)))
let t95 = time[up-1] + (time[up] - time[up-1]) * (0.95*vfinal - supply[up-1]) / (supply[up] - supply[up-1])
let err = abs(iout - ifast) / (abs(ifast) + 1e-12)
let last = vecmax((err gt 0.02) * (time ge 181u) * (time le 200u) * index)
let t0 = time[last]
let t1 = time[last + 1]
let e0 = err[last]
let e1 = err[last + 1]
let settle_fast = t0 + (t1 - t0) * (e0 - 0.02) / (e0 - e1) - t95

* The core also starts on the ramp without its start-up device, from
* displacement current, so iref_ua is the lower of the starts.
let iref_ua = ifinal * 1e6
if ion < ifinal
  let iref_ua = ion * 1e6
end
if ifast*1e6 < iref_ua
  let iref_ua = ifast * 1e6
end
let settle_slow_us = settle_slow * 1e6
let settle_fast_us = settle_fast * 1e6
let settle_us = 0
if settle_fast_us > settle_us
  let settle_us = settle_fast_us
end
if settle_slow_us > settle_us
  let settle_us = settle_slow_us
end
let ten_ns = ton * 1e9
let idd_ua = idd * 1e6
let ioff_ua = ioff * 1e6
echo "iref_ua = $&iref_ua"
echo "settle_slow_us = $&settle_slow_us"
echo "settle_fast_us = $&settle_fast_us"
echo "settle_us = $&settle_us"
echo "ten_ns = $&ten_ns"
echo "idd_ua = $&idd_ua"
echo "ioff_ua = $&ioff_ua"
.endc
.end
