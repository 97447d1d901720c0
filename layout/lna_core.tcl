set m1_w 312.5       ;# xm1, 125 fingers of 2.5 um
set m1_nf 125
set rf_l 0.15
set fix_w 60         ;# xmfix, 24 units
set fix_nf 24
set unit_w 2.5       ;# steering pair of bit k: 2^k units
set rep_w 12.5       ;# xmrep
set rep_nf 5
set repc_w 7.5       ;# xmrepc
set repc_nf 3
set sink_w 2.5       ;# xmsink, one finger
set switch_w 1       ;# xoffy, xoffg
set upper_w 48       ;# xmin, xmfold, low-Vt upper halves
set upper_l 1
set upper_nf 6
set mirror_w 12      ;# xminb, xmfoldb
set mirror_l 3
set mirror_nf 3
set pmos_w 24        ;# xprd1 to xprd5, xprc, xpu
set pmos_l 1
set pmos_nf 4
set rg_l 1.5         ;# res_high_po_0p35
set rl_w 6           ;# res_generic_nd
set rl_l 7
set cex_size 13.2
set cdc_size 38.7
set cout_size 50
set decap_size 22.2
set spacing 3.0      ;# between guard rings
set drop_pitch 3.0   ;# along a band
set cap_spacing 3.0
set cas_depth 8.0    ;# cas bus plate below the row

source [file dirname [info script]]/common.tcl
cellname rename (UNNAMED) lna_core
load lna_core

# TERMINAL DROPS
# Every terminal rises on a metal4 column to the metal3 track of its net in the channel
# above the device row, and every capacitor terminal comes down to it from the row of
# MIMs above the channel. cas alone stays in the row, on its own bus.
set drops {}
proc drop {x y net {width 0.4}} {
    global drops
    lappend drops [list $x $y $net $width]
}

# Points along a band. Two bands of one device take alternate points (phase 0 and 1), and
# a band with room for one point only takes its centre (phase centre).
proc band_points {x0 x1 {phase 0}} {
    global drop_pitch
    set x0 [expr {$x0 + 0.35}]
    set x1 [expr {$x1 - 0.35}]
    set count [expr {max(1, int(($x1 - $x0) / $drop_pitch))}]
    if {$count == 1} {
        switch $phase {
            0 {return [list $x0]}
            1 {return [list $x1]}
            default {return [list [expr {($x0 + $x1) / 2.0}]]}
        }
    }
    set step [expr {($x1 - $x0) / $count}]
    set offset [expr {$phase eq "1" ? 0.75 : 0.25}]
    set points {}
    for {set i 0} {$i < $count} {incr i} {
        lappend points [expr {$x0 + ($i + $offset) * $step}]
    }
    return $points
}

proc gate_up {dev strap net} {
    set y [expr {[dict get $dev y1] + 0.6}]
    paint_box metal1 [expr {$strap - 0.15}] [lindex [dict get $dev pad_high] 0] [expr {$strap + 0.15}] $y
    via_stack $strap $y 4
    drop $strap $y $net
}

proc ring_up {dev x net} {
    ring_tie $dev
    set y [dict get $dev y0]
    paint_box metal1 [expr {[dict get $dev x0] + 0.3}] [expr {$y - 0.2}] [expr {max([dict get $dev x1] - 0.3, $x)}] [expr {$y + 0.2}]
    paint_box metal1 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    via_stack $x $y 4
    drop $x $y $net
}

proc band_drops {band which net {phase 0}} {
    lassign $band low0 low1 high0 high1 x0 x1
    if {$which eq "low"} {
        set y [expr {($low0 + $low1) / 2.0}]
    } else {
        set y [expr {($high0 + $high1) / 2.0}]
    }
    foreach x [band_points $x0 $x1 $phase] {
        via_stack $x $y 4 2
        drop $x $y $net
    }
}

# A multi-finger device with its odd columns on net low and its even columns on net high.
# The body ties to the row rail unless a net is given.
proc banded {name type w l nf x low gate high {body {}} {split 1.2}} {
    set dev [mos $name $type $w $l $nf $x 0]
    gate_up $dev [mos_gate $dev] $gate
    set band [mos_bands $dev $split]
    band_drops $band low $low
    band_drops $band high $high 1
    if {$body eq ""} {
        ring_tie $dev
    } else {
        ring_up $dev [expr {[dict get $dev x1] + 0.1}] $body
    }
    return $dev
}

