Antenna switch alone: loss of each arm between 50 ohm ports at 2.44 GHz

* SUPPLY
vsup vdd 0 {vdd}

* ANTENNA MODE
* The selects are static here, so each is fed through 1 kohm in place of its kit buffer.
* The antenna port is driven from 50 ohm, rf is loaded by 50 ohm and pad_out by the pad's
* 50 ohm output.
rselant1 vdd sel_ant1 1k
rselcal1 sel_cal1 0 1k
vs1 src1 0 dc 0 ac 1
rs1 src1 ant1 50
rload1 rf1 0 50
rpad1 pad1 0 50
xant ant1 pad1 rf1 sel_ant1 sel_cal1 0 antenna_switch

* CALIBRATION MODE
rselant2 sel_ant2 0 1k
rselcal2 vdd sel_cal2 1k
vs2 src2 0 dc 0 ac 1
rs2 src2 pad2 50
rload2 rf2 0 50
rant2 ant2 0 50
xcal ant2 pad2 rf2 sel_ant2 sel_cal2 0 antenna_switch

* OUTPUT MATCH OF THE ANTENNA ARM
rselant3 vdd sel_ant3 1k
rselcal3 sel_cal3 0 1k
vs3 src3 0 dc 0 ac 1
rs3 src3 rf3 50
rant3 ant3 0 50
rpad3 pad3 0 50
xout ant3 pad3 rf3 sel_ant3 sel_cal3 0 antenna_switch

.control
set num_threads=1
ac lin 1 2.44g 2.44g
let s21 = 2*v(rf1)/v(src1)
let s22 = 2*v(rf3)/v(src3) - 1
let il_ant = -db(s21)
let il_cal = -db(2*v(rf2)/v(src2))
let asymmetry = il_cal - il_ant
let available = -10*log10(mag(s21)^2/(1-mag(s22)^2))
echo "il_db = $&il_ant"
echo "il_cal_db = $&il_cal"
echo "arm_asymmetry_db = $&asymmetry"
echo "loss_available_db = $&available"
.endc
.end
