# UNITS AND PRIMITIVES

units microns
snap internal

proc paint_box {layer x0 y0 x1 y1} {
    box $x0 $y0 $x1 $y1
    paint $layer
}

# A contact box with its cuts. Magic draws the metals of both planes over it.
proc via {type x0 y0 x1 y1} {
    paint_box $type $x0 $y0 $x1 $y1
}

# Stacked vias centred on x y, from metal BOTTOM up to metal TOP.
proc via_stack {x y top {bottom 1} {size 0.5}} {
    set half [expr {$size / 2.0}]
    for {set level $bottom} {$level < $top} {incr level} {
        paint_box via$level [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

proc port_label {name layer x0 y0 x1 y1 index} {
    box $x0 $y0 $x1 $y1
    label $name c $layer
    port make $index
}

# KIT MOSFET
# The generator puts the guard ring's centre line on the placement point and the cell's
# fixed box. Columns are the source and drain strips, even and odd in turn. Below 0.26 um
# of gate the generator alternates the poly contacts, even fingers below and odd above,
# which also widens the finger pitch.
proc mos {name type w l nf x y args} {
    box $x $y $x $y
    magic::gencell sky130::sky130_fd_pr__$type $name w [expr {double($w) / $nf}] l $l nf $nf guard 1 {*}$args
    select cell $name
    set bbox [box values]
    select clear

    set finger [expr {double($w) / $nf}]
    set interleaved [expr {$nf > 1 && $l < 0.26}]
    set pitch [expr {$interleaved ? $l + 0.33 : $l + 0.29}]
    set gap [expr {[string match p* $type] ? 0.205 : 0.16}]
    set diff_bottom [expr {$y + 0.625 + $gap}]
    set diff_top [expr {$diff_bottom + $finger}]
    set columns {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend columns [expr {$x + 0.57 + $i * $pitch}]
    }
    return [dict create name $name x0 $x y0 $y x1 [expr {[lindex $bbox 2] - 0.265}] \
        y1 [expr {[lindex $bbox 3] - 0.265}] l $l nf $nf pitch $pitch interleaved $interleaved \
        diff_bottom $diff_bottom diff_top $diff_top columns $columns \
        pad_low [list [expr {$y + 0.395}] [expr {$y + 0.625}]] \
        pad_high [list [expr {$diff_top + $gap}] [expr {$diff_top + $gap + 0.23}]]]
}

# Gate bars over the poly contact pads, above and below, joined by a metal1 strap outside
# the guard ring, on the left or, for a mirrored device, on the right. Returns the strap's
# x centre.
proc mos_gate {dev {side left}} {
    set columns [dict get $dev columns]
    set pitch [dict get $dev pitch]
    set first [lindex $columns 0]
    set last [lindex $columns end]
    lassign [dict get $dev pad_low] low0 low1
    lassign [dict get $dev pad_high] high0 high1
    set pad_half [expr {max(0.145, ([dict get $dev l] - 0.04) / 2.0)}]
    if {$side eq "left"} {
        set strap [expr {[dict get $dev x0] - 0.55}]
        set right [expr {$last - $pitch / 2.0 + $pad_half}]
        if {[dict get $dev interleaved] && [dict get $dev nf] % 2 == 0} {
            set right_low [expr {$right - $pitch}]
        } else {
            set right_low $right
        }
        paint_box metal1 [expr {$strap - 0.15}] $low0 $right_low $low1
        paint_box metal1 [expr {$strap - 0.15}] $high0 $right $high1
    } else {
        set strap [expr {[dict get $dev x1] + 0.55}]
        set left [expr {$first + $pitch / 2.0 - $pad_half}]
        paint_box metal1 $left $low0 [expr {$strap + 0.15}] $low1
        paint_box metal1 $left $high0 [expr {$strap + 0.15}] $high1
    }
    paint_box metal1 [expr {$strap - 0.15}] $low0 [expr {$strap + 0.15}] $high1
    return $strap
}

# Source and drain bands on metal2: even columns to the upper band, odd columns to the
# lower one, unless the columns of the upper band are listed.
# Returns {lower_y0 lower_y1 upper_y0 upper_y1 x0 x1}.
proc mos_bands {dev {split 1.2} {upper {}}} {
    set bottom [dict get $dev diff_bottom]
    set top [dict get $dev diff_top]
    set middle [expr {($bottom + $top) / 2.0}]
    set half [expr {$split / 2.0}]
    set columns [dict get $dev columns]
    set x0 [expr {[lindex $columns 0] - 0.13}]
    set x1 [expr {[lindex $columns end] + 0.13}]
    set i 0
    foreach column $columns {
        if {($upper eq {} && $i % 2 == 0) || $i in $upper} {
            via via1 [expr {$column - 0.13}] [expr {$middle + $half}] [expr {$column + 0.13}] $top
        } else {
            via via1 [expr {$column - 0.13}] $bottom [expr {$column + 0.13}] [expr {$middle - $half}]
        }
        incr i
    }
    paint_box metal2 $x0 $bottom $x1 [expr {$middle - $half}]
    paint_box metal2 $x0 [expr {$middle + $half}] $x1 $top
    return [list $bottom [expr {$middle - $half}] [expr {$middle + $half}] $top $x0 $x1]
}

# Contacts along the bottom side of a device's guard ring, with a metal1 strip over them.
proc ring_tie {dev} {
    set x0 [expr {[dict get $dev x0] + 0.4}]
    set x1 [expr {[dict get $dev x1] - 0.4}]
    set y [dict get $dev y0]
    via mcon $x0 [expr {$y - 0.085}] $x1 [expr {$y + 0.085}]
}

proc write_block {cell} {
    select top cell
    file mkdir build/layout
    gds write build/layout/$cell.gds
}
