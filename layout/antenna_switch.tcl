set series_w 200    ;# xsant, xscal
set series_nf 20
set shunt_w 560     ;# xhant, xhcal
set shunt_nf 56
set gate_shunt_w 40 ;# xga, xgc
set gate_shunt_nf 4
set gate_l 0.15
set spacing 2.0     ;# between guard rings
set series_split 6.0
set feed_l 20       ;# xrga, xrgc, xrha, xrhc
set path_l 10       ;# xrdc
set diode_w 4       ;# xdp, xdpc
set diode_l 10
set mim_side 8.6    ;# xcpad

source [file dirname [info script]]/common.tcl
cellname rename (UNNAMED) antenna_switch
load antenna_switch

# DEVICES, LEFT TO RIGHT
# The series devices' bands are short, so less of each band lies over the other terminal's
# strips. That took 4 fF off the 39 fF of wiring from ant to rf, most of which is metal1
# sidewall between the strips themselves.
array set split [list xhant 1.2 xsant $series_split xscal $series_split xhcal 1.2]
set x 0
foreach {name w nf} [list xhant $shunt_w $shunt_nf xsant $series_w $series_nf \
                         xscal $series_w $series_nf xhcal $shunt_w $shunt_nf] {
    set dev($name) [mos $name nfet_01v8 $w $gate_l $nf $x 0]
    set strap($name) [mos_gate $dev($name)]
    set band($name) [mos_bands $dev($name) $split($name)]
    ring_tie $dev($name)
    set x [expr {[dict get $dev($name) x1] + $spacing}]
}
set right_edge [expr {$x - $spacing}]
set top [dict get $dev(xsant) y1]

# RF NETS ON METAL2
# ant and pad_out take the lower bands of the shunts and the series pair, rf the upper
# bands of the series pair, and the shunts' upper bands are vss.
proc join_band {left right lower} {
    global band
    lassign $band($left) low0 low1 high0 high1 lx0 lx1
    lassign $band($right) - - - - rx0 rx1
    if {$lower} {
        paint_box metal2 $lx1 $low0 $rx0 $low1
        return [list $lx1 $low0 $rx0 $low1]
    }
    paint_box metal2 $lx1 $high0 $rx0 $high1
    return [list $lx1 $high0 $rx0 $high1]
}
set ant_box [join_band xhant xsant 1]
set rf_box [join_band xsant xscal 0]
set pad_box [join_band xscal xhcal 1]

# GROUND
# One metal1 rail over the bottom sides of the guard rings. The shunts' upper bands leave
# at the outer ends on metal2 and drop onto it, clear of the lower bands.
set rail_y0 -0.25
set rail_y1 0.2
set row_x0 [expr {$strap(xhant) - 1.5}]
set row_x1 [expr {$right_edge + 1.5}]
paint_box metal1 $row_x0 $rail_y0 $row_x1 $rail_y1
lassign $band(xhant) - - high0 high1 x0 -
paint_box metal2 $row_x0 $rail_y0 [expr {$strap(xhant) - 0.8}] $high1
paint_box metal2 $row_x0 $high0 $x0 $high1
via via1 [expr {$row_x0 + 0.1}] $rail_y0 [expr {$strap(xhant) - 0.9}] $rail_y1
lassign $band(xhcal) - - high0 high1 - x1
paint_box metal2 [expr {$x1 + 0.3}] $rail_y0 $row_x1 $high1
paint_box metal2 $x1 $high0 $row_x1 $high1
via via1 [expr {$x1 + 0.4}] $rail_y0 [expr {$row_x1 - 0.1}] $rail_y1

# GATES
# Each strap rises over the top of its ring and goes up on metal2 to its feed resistor.
# The feed resistors stand in a row above the devices.
set via_y [expr {$top + 0.6}]
foreach name {xhant xsant xscal xhcal} {
    paint_box metal1 [expr {$strap($name) - 0.15}] [expr {$top - 1.0}] [expr {$strap($name) + 0.15}] $via_y
}
set res_y [expr {$top + 2.0}]
proc feed {name device} {
    global strap via_y res_y feed_l
    set x $strap($device)
    box [expr {$x - 0.175}] $res_y [expr {$x - 0.175}] $res_y
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name l $feed_l guard 0
    via_stack $x $via_y 2
    via_stack $x [expr {$res_y + 1.08}] 2
    paint_box metal2 [expr {$x - 0.25}] [expr {$via_y - 0.25}] [expr {$x + 0.25}] [expr {$res_y + 1.33}]
    return [expr {$res_y + $feed_l + 3.08}]
}
set head_y [feed xrga xsant]
feed xrgc xscal
feed xrha xhant
feed xrhc xhcal

