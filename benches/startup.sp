PTAT reference start-up from a slow supply ramp and from en

* SUPPLY AND ENABLE
* en follows the supply during the ramp, then drops for 10 us to give the
* enable start-up and the off current with the supply steady.
vsup sup 0 pwl(0 0 100u {vdd})
rsup sup vdd 1
ven enable 0 pwl(0 0 100u {vdd} 130u {vdd} 130.0001u 0 140u 0 140.0001u {vdd})
ren enable en 100

* REFERENCE
xref en ibias nbias pbias vdd 0 ptat_reference

* REPLICA LOAD, 1/100 OF M1
* The diode alone holds ibias near 1.0 V at 35 uA, so no series resistor.
vmeas ibias replica 0
xreplica replica replica 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58

.control
set num_threads=1
save i(vmeas) i(vsup)
tran 1n 160u 0 10n

let index = vector(length(time))
let iout = i(vmeas)

* RAMP
let final_window = (time ge 125u) * (time le 130u)
let ifinal = mean(iout * final_window) / mean(final_window)
let idd = -mean(i(vsup) * final_window) / mean(final_window)
let err = abs(iout - ifinal) / (abs(ifinal) + 1e-12)
let last = vecmax((err gt 0.02) * (time ge 95u) * (time le 130u) * index)
let settle = 0
if last > 0
  let t0 = time[last]
  let t1 = time[last + 1]
  let e0 = err[last]
  let e1 = err[last + 1]
  let settle = t0 + (t1 - t0) * (e0 - 0.02) / (e0 - e1) - 95u
end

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

* The core also starts on the ramp without its start-up device, from
* displacement current, so iref_ua is the lower of the two starts.
let iref_ua = ifinal * 1e6
if ion < ifinal
  let iref_ua = ion * 1e6
end
* Round to the 10 ns time step, the resolution of the run.
let settle_us = floor(settle / 10n + 0.5) * 0.01
let ten_ns = ton * 1e9
let idd_ua = idd * 1e6
let ioff_ua = ioff * 1e6
echo "iref_ua = $&iref_ua"
echo "settle_us = $&settle_us"
echo "ten_ns = $&ten_ns"
echo "idd_ua = $&idd_ua"
echo "ioff_ua = $&ioff_ua"
.endc
.end