# A one-finger device. Each column leaves sideways on metal2 to a stack outside the ring.
proc single {name type w l x left gate right} {
    set dev [mos $name $type $w $l 1 $x 0]
    gate_up $dev [mos_gate $dev] $gate
    lassign [dict get $dev columns] column0 column1
    set y [expr {([dict get $dev diff_bottom] + [dict get $dev diff_top]) / 2.0}]
    set out_left [expr {[dict get $dev x0] - 1.35}]
    set out_right [expr {[dict get $dev x1] + 0.6}]
    via via1 [expr {$column0 - 0.13}] [expr {$y - 0.16}] [expr {$column0 + 0.13}] [expr {$y + 0.16}]
    via via1 [expr {$column1 - 0.13}] [expr {$y - 0.16}] [expr {$column1 + 0.13}] [expr {$y + 0.16}]
    paint_box metal2 [expr {$out_left - 0.25}] [expr {$y - 0.16}] [expr {$column0 + 0.13}] [expr {$y + 0.16}]
    paint_box metal2 [expr {$column1 - 0.13}] [expr {$y - 0.16}] [expr {$out_right + 0.25}] [expr {$y + 0.16}]
    via_stack $out_left $y 4 2
    via_stack $out_right $y 4 2
    drop $out_left $y $left
    drop $out_right $y $right
    ring_tie $dev
    return $dev
}

# A kit resistor standing in its guard ring, tied to the row rail. The heads of the
# narrow poly resistor sit over each other, so its lower one leaves sideways on metal1 to
# a stack right of the ring.
proc resistor {name type l x low high {w {}}} {
    box $x 0 $x 0
    if {$w eq ""} {
        magic::gencell sky130::sky130_fd_pr__$type $name l $l guard 1
    } else {
        magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l guard 1
    }
    select cell $name
    lassign [box values] bx0 - bx1 -
    select clear
    set x1 [expr {$bx1 - 0.265}]
    set center [expr {($bx0 + $bx1) / 2.0}]
    if {$type eq "res_generic_nd"} {
        set low_y 0.77
        set high_y [expr {1.31 + $l}]
    } else {
        set low_y 1.65
        set high_y [expr {3.64 + $l}]
    }
    if {$type eq "res_high_po_0p35"} {
        paint_box metal1 [expr {$center - 0.125}] 1.4 [expr {$x1 + 1.25}] 1.9
        via_stack [expr {$x1 + 1.0}] $low_y 4
        drop [expr {$x1 + 1.0}] $low_y $low
        via_stack $center $high_y 4
        drop $center $high_y $high
    } else {
        via_stack [expr {$center - 1.5}] $low_y 4
        drop [expr {$center - 1.5}] $low_y $low
        via_stack [expr {$center + 1.5}] $high_y 4
        drop [expr {$center + 1.5}] $high_y $high
    }
    set dev [dict create x0 $x x1 $x1 y0 0]
    ring_tie $dev
    return $dev
}

proc next_x {dev} {
    global spacing
    return [expr {[dict get $dev x1] + $spacing}]
}

# GATE BIAS RESISTOR
set x 0
set dev [resistor xrg res_high_po_0p35 $rg_l $x gate gbias]
set rail_x0 -1.0
set x [next_x $dev]

# INPUT DEVICE
# The gate is a metal1 plate over the upper poly contacts and the ring, with stacks to
# the gate track between the source stacks, and both gate bars are strapped at both
# ends. src rises from the even columns, and the odd columns are cas.
set m1 [mos xm1 nfet_01v8 $m1_w $rf_l $m1_nf $x 0]
set strap [mos_gate $m1]
mos_gate $m1 right
gate_up $m1 $strap gate
set m1_band [mos_bands $m1]
band_drops $m1_band high src
lassign $m1_band - - - - m1_x0 m1_x1
set plate_y0 [lindex [dict get $m1 pad_high] 0]
set plate_y1 [expr {[dict get $m1 y1] + 1.0}]
paint_box metal1 $m1_x0 $plate_y0 $m1_x1 $plate_y1
foreach gx [band_points $m1_x0 $m1_x1 1] {
    set gy [expr {[dict get $m1 y1] + 0.6}]
    via_stack $gx $gy 4
    drop $gx $gy gate
}
ring_tie $m1
set cas_devices [list $m1_band]
set x [next_x $m1]

# FIXED CASCODE AND STEERING PAIRS
# Every cascode has its odd columns on cas, so the lower bands join into one cas bus.
proc cascode {name w nf x gate high} {
    global rf_l cas_devices
    set dev [mos $name nfet_01v8 $w $rf_l $nf $x 0]
    gate_up $dev [mos_gate $dev] $gate
    set band [mos_bands $dev]
    band_drops $band high $high centre
    ring_tie $dev
    lappend cas_devices $band
    return $dev
}
set dev [cascode xmfix $fix_w $fix_nf $x vdd drain]
set x [next_x $dev]
foreach bit {4 3 2 1 0} {
    set nf [expr {1 << $bit}]
    set w [expr {$unit_w * $nf}]
    set dev [cascode xml$bit $w $nf $x c$bit drain]
    set x [next_x $dev]
    set dev [cascode xmd$bit $w $nf $x c${bit}b vdd]
    set x [next_x $dev]
}