# SELECT BUSES
# sel_ant on metal3 and sel_cal on metal4 above the feed resistors.
set ant_bus_y [expr {$head_y + 1.5}]
set cal_bus_y [expr {$head_y + 3.0}]
set bus_x0 $row_x0
set bus_x1 $row_x1
paint_box metal3 $bus_x0 [expr {$ant_bus_y - 0.3}] $bus_x1 [expr {$ant_bus_y + 0.3}]
paint_box metal4 $bus_x0 [expr {$cal_bus_y - 0.3}] $bus_x1 [expr {$cal_bus_y + 0.3}]
proc rise {x y0 y1 layer} {
    paint_box $layer [expr {$x - 0.2}] [expr {$y0 - 0.25}] [expr {$x + 0.2}] [expr {$y1 + 0.3}]
}
via_stack $strap(xsant) $head_y 3
rise $strap(xsant) $head_y $ant_bus_y metal3
via_stack $strap(xscal) $head_y 4
rise $strap(xscal) $head_y $cal_bus_y metal4
via_stack $strap(xhcal) $head_y 3
rise $strap(xhcal) $head_y $ant_bus_y metal3
via_stack $strap(xhant) $head_y 4
rise $strap(xhant) $head_y $cal_bus_y metal4

# PARTS BELOW THE RAIL
# The diodes, the DC path and the MIM stand under the shunts, and each reaches its band on a
# metal2 column.
set low_top -1.2
proc up_to_band {x y device} {
    global band
    lassign $band($device) low0 low1
    paint_box metal2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$low0 + 0.5}]
}

# The kit diode's inner ring is its n-well tap and ties down to the vdd line, which runs
# under the DC path. Its outer ring is the guard and ties up to the rail along its top side.
set diode_y [expr {$low_top - 0.7 - $diode_l - 0.925}]
set path_y [expr {$diode_y - 2.0 - $path_l - 4.16}]
set vdd_y [expr {$path_y - 1.5}]
proc diode {name x device} {
    global diode_w diode_l diode_y vdd_y rail_y0
    box $x $diode_y $x $diode_y
    magic::gencell sky130::sky130_fd_pr__diode_pd2nw_05v5 $name w $diode_w l $diode_l guard 1
    set outer_top [expr {$diode_y + $diode_l + 1.54}]
    set ring_x1 [expr {$x + $diode_w + 0.85}]
    via mcon [expr {$x - 0.2}] [expr {$outer_top - 0.085}] [expr {$ring_x1 + 0.3}] [expr {$outer_top + 0.085}]
    paint_box metal1 [expr {$x - 0.3}] [expr {$outer_top - 0.145}] [expr {$ring_x1 + 0.4}] $rail_y0
    via mcon [expr {$x + 0.4}] [expr {$diode_y - 0.085}] [expr {$ring_x1 - 0.4}] [expr {$diode_y + 0.085}]
    paint_box metal1 [expr {$x + 0.34}] [expr {$diode_y - 0.145}] [expr {$ring_x1 - 0.34}] [expr {$diode_y + 0.145}]
    set center [expr {$x + $diode_w / 2.0 + 0.425}]
    paint_box metal1 [expr {$center - 0.3}] $vdd_y [expr {$center + 0.3}] [expr {$diode_y + 0.085}]
    set middle [expr {$diode_y + $diode_l / 2.0 + 0.425}]
    via_stack $center $middle 2
    up_to_band $center $middle $device
}
set x [expr {[dict get $dev(xhant) x0] + 1.2}]
diode xdp $x xhant
set x [expr {[dict get $dev(xhcal) x1] - 1.2 - $diode_w - 0.85}]
diode xdpc $x xhcal
set vdd_x0 [expr {[dict get $dev(xhant) x0]}]
set vdd_x1 [expr {[dict get $dev(xhcal) x1]}]
paint_box metal1 $vdd_x0 [expr {$vdd_y - 0.3}] $vdd_x1 [expr {$vdd_y + 0.3}]

# The DC path hangs under xhant below the diodes: its upper head rises to the rail on
# metal1 and its lower head reaches ant on metal2.
set path_x [expr {[dict get $dev(xhant) x0] + 16.0}]
box $path_x $path_y $path_x $path_y
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 xrdc l $path_l guard 0
set path_center [expr {$path_x + 0.175}]
paint_box metal1 [expr {$path_center - 0.15}] [expr {$path_y + $path_l + 2.2}] [expr {$path_center + 0.15}] $rail_y0
via_stack $path_center [expr {$path_y + 1.08}] 2
up_to_band $path_center [expr {$path_y + 1.08}] xhant

