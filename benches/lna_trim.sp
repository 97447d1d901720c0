LNA core alone: gain at code 31 over code 0 into a fixed resistive load

.include $ROOT/tb/coil.spice

.param b0=1 b1=1 b2=1 b3=1 b4=1

* SUPPLY AND BIAS
* ibias is the 36 uA that the reference gives at tt, so M1 sits near its 4.3 mA.
vdd vdd 0 {vdd}
ven en 0 {vdd}
venb en_b 0 0
iref vdd ibias dc 36u

* INPUT AND LOAD
* rf is driven from 50 ohm and reaches lg through the bench Lg coil. src returns
* through Ls and a 0 V source that reads M1's current. The drain is fed from vdd
* through the bench Ld coil, and mix sees 233 ohm, the mixer quad's input resistance.
vs in 0 dc 0 ac 1
rs in rf 50
xlg rf lg coil l=7.5n
vsrc srcm 0 0
xls src srcm coil l=0.4n
xld vdd drain coil l=2.8n
rmix mix 0 233
xlna rf lg src drain mix c0 c1 c2 c3 c4 c0b c1b c2b c3b c4b en en_b ibias vdd 0 lna_core

* TRIM CODE
vb0 b0n 0 {b0*vdd}
vb1 b1n 0 {b1*vdd}
vb2 b2n 0 {b2*vdd}
vb3 b3n 0 {b3*vdd}
vb4 b4n 0 {b4*vdd}
vb0b b0bn 0 {(1-b0)*vdd}
vb1b b1bn 0 {(1-b1)*vdd}
vb2b b2bn 0 {(1-b2)*vdd}
vb3b b3bn 0 {(1-b3)*vdd}
vb4b b4bn 0 {(1-b4)*vdd}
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

.control
set num_threads=1

* CODE 31
op
let id_m1 = i(vsrc)*1000
let ratio = i(vsrc)/36e-6
echo "id_m1_ma = $&id_m1"
echo "m1_to_ibias = $&ratio"
ac lin 1 2.44e9 2.44e9
let g31 = vm(mix)
set g31 = "$&g31"
destroy all

* CODE 0
alterparam b0=0
alterparam b1=0
alterparam b2=0
alterparam b3=0
alterparam b4=0
reset
ac lin 1 2.44e9 2.44e9
let g0 = vm(mix)
let range = 20*log10($g31) - db(g0)
echo "trim_range_db = $&range"
.endc
.end
