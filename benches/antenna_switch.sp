Antenna switch alone: loss of each arm and isolation between 50 ohm ports at 2.44 GHz

.include $ROOT/tb/bond_pads.spice
.include $ROOT/cells/cal_pad.spice

* SUPPLY
vsup vdd 0 {vdd}

* ANTENNA MODE
* The selects are static here, so each is fed through 1 kohm in place of its kit buffer.
* The antenna port is driven from 50 ohm through its bond pad, rf is loaded by 50 ohm and
* pad_out by the pad's 50 ohm output.
rselant1 vdd sel_ant1 1k
rselcal1 sel_cal1 0 1k
vs1 src1 0 dc 0 ac 1
rs1 src1 ant1 50
xbond1 ant1 0 bond_pad
rload1 rf1 0 50
rpad1 pad1 0 50
xant ant1 pad1 rf1 sel_ant1 sel_cal1 vdd 0 antenna_switch

* CALIBRATION MODE
rselant2 sel_ant2 0 1k
rselcal2 vdd sel_cal2 1k
vs2 src2 0 dc 0 ac 1
rs2 src2 pad2 50
rload2 rf2 0 50
rant2 ant2 0 50
xbond2 ant2 0 bond_pad
xcal ant2 pad2 rf2 sel_ant2 sel_cal2 vdd 0 antenna_switch

* OUTPUT MATCH OF THE ANTENNA ARM
rselant3 vdd sel_ant3 1k
rselcal3 sel_cal3 0 1k
vs3 src3 0 dc 0 ac 1
rs3 src3 rf3 50
rant3 ant3 0 50
xbond3 ant3 0 bond_pad
rpad3 pad3 0 50
xout ant3 pad3 rf3 sel_ant3 sel_cal3 vdd 0 antenna_switch

* ANTENNA TO RF IN CALIBRATION MODE
* pad_out is held by the pad's 50 ohm output, as in the calibration arm's own case.
rselant4 sel_ant4 0 1k
rselcal4 vdd sel_cal4 1k
vs4 src4 0 dc 0 ac 1
rs4 src4 ant4 50
xbond4 ant4 0 bond_pad
rload4 rf4 0 50
rpad4 pad4 0 50
xisoant ant4 pad4 rf4 sel_ant4 sel_cal4 vdd 0 antenna_switch

* CALIBRATION PORT TO RF IN ANTENNA MODE
* Through the calibration pad, from 50 ohm at cal with its bond pad, the antenna terminated.
rselant5 vdd sel_ant5 1k
rselcal5 sel_cal5 0 1k
vs5 src5 0 dc 0 ac 1
rs5 src5 cal5 50
xbond5 cal5 0 bond_pad
xpad5 cal5 pad5 vdd 0 cal_pad
rload5 rf5 0 50
rant5 ant5 0 50
xbond5a ant5 0 bond_pad
xisocal ant5 pad5 rf5 sel_ant5 sel_cal5 vdd 0 antenna_switch

.control
set num_threads=1
ac lin 1 2.44g 2.44g
let s21 = 2*v(rf1)/v(src1)
let s22 = 2*v(rf3)/v(src3) - 1
let il_ant = -db(s21)
let il_cal = -db(2*v(rf2)/v(src2))
let asymmetry = il_cal - il_ant
let available = -10*log10(mag(s21)^2/(1-mag(s22)^2))
let iso_ant = -db(2*v(rf4)/v(src4))
let iso_cal = -db(2*v(rf5)/v(src5))
echo "il_db = $&il_ant"
echo "il_cal_db = $&il_cal"
echo "arm_asymmetry_db = $&asymmetry"
echo "loss_available_db = $&available"
echo "iso_ant_db = $&iso_ant"
echo "iso_cal_db = $&iso_cal"
.endc
.end