# The gate shunts stand under their series devices, rings tied up to the rail along their
# top sides. Each drain band reaches its series gate on metal3 at the strap, and each gate
# rises to its select bus.
proc gate_shunt {name series bus} {
    global gate_shunt_w gate_shunt_nf gate_l dev strap top low_top rail_y0 via_y ant_bus_y cal_bus_y
    set x [expr {[dict get $dev($series) x0] + 1.5}]
    set y [expr {$low_top - 0.3 - $top}]
    set shunt [mos $name nfet_01v8 $gate_shunt_w $gate_l $gate_shunt_nf $x $y]
    set shunt_strap [mos_gate $shunt]
    lassign [mos_bands $shunt] low0 low1 high0 high1 x0 x1
    set ring_y [dict get $shunt y1]
    set ring_x0 [dict get $shunt x0]
    set ring_x1 [dict get $shunt x1]
    via mcon [expr {$ring_x0 + 0.4}] [expr {$ring_y - 0.085}] [expr {$ring_x1 - 0.4}] [expr {$ring_y + 0.085}]
    paint_box metal1 [expr {$ring_x0 + 0.3}] [expr {$ring_y - 0.145}] [expr {$ring_x1 - 0.3}] $rail_y0
    set tie_x [expr {($x0 + $x1) / 2.0}]
    paint_box metal2 [expr {$tie_x - 0.25}] $high0 [expr {$tie_x + 0.25}] [expr {$ring_y + 0.45}]
    via via1 [expr {$tie_x - 0.2}] [expr {$ring_y + 0.05}] [expr {$tie_x + 0.2}] [expr {$ring_y + 0.45}]
    set drain_x [expr {$x0 + 0.6}]
    set drain_y [expr {($low0 + $low1) / 2.0}]
    via_stack $drain_x $drain_y 3 2
    set gate_x $strap($series)
    paint_box metal3 [expr {$gate_x - 0.2}] [expr {$drain_y - 0.25}] [expr {$drain_x + 0.25}] [expr {$drain_y + 0.25}]
    paint_box metal3 [expr {$gate_x - 0.2}] [expr {$drain_y - 0.25}] [expr {$gate_x + 0.2}] [expr {$via_y + 0.25}]
    via_stack $gate_x $via_y 3
    set middle [expr {($low1 + $high0) / 2.0}]
    if {$bus eq "cal"} {
        via_stack $shunt_strap $middle 4
        rise $shunt_strap $middle $cal_bus_y metal4
    } else {
        via_stack $shunt_strap $middle 3
        rise $shunt_strap $middle $ant_bus_y metal3
    }
}
gate_shunt xga xsant cal
gate_shunt xgc xscal ant

# The MIM stands under xhcal beside the diodes. Its top plate leaves on metal4 to the left
# and comes down to metal2 beside the plate, and its bottom plate's metal4 strip drops to
# the rail.
set mim_x [expr {[dict get $dev(xhcal) x0] + 2.5}]
set mim_y [expr {$low_top - $mim_side - 0.4}]
box $mim_x $mim_y $mim_x $mim_y
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xcpad w $mim_side l $mim_side
set plate_x [expr {$mim_x - 1.5}]
set plate_y [expr {$mim_y + $mim_side / 2.0 + 0.2}]
paint_box metal4 [expr {$plate_x - 0.3}] [expr {$plate_y - 0.6}] [expr {$mim_x + 1.0}] [expr {$plate_y + 0.6}]
via_stack $plate_x $plate_y 4 2
paint_box metal2 [expr {$plate_x - 0.25}] [expr {$plate_y - 0.25}] [expr {$plate_x + 0.25}] [expr {[lindex $band(xhcal) 0] + 0.5}]
set strip_x [expr {$mim_x + $mim_side + 1.6}]
set strip_y [expr {$mim_y + $mim_side / 2.0}]
via_stack $strip_x $strip_y 4
paint_box metal1 [expr {$strip_x - 0.25}] [expr {$strip_y - 0.25}] [expr {$strip_x + 0.25}] $rail_y0

# PORTS
port_label ant metal2 {*}$ant_box 1
port_label pad_out metal2 {*}$pad_box 2
port_label rf metal2 {*}$rf_box 3
port_label sel_ant metal3 $bus_x0 [expr {$ant_bus_y - 0.3}] [expr {$bus_x0 + 0.6}] [expr {$ant_bus_y + 0.3}] 4
port_label sel_cal metal4 $bus_x0 [expr {$cal_bus_y - 0.3}] [expr {$bus_x0 + 0.6}] [expr {$cal_bus_y + 0.3}] 5
port_label vdd metal1 $vdd_x0 [expr {$vdd_y - 0.3}] [expr {$vdd_x0 + 0.6}] [expr {$vdd_y + 0.3}] 6
port_label vss metal1 $bus_x0 $rail_y0 [expr {$bus_x0 + 0.6}] $rail_y1 7

write_block antenna_switch
quit -noprompt