lassign [lindex $cas_devices 0] cas_y0 cas_y1 - - cas_x0 -
lassign [lindex $cas_devices end] - - - - - cas_x1
# The bus widens below the row on metal3 and metal4, because a few ohms along it
# degenerate the far steering pairs against the fixed cascode and bend the trim law.
paint_box metal2 $cas_x0 $cas_y0 $cas_x1 $cas_y1
paint_box metal3 $cas_x0 -$cas_depth $cas_x1 $cas_y1
paint_box metal4 $cas_x0 -$cas_depth $cas_x1 -1.0
via via3 [expr {$cas_x0 + 0.2}] [expr {0.2 - $cas_depth}] [expr {$cas_x1 - 0.2}] -1.2
foreach band $cas_devices {
    lassign $band low0 low1 - - bx0 bx1
    via via2 [expr {$bx0 + 0.1}] $low0 [expr {$bx1 - 0.1}] $low1
}

# LOAD
set dev [resistor xrl1 res_generic_nd $rl_l $x drain vdd $rl_w]
set x [next_x $dev]

# REPLICA, SINK AND REFERENCE MIRROR
set dev [banded xmrep nfet_01v8 $rep_w $rf_l $rep_nf $x rcas gbias vss]
set x [next_x $dev]
set dev [banded xmrepc nfet_01v8 $repc_w $rf_l $repc_nf $x rdrain vdd rcas]
set x [expr {[next_x $dev] + 1.0}]
set dev [single xmsink nfet_01v8 $sink_w $rf_l $x vss gbias gbias]
set x [expr {[next_x $dev] + 1.0}]
set dev [banded xmin nfet_01v8_lvt $upper_w $upper_l $upper_nf $x ibias ibias nmid]
set x [next_x $dev]
set dev [banded xminb nfet_01v8 $mirror_w $mirror_l $mirror_nf $x nmid ibias vss]
set x [next_x $dev]
set dev [banded xmfold nfet_01v8_lvt $upper_w $upper_l $upper_nf $x ycmp ibias fmid]
set x [next_x $dev]
set dev [banded xmfoldb nfet_01v8 $mirror_w $mirror_l $mirror_nf $x fmid ibias vss]
set x [expr {[next_x $dev] + 1.0}]

# DISABLE
set dev [single xoffg nfet_01v8 $switch_w $rf_l $x vss en_b gbias]
# The rail's stack keeps clear of the last device's sideways stack.
set rail_x1 [expr {[dict get $dev x1] + 2.0}]
paint_box metal1 $rail_x0 -0.25 $rail_x1 0.2
via_stack [expr {$rail_x0 + 0.25}] 0 4
drop [expr {$rail_x0 + 0.25}] 0 vss
via_stack [expr {$rail_x1 - 0.25}] 0 4
drop [expr {$rail_x1 - 0.25}] 0 vss
set x [expr {[dict get $dev x1] + 8.0}]

# PMOS ROW
# The n-well rings join on a vdd rail of their own.
set pmos_x0 [expr {$x - 1.0}]
foreach index {1 2 3 4 5} {
    set dev [banded xprd$index pfet_01v8_lvt $pmos_w $pmos_l $pmos_nf $x rdrain rdrain vdd]
    set x [next_x $dev]
}
set dev [banded xprc pfet_01v8_lvt $pmos_w $pmos_l $pmos_nf $x ycmp rdrain vdd]
set x [next_x $dev]
set dev [banded xpu pfet_01v8_lvt $pmos_w $pmos_l $pmos_nf $x gbias ycmp vdd]
set x [expr {[next_x $dev] + 1.0}]
set dev [single xoffy pfet_01v8 $switch_w $rf_l $x vdd en ycmp]
set row_end [expr {[dict get $dev x1] + 2.0}]
paint_box metal1 $pmos_x0 -0.25 $row_end 0.2
via_stack [expr {$row_end - 0.25}] 0 4
drop [expr {$row_end - 0.25}] 0 vdd

# CHANNEL
set tracks {
    src 3.0  gate 2.0  lg 3.0  rf 0.5  vss 2.0  gbias 0.5  rcas 0.5  rdrain 0.5
    ycmp 0.5  ibias 0.5  nmid 0.5  fmid 0.5  en 0.5  en_b 0.5  drain 3.0  mix 3.0  vdd 2.0
    c4 0.5 c4b 0.5 c3 0.5 c3b 0.5 c2 0.5 c2b 0.5 c1 0.5 c1b 0.5 c0 0.5 c0b 0.5
}
set top 0
foreach item $drops {
    set top [expr {max($top, [lindex $item 1])}]
}
set y [expr {$top + 1.5}]
foreach {net width} $tracks {
    set track($net) [list [expr {$y + $width / 2.0}] $width]
    set low($net) 1e9
    set high($net) -1e9
    set y [expr {$y + $width + 0.6}]
}
set channel_top $y

