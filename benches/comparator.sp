StrongARM comparator alone: half-millivolt decisions in both orders

.param level_v={vdd-0.29}
.param step=0.5m

* SUPPLY
vsup vdd 0 {vdd}

* INPUTS
* The level follows the detector preamplifier outputs, about 0.29 V below vdd. Each input comes
* through the preamplifier load (29 kohm poly, 0.25 pF) from a bench source.
* The difference is +, -, -, + for the four strobes, so each sign follows the other once.
vinn inn_src 0 {level_v}
vinp inp_src 0 pwl(0 {level_v+step} 150n {level_v+step} 151n {level_v-step} 350n {level_v-step} 351n {level_v+step} 600n {level_v+step})
xrinp inp_src inp 0 sky130_fd_pr__res_high_po_1p41 l=120
xcinp inp 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xrinn inn_src inn 0 sky130_fd_pr__res_high_po_1p41 l=120
xcinn inn 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* STROBE
* A 100 ohm source with 100 ps edges stands in for the kit buffer that drives strobe.
vstb strobe_src 0 pwl(0 0 100n 0 100.1n {vdd} 120.1n {vdd} 120.2n 0 200n 0 200.1n {vdd} 220.1n {vdd} 220.2n 0
+ 300n 0 300.1n {vdd} 320.1n {vdd} 320.2n 0 400n 0 400.1n {vdd} 420.1n {vdd} 420.2n 0)
rstb strobe_src strobe 100

xcmp inp inn strobe decision vdd 0 strongarm_comparator

.control
set num_threads=1
save decision vsup#branch
tran 20p 1.5u 0 20p
linearize decision vsup#branch

* DECISIONS 15 NS AFTER EACH STROBE
* Samples are 20 ps apart, so sample 6750 is 135 ns.
let half = 0.9
let first = v(decision)[6750]
let second = v(decision)[11750]
let third = v(decision)[16750]
let fourth = v(decision)[21750]
let wrong = 0
if first < half
  let wrong = wrong + 1
end
if second > half
  let wrong = wrong + 1
end
if third > half
  let wrong = wrong + 1
end
if fourth < half
  let wrong = wrong + 1
end
echo "cmp_errors = $&wrong"

* IDLE SUPPLY CURRENT
* Taken 1 us after the last strobe, once the tail node has charged up.
let idle_na = -1e9*mean(vsup#branch[70000,75000])
echo "cmp_idle_na = $&idle_na"
.endc
.end
