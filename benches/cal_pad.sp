Calibration pad alone: attenuation between 50 ohm ports at 2.44 GHz

.include $ROOT/tb/bond_pads.spice

vsup vdd 0 {vdd}
vs src 0 dc 0 ac 1
rs src cal 50
xbond cal 0 bond_pad
rload pad_out 0 50

xpad cal pad_out vdd 0 cal_pad

.control
set num_threads=1
ac lin 1 2.44g 2.44g
let atten = -db(2*v(pad_out)/v(src))
let zin = v(cal)/((v(src)-v(cal))/50)
let rin = real(zin)
echo "atten_db = $&atten"
echo "rin_ohm = $&rin"
.endc
.end
