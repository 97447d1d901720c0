set series_w 200    ;# xsant, xscal
set series_nf 20
set shunt_w 50      ;# xhant, xhcal
set shunt_nf 5
set gate_l 0.15
set spacing 2.0     ;# between guard rings

source [file dirname [info script]]/common.tcl
cellname rename (UNNAMED) antenna_switch
load antenna_switch

# DEVICES, LEFT TO RIGHT
set x 0
foreach {name w nf} [list xhant $shunt_w $shunt_nf xsant $series_w $series_nf \
                         xscal $series_w $series_nf xhcal $shunt_w $shunt_nf] {
    set dev($name) [mos $name nfet_01v8 $w $gate_l $nf $x 0]
    set strap($name) [mos_gate $dev($name)]
    set band($name) [mos_bands $dev($name)]
    ring_tie $dev($name)
    set x [expr {[dict get $dev($name) x1] + $spacing}]
}
set right_edge [expr {$x - $spacing}]

# RF NETS ON METAL2
# Upper bands carry ant and pad_out, the lower bands of the series pair carry rf.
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
set ant_box [join_band xhant xsant 0]
set rf_box [join_band xsant xscal 1]
set pad_box [join_band xscal xhcal 0]

# GROUND
# One metal1 rail over the bottom sides of the guard rings, and the shunt sources dropped
# onto it at the outer ends.
set rail_y0 -0.25
set rail_y1 0.2
paint_box metal1 [expr {$strap(xhant) - 1.5}] $rail_y0 [expr {$right_edge + 1.5}] $rail_y1
lassign $band(xhant) low0 low1 - - x0 -
paint_box metal2 [expr {$strap(xhant) - 1.5}] $rail_y0 $x0 $low1
via via1 [expr {$strap(xhant) - 1.4}] $rail_y0 [expr {$strap(xhant) - 0.6}] $rail_y1
lassign $band(xhcal) low0 low1 - - - x1
paint_box metal2 $x1 $rail_y0 [expr {$right_edge + 1.5}] $low1
via via1 [expr {$right_edge + 0.6}] $rail_y0 [expr {$right_edge + 1.4}] $rail_y1

# GATE BUSES ON METAL3
# sel_ant runs above the row and sel_cal below it. Each strap rises to metal3 at the
# middle of its device, in the gap between the bands.
set top [dict get $dev(xsant) y1]
set ant_bus_y [expr {$top + 1.0}]
set cal_bus_y [expr {$rail_y0 - 1.2}]
foreach {name bus} {xsant ant xhcal ant xscal cal xhant cal} {
    lassign $band($name) - low1 high0 -
    set y [expr {($low1 + $high0) / 2.0}]
    via_stack $strap($name) $y 3
    set bus_y [set ${bus}_bus_y]
    paint_box metal3 [expr {$strap($name) - 0.2}] [expr {min($y, $bus_y)}] \
        [expr {$strap($name) + 0.2}] [expr {max($y, $bus_y)}]
}
set bus_x0 [expr {$strap(xhant) - 1.5}]
set bus_x1 [expr {$right_edge + 1.5}]
paint_box metal3 $bus_x0 [expr {$ant_bus_y - 0.3}] $bus_x1 [expr {$ant_bus_y + 0.3}]
paint_box metal3 $bus_x0 [expr {$cal_bus_y - 0.3}] $bus_x1 [expr {$cal_bus_y + 0.3}]

# PORTS
port_label ant metal2 {*}$ant_box 1
port_label pad_out metal2 {*}$pad_box 2
port_label rf metal2 {*}$rf_box 3
port_label sel_ant metal3 $bus_x0 [expr {$ant_bus_y - 0.3}] [expr {$bus_x0 + 0.6}] [expr {$ant_bus_y + 0.3}] 4
port_label sel_cal metal3 $bus_x0 [expr {$cal_bus_y - 0.3}] [expr {$bus_x0 + 0.6}] [expr {$cal_bus_y + 0.3}] 5
port_label vss metal1 $bus_x0 $rail_y0 [expr {$bus_x0 + 0.6}] $rail_y1 6

write_block antenna_switch
quit -noprompt
