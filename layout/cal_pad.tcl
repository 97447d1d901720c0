set shunt_l 3.14    ;# xsi*
set legs 3
set leg_w 5.73
set series_l 5.03   ;# xse, res_generic_nd
set output_l 5.05   ;# xso, res_generic_nd
set diff_w 6
set spacing 2.0     ;# between guard rings
set diode_w 4       ;# xdn, xdp
set diode_l 10

source [file dirname [info script]]/common.tcl
cellname rename (UNNAMED) cal_pad
load cal_pad

# KIT RESISTOR ARRAY
# Legs stand vertically side by side. The heads of each end are joined on metal1.
proc legs {name l x} {
    global legs leg_w
    box $x 0 $x 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_5p73 $name w $leg_w l $l nx $legs guard 1
    select cell $name
    set x1 [expr {[lindex [box values] 2] - 0.265}]
    select clear
    set first [expr {$x + 0.585}]
    set last [expr {$x1 - 0.585}]
    set body_top [expr {2.645 + $l}]
    set low [list 0.625 2.67]
    set high [list [expr {$body_top - 0.025}] [expr {$body_top + 2.02}]]
    paint_box metal1 $first [lindex $low 0] $last [lindex $low 1]
    paint_box metal1 $first [lindex $high 0] $last [lindex $high 1]
    return [dict create x0 $x x1 $x1 first $first last $last low $low high $high]
}

# KIT DIFFUSION RESISTOR
# One device in its guard ring. Its heads are metal1 strips 0.43 um high across the width,
# the lower one 0.555 um above the ring's centre line.
proc diffusion {name l x} {
    global diff_w
    box $x 0 $x 0
    magic::gencell sky130::sky130_fd_pr__res_generic_nd $name w $diff_w l $l guard 1
    select cell $name
    set x1 [expr {[lindex [box values] 2] - 0.265}]
    select clear
    set center [expr {($x + $x1) / 2.0}]
    set first [expr {$center - $diff_w / 2.0}]
    set last [expr {$center + $diff_w / 2.0}]
    set low [list 0.555 0.985]
    set high [list [expr {$l + 1.095}] [expr {$l + 1.525}]]
    return [dict create x0 $x x1 $x1 first $first last $last low $low high $high]
}

set input [legs xsi $shunt_l 0]
set series [diffusion xse $series_l [expr {[dict get $input x1] + $spacing}]]
set output [diffusion xso $output_l [expr {[dict get $series x1] + $spacing}]]
set right_edge [dict get $output x1]

# CAL
# Upper heads of the input shunt and of the series arm.
lassign [dict get $input high] cal_y0 -
lassign [dict get $series high] - cal_y1
paint_box metal1 [dict get $input first] $cal_y0 [dict get $series last] $cal_y1

# PAD_OUT
# A metal2 plate from the lower heads of the series arm over to the upper heads of the
# output shunt, with vias along both.
lassign [dict get $series low] low0 low1
lassign [dict get $output high] high0 high1
paint_box metal2 [dict get $series first] $low0 [dict get $output last] $high1
via via1 [expr {[dict get $series first] + 0.1}] [expr {$low0 + 0.06}] \
    [expr {[dict get $series last] - 0.1}] [expr {$low1 - 0.06}]
via via1 [expr {[dict get $output first] + 0.1}] [expr {$high0 + 0.06}] \
    [expr {[dict get $output last] - 0.1}] [expr {$high1 - 0.06}]

# GROUND
# A metal1 rail over the bottom sides of the guard rings, joined to the lower heads of
# both shunt arms.
set rail_y0 -0.25
set rail_y1 0.2
paint_box metal1 -1.0 $rail_y0 [expr {$right_edge + 1.0}] $rail_y1
foreach arm [list $input $series $output] {
    via mcon [expr {[dict get $arm x0] + 0.4}] -0.085 [expr {[dict get $arm x1] - 0.4}] 0.085
}
foreach arm [list $input $output] {
    paint_box metal1 [dict get $arm first] $rail_y0 [dict get $arm last] [lindex [dict get $arm low] 1]
}

# ESD DIODES
# Left of the input shunt. Both rings of the n+ diode and the guard of the p+ diode tie
# down to the rail along their lower sides, the p+ diode's well tap ties to vdd along its
# top side, and the centres reach cal on metal2.
set diode_y 1.5
proc diode {name type x} {
    global diode_w diode_l diode_y rail_y0
    box $x $diode_y $x $diode_y
    magic::gencell sky130::sky130_fd_pr__diode_$type $name w $diode_w l $diode_l guard 1
    set ring_x1 [expr {$x + $diode_w + 0.85}]
    set outer_bottom [expr {$diode_y - 0.69}]
    via mcon [expr {$x - 0.2}] [expr {$outer_bottom - 0.085}] [expr {$ring_x1 + 0.3}] [expr {$outer_bottom + 0.085}]
    if {$type eq "pw2nd_05v5"} {
        via mcon [expr {$x + 0.4}] [expr {$diode_y - 0.085}] [expr {$ring_x1 - 0.4}] [expr {$diode_y + 0.085}]
        paint_box metal1 [expr {$x - 0.3}] $rail_y0 [expr {$ring_x1 + 0.4}] [expr {$diode_y + 0.145}]
    } else {
        paint_box metal1 [expr {$x - 0.3}] $rail_y0 [expr {$ring_x1 + 0.4}] [expr {$outer_bottom + 0.145}]
        set inner_top [expr {$diode_y + $diode_l + 0.85}]
        via mcon [expr {$x + 0.4}] [expr {$inner_top - 0.085}] [expr {$ring_x1 - 0.4}] [expr {$inner_top + 0.085}]
        paint_box metal1 [expr {$x + 0.34}] [expr {$inner_top - 0.145}] [expr {$ring_x1 - 0.34}] [expr {$inner_top + 0.145}]
    }
    set center [expr {$x + $diode_w / 2.0 + 0.425}]
    via_stack $center [expr {$diode_y + $diode_l / 2.0 + 0.425}] 2
    return $center
}
set diode_x [expr {-$diode_w - 3.625}]
set center_n [diode xdn pw2nd_05v5 $diode_x]
set center_p [diode xdp pd2nw_05v5 [expr {$diode_x - 7.5}]]
set diode_mid [expr {$diode_y + $diode_l / 2.0 + 0.425}]
set cal_x [expr {[dict get $input first] + 0.5}]
paint_box metal2 [expr {$center_p - 0.25}] [expr {$diode_mid - 0.25}] [expr {$cal_x + 0.25}] [expr {$diode_mid + 0.25}]
via_stack $cal_x $diode_mid 2
paint_box metal1 [expr {$diode_x - 7.5 - 1.0}] $rail_y0 -1.0 $rail_y1
set vdd_x [expr {$diode_x - 7.5 + 0.34}]
set vdd_y [expr {$diode_y + $diode_l + 0.85}]

# PORTS
port_label cal metal1 [dict get $input first] $cal_y0 [expr {[dict get $input first] + 1.0}] $cal_y1 1
port_label pad_out metal2 [dict get $output last] $high0 [expr {[dict get $output last] - 1.0}] $high1 2
port_label vdd metal1 $vdd_x [expr {$vdd_y - 0.145}] [expr {$vdd_x + 0.6}] [expr {$vdd_y + 0.145}] 3
port_label vss metal1 -1.0 $rail_y0 0 $rail_y1 4

write_block cal_pad
quit -noprompt