# MIM ROW
# Each MIM has its bottom plate on metal3 and two metal4 terminals, the top plate and a
# strip on its right edge over bottom plate vias. Both come down to the channel.
set cap_y [expr {$channel_top + 1.4}]
# A column coming down to the track of net must keep clear of every device column that
# rises above that track.
proc clear {x width net} {
    global drops track
    set bottom [expr {[lindex $track($net) 0] - [lindex $track($net) 1] / 2.0 - 0.5}]
    foreach item $drops {
        lassign $item dx dy dnet dwidth
        if {[lindex $track($dnet) 0] + 0.5 < $bottom} continue
        if {abs($dx - $x) < ($dwidth + $width) / 2.0 + 0.35} {return 0}
    }
    return 1
}

proc free_x {x width net x_min x_max} {
    for {set i 0} {$i < 40} {incr i} {
        foreach candidate [list [expr {$x + 0.25 * $i}] [expr {$x - 0.25 * $i}]] {
            if {$candidate >= $x_min && $candidate <= $x_max && [clear $candidate $width $net]} {
                return $candidate
            }
        }
    }
    error "no free column for $net near $x"
}

proc mim {name size x top bottom {columns 1}} {
    global cap_y
    for {set i 0} {$i < 40 && ![clear [expr {$x + $size + 1.6}] 0.48 $bottom]} {incr i} {
        set x [expr {$x + 0.25}]
    }
    box $x $cap_y $x $cap_y
    set limit [expr {max(30.0, $size)}]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $size l $size wmax $limit lmax $limit
    set y [expr {$cap_y + 1.0}]
    set plate_x0 [expr {$x + 0.395 + 0.5}]
    set plate_x1 [expr {$x + $size + 0.005 - 0.5}]
    set points {}
    if {$columns == 1} {
        lappend points [expr {($plate_x0 + $plate_x1) / 2.0}]
    } else {
        set step [expr {($plate_x1 - $plate_x0) / ($columns - 1)}]
        for {set i 0} {$i < $columns} {incr i} {
            lappend points [expr {$plate_x0 + $i * $step}]
        }
    }
    set placed {}
    foreach point $points {
        set px [free_x $point 1.0 $top $plate_x0 $plate_x1]
        lappend placed $px
    }
    foreach px $placed {
        drop $px $y $top 1.0
    }
    drop [expr {$x + $size + 1.6}] $y $bottom 0.48
    return [expr {$x + $size + 1.86}]
}
set x [expr {$m1_x0 - 2.0}]
set x [expr {[mim xcdc $cdc_size $x lg gate 6] + $cap_spacing}]
set x [expr {[mim xcex $cex_size $x gate src 3] + $cap_spacing}]
set x [expr {[mim xcout $cout_size $x drain mix 8] + $cap_spacing}]
foreach bit {4 3 2 1 0} {
    set x [expr {[mim xdc$bit $decap_size $x c$bit vss] + $cap_spacing}]
    set x [expr {[mim xdc${bit}b $decap_size $x c${bit}b vss] + $cap_spacing}]
}

# COLUMNS AND TRACKS
foreach item $drops {
    lassign $item x y net width
    lassign $track($net) ty tw
    set half [expr {$width / 2.0}]
    paint_box metal4 [expr {$x - $half}] [expr {min($y, $ty) - 0.2}] [expr {$x + $half}] [expr {max($y, $ty) + 0.2}]
    via via3 [expr {$x - $half}] [expr {$ty - min($tw, 2.0) / 2.0}] [expr {$x + $half}] [expr {$ty + min($tw, 2.0) / 2.0}]
    set low($net) [expr {min($low($net), $x - $half)}]
    set high($net) [expr {max($high($net), $x + $half)}]
}

# rf has no device here. Its track is a stub at the left end for the coil.
set low(rf) [expr {$low(lg)}]
set high(rf) [expr {$low(lg) + 4.0}]
foreach {net width} $tracks {
    lassign $track($net) ty tw
    set high($net) [expr {max($high($net), $low($net) + 2.0)}]
    paint_box metal3 $low($net) [expr {$ty - $tw / 2.0}] $high($net) [expr {$ty + $tw / 2.0}]
}

# PORTS
set index 1
foreach net {rf lg src drain mix c0 c1 c2 c3 c4 c0b c1b c2b c3b c4b en en_b ibias vdd vss} {
    lassign $track($net) ty tw
    port_label $net metal3 $low($net) [expr {$ty - $tw / 2.0}] [expr {$low($net) + 0.5}] [expr {$ty + $tw / 2.0}] $index
    incr index
}

write_block lna_core
quit -noprompt
