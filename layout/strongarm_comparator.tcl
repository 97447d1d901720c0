set input_w 16      ;# xinp, xinn
set input_l 2
set input_nf 4
set tail_w 16
set tail_l 0.15
set tail_nf 4
set latch_w 16      ;# xlatnp, xlatnn, xlatpp, xlatpn
set latch_l 0.5
set latch_nf 4
set reset_w 2       ;# xrstop, xrston, xrstip, xrstin
set sense_pw 1      ;# xsnsp*
set sense_nw 0.5    ;# xsnsn*
set nand_w 1        ;# xset*, xrst[pqn]*
set out_pw 2        ;# xoutp, xdump
set out_nw 1        ;# xoutn, xdumn
set logic_l 0.15
set spacing 3.0     ;# between guard rings
set crossing_gap 6.0
set track_pitch 0.9

source [file dirname [info script]]/common.tcl
cellname rename (UNNAMED) strongarm_comparator
load strongarm_comparator

# TERMINAL DROPS
# Every terminal rises on its own metal4 column to the track of its net, a metal3 line in
# the channel above the row. All devices sit in one row, so no two columns share an x.
# The row is mirrored about the tail, every inp-side device on the left and its inn-side
# twin on the right, and the channel is mirrored with it. Each differential pair has a
# low and a high track with vss shields on both sides and between them, and its nets swap
# tracks at one crossing between the inner input halves, so a net on the left takes the
# track that its twin takes on the right. Nets that live on one side only share a track
# with their twin. The pairs sit low in the channel and the latch nets at the top, with
# a shield below them, because hold_q and hold_qb swing during the regeneration.
set tracks {vdd vss out_low vss out_high vss node_low vss node_high vss in_low vss in_high vss
            tail strobe {sense_p sense_n} {set_b reset_b} {set_mid rst_mid} {decision dummy_out}
            vss hold_low vss hold_high vss}
set pairs {out_p out_n out node_p node_n node inp inn in hold_q hold_qb hold}

# The net that comes in on the high track jogs under the other at the crossing and ends
# up about 0.04 fF heavier. That is the inn-side net of every pair but node, where it is
# node_p, so the extra load on node_p cancels the one on out_n. With every pair alike
# the extracted comparator leaned 50 to 100 uV towards 1 at tt, and with node alone it
# leans less than 25 uV.
set jog {node}
set drops {}
proc drop {x y net} {
    global drops
    lappend drops [list $x $y $net]
}

proc gate_up {dev strap net} {
    set y [expr {[dict get $dev y1] + 0.6}]
    paint_box metal1 [expr {$strap - 0.15}] [lindex [dict get $dev pad_high] 0] [expr {$strap + 0.15}] $y
    via_stack $strap $y 4
    drop $strap $y $net
}

# Contacts along the bottom of the guard ring, rising to the body's track at x.
proc ring_up {dev x net} {
    ring_tie $dev
    set y [dict get $dev y0]
    paint_box metal1 [expr {[dict get $dev x0] + 0.3}] [expr {$y - 0.2}] [expr {[dict get $dev x1] - 0.3}] [expr {$y + 0.2}]
    paint_box metal1 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    via_stack $x $y 4
    drop $x $y $net
}

proc body {type} {
    return [expr {[string match p* $type] ? "vdd" : "vss"}]
}

# A multi-finger device: source and drain bands, each with a stack at one end. A mirrored
# device has its strap and drain on the left.
proc banded {name type w l nf x drain gate source {side left}} {
    set dev [mos $name $type $w $l $nf $x 0]
    gate_up $dev [mos_gate $dev $side] $gate
    lassign [mos_bands $dev] low0 low1 high0 high1 x0 x1
    set low_y [expr {($low0 + $low1) / 2.0}]
    set high_y [expr {($high0 + $high1) / 2.0}]
    if {$side eq "left"} {
        set low_x [expr {$x0 + 0.2}]
        set high_x [expr {$x1 - 0.2}]
    } else {
        set low_x [expr {$x1 - 0.2}]
        set high_x [expr {$x0 + 0.2}]
    }
    via_stack $low_x $low_y 4 2
    drop $low_x $low_y $source
    via_stack $high_x $high_y 4 2
    drop $high_x $high_y $drain
    ring_up $dev [expr {([dict get $dev x0] + [dict get $dev x1]) / 2.0}] [body $type]
    return $dev
}

# A one-finger device: each column leaves sideways on metal2 to a stack outside the ring,
# the drain on the strap's side.
proc single {name type w l x drain gate source {side left}} {
    set dev [mos $name $type $w $l 1 $x 0]
    gate_up $dev [mos_gate $dev $side] $gate
    lassign [dict get $dev columns] left right
    set y [expr {([dict get $dev diff_bottom] + [dict get $dev diff_top]) / 2.0}]
    if {$side eq "left"} {
        set out_left [expr {[dict get $dev x0] - 1.35}]
        set out_right [expr {[dict get $dev x1] + 0.6}]
    } else {
        set out_left [expr {[dict get $dev x0] - 0.6}]
        set out_right [expr {[dict get $dev x1] + 1.35}]
    }
    via via1 [expr {$left - 0.13}] [expr {$y - 0.16}] [expr {$left + 0.13}] [expr {$y + 0.16}]
    via via1 [expr {$right - 0.13}] [expr {$y - 0.16}] [expr {$right + 0.13}] [expr {$y + 0.16}]
    paint_box metal2 [expr {$out_left - 0.25}] [expr {$y - 0.16}] [expr {$left + 0.13}] [expr {$y + 0.16}]
    paint_box metal2 [expr {$right - 0.13}] [expr {$y - 0.16}] [expr {$out_right + 0.25}] [expr {$y + 0.16}]
    via_stack $out_left $y 4 2
    via_stack $out_right $y 4 2
    if {$side eq "left"} {
        drop $out_left $y $drain
        drop $out_right $y $source
    } else {
        drop $out_left $y $source
        drop $out_right $y $drain
    }
    ring_up $dev [expr {([dict get $dev x0] + [dict get $dev x1]) / 2.0}] [body $type]
    return $dev
}

# A list of one-finger devices: name type width drain gate source.
proc singles {list x side} {
    global logic_l spacing
    foreach {name type w drain gate source} $list {
        set dev [single $name $type $w $logic_l $x $drain $gate $source $side]
        set x [expr {[dict get $dev x1] + $spacing}]
    }
    return $x
}

# INP SIDE
# The NAND latch is split, its set half at the inp end and its reset half at the inn end,
# each with the inverter that it drives (the dummy and the output buffer). The cross-coupled
# inputs then come from the far end, so hold_q and hold_qb both run the whole row.
set x 2.5
set row_start [expr {$x - 2.5}]
set x [singles [list \
    xdumn nfet_01v8 $out_nw dummy_out hold_q vss  xdump pfet_01v8 $out_pw dummy_out hold_q vdd \
    xsetn2 nfet_01v8 $nand_w set_mid set_b vss  xsetn1 nfet_01v8 $nand_w hold_q hold_qb set_mid \
    xsetq pfet_01v8 $nand_w hold_q hold_qb vdd  xsetp pfet_01v8 $nand_w hold_q set_b vdd] $x left]
set x [expr {$x + 1.0}]
set x [singles [list \
    xsnsp2 pfet_01v8 $sense_pw set_b sense_p vdd  xsnsn2 nfet_01v8 $sense_nw set_b sense_p vss \
    xsnsp1 pfet_01v8 $sense_pw sense_p out_p vdd \
    xsnsn1 nfet_01v8 $sense_nw sense_p out_p vss \
    xrstip pfet_01v8 $reset_w node_p strobe vdd \
    xrstop pfet_01v8 $reset_w out_p strobe vdd] $x left]
set dev [banded xlatpp pfet_01v8 $latch_w $latch_l $latch_nf $x out_p out_n vdd]
set x [expr {[dict get $dev x1] + $spacing}]
set dev [banded xlatnp nfet_01v8 $latch_w $latch_l $latch_nf $x out_p out_n node_p]
set x [expr {[dict get $dev x1] + $spacing}]

# INPUT PAIR, COMMON CENTROID
# Halves in the order inp inn tail inn inp. Each half has a dummy finger at either end.
# Its gate and outer column are tied on local interconnect to the neighbouring column, so
# the dummy is off and shorted, and netgen drops it. A dummy gated from vss would be an
# extra device between tail or drain and vss.
set half_nf [expr {$input_nf / 2}]
set unit_nf [expr {$half_nf + 2}]
set finger_w [expr {double($input_w) / $input_nf}]
set upper {}
for {set i 2} {$i < $unit_nf} {incr i 2} {lappend upper $i}
if {($unit_nf - 1) % 2 == 0} {lappend upper $unit_nf}

proc input_half {name x drain gate {side left}} {
    global input_l unit_nf finger_w upper
    set dev [mos $name nfet_01v8 [expr {$finger_w * $unit_nf}] $input_l $unit_nf $x 0]
    set first [lindex [dict get $dev columns] 0]
    set last [lindex [dict get $dev columns] end]
    set pitch [dict get $dev pitch]
    set pad_half [expr {($input_l - 0.04) / 2.0}]
    set y1 [dict get $dev y1]
    set center [expr {($first + $last) / 2.0}]
    paint_box metal1 [expr {$first + 1.5 * $pitch - $pad_half}] [lindex [dict get $dev pad_high] 0] \
        [expr {$first + ($unit_nf - 1.5) * $pitch + $pad_half}] [expr {$y1 + 0.8}]
    via_stack $center [expr {$y1 + 0.6}] 4
    drop $center [expr {$y1 + 0.6}] $gate
    paint_box locali [expr {$first - 0.085}] 0.425 [expr {$first + 0.3}] 0.8
    paint_box locali [expr {$last - 0.3}] 0.425 [expr {$last + 0.085}] 0.8
    set columns $upper
    if {$side ne "left"} {
        set columns {}
        foreach column $upper {lappend columns [expr {$unit_nf - $column}]}
    }
    lassign [mos_bands $dev 1.2 $columns] low0 low1 high0 high1 x0 x1
    set low_y [expr {($low0 + $low1) / 2.0}]
    set high_y [expr {($high0 + $high1) / 2.0}]
    set offset [expr {$side eq "left" ? 0.9 : -0.9}]
    set ring_x [expr {$side eq "left" ? ($first + $center) / 2.0 : ($last + $center) / 2.0}]
    foreach low_x [list [expr {$x0 + 0.2}] [expr {$x1 - 0.2}]] {
        via_stack $low_x $low_y 4 2
        drop $low_x $low_y tail
    }
    set high_x [expr {$center + $offset}]
    via_stack $high_x $high_y 4 2
    drop $high_x $high_y $drain
    ring_up $dev $ring_x vss
    return $dev
}

# The tail's gate strap is on its right, so the gap on its left is free for the crossing.
# Both gaps beside the tail are widened, because the jogs at the crossing otherwise couple
# to the tail columns next to them.
set dev [input_half xina $x node_p inp]
set x [expr {[dict get $dev x1] + $spacing}]
set dev [input_half xinb $x node_n inn]
set crossing [expr {[dict get $dev x1] + $crossing_gap / 2.0}]
set x [expr {[dict get $dev x1] + $crossing_gap}]
set dev [banded xtail nfet_01v8 $tail_w $tail_l $tail_nf $x tail strobe vss right]
set x [expr {[dict get $dev x1] + $crossing_gap}]
set dev [input_half xinc $x node_n inn right]
set x [expr {[dict get $dev x1] + $spacing}]
set dev [input_half xind $x node_p inp right]
set x [expr {[dict get $dev x1] + $spacing}]

# INN SIDE, MIRRORED
set dev [banded xlatnn nfet_01v8 $latch_w $latch_l $latch_nf $x out_n out_p node_n right]
set x [expr {[dict get $dev x1] + $spacing}]
set dev [banded xlatpn pfet_01v8 $latch_w $latch_l $latch_nf $x out_n out_p vdd right]
set x [expr {[dict get $dev x1] + $spacing}]
set x [singles [list \
    xrston pfet_01v8 $reset_w out_n strobe vdd \
    xrstin pfet_01v8 $reset_w node_n strobe vdd \
    xsnsn3 nfet_01v8 $sense_nw sense_n out_n vss \
    xsnsp3 pfet_01v8 $sense_pw sense_n out_n vdd \
    xsnsn4 nfet_01v8 $sense_nw reset_b sense_n vss  xsnsp4 pfet_01v8 $sense_pw reset_b sense_n vdd] $x right]
set x [expr {$x + 1.0}]
set x [singles [list \
    xrstp pfet_01v8 $nand_w hold_qb reset_b vdd  xrstq pfet_01v8 $nand_w hold_qb hold_q vdd \
    xrstn1 nfet_01v8 $nand_w hold_qb hold_q rst_mid  xrstn2 nfet_01v8 $nand_w rst_mid reset_b vss \
    xoutp pfet_01v8 $out_pw decision hold_qb vdd  xoutn nfet_01v8 $out_nw decision hold_qb vss] $x right]
set row_end [expr {$x - $spacing + 2.5}]

# CHANNEL
# Pair nets take their side's track.
set mapped {}
foreach item $drops {
    lassign $item x y net
    foreach {first second name} $pairs {
        if {$net in [list $first $second]} {
            set left_low [expr {$name in $jog ? $second : $first}]
            set net [expr {($net eq $left_low) == ($x < $crossing) ? "${name}_low" : "${name}_high"}]
        }
    }
    lappend mapped [list $x $y $net]
}
set drops $mapped

set top 0
foreach item $drops {
    set top [expr {max($top, [lindex $item 1])}]
}
set track_y0 [expr {$top + 1.2}]
set i 0
foreach slot $tracks {
    foreach net $slot {
        lappend track($net) [expr {$track_y0 + $i * $track_pitch}]
        set low($net) 1e9
        set high($net) -1e9
    }
    incr i
}
foreach item $drops {
    lassign $item x y net
    set ty [lindex $track($net) 0]
    paint_box metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$ty + 0.2}]
    via via3 [expr {$x - 0.2}] [expr {$ty - 0.2}] [expr {$x + 0.2}] [expr {$ty + 0.2}]
    set low($net) [expr {min($low($net), $x)}]
    set high($net) [expr {max($high($net), $x)}]
}

# Both tracks of a pair span the same stretch.
foreach {first second name} $pairs {
    set a ${name}_low
    set b ${name}_high
    set low($a) [set low($b) [expr {min($low($a), $low($b))}]]
    set high($a) [set high($b) [expr {max($high($a), $high($b))}]]
}

# Supply tracks span the row, and the vss shields are tied together at both ends.
foreach net {vdd vss} {
    set low($net) $row_start
    set high($net) $row_end
}
foreach x [list $row_start $row_end] {
    paint_box metal4 [expr {$x - 0.2}] [expr {[lindex $track(vss) 0] - 0.2}] \
        [expr {$x + 0.2}] [expr {[lindex $track(vss) end] + 0.2}]
    foreach y $track(vss) {
        via via3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
}

# CROSSINGS
# The net on the low track left of the crossing jumps to the high track on metal4. The
# shield between the two is cut there, and the other net passes under the jump on metal3.
set x_p $crossing
set x_n0 [expr {$crossing - 1.0}]
set x_n1 [expr {$crossing + 1.0}]
set cuts {}
foreach {first second name} $pairs {
    lassign $track(${name}_low) y_low
    lassign $track(${name}_high) y_high
    set y_shield [expr {($y_low + $y_high) / 2.0}]
    lappend cuts $y_shield
    set x0 $low(${name}_low)
    set x1 $high(${name}_low)

    paint_box metal3 [expr {$x0 - 0.2}] [expr {$y_low - 0.2}] [expr {$x_p + 0.2}] [expr {$y_low + 0.2}]
    paint_box metal4 [expr {$x_p - 0.2}] [expr {$y_low - 0.2}] [expr {$x_p + 0.2}] [expr {$y_high + 0.2}]
    via via3 [expr {$x_p - 0.2}] [expr {$y_low - 0.2}] [expr {$x_p + 0.2}] [expr {$y_low + 0.2}]
    via via3 [expr {$x_p - 0.2}] [expr {$y_high - 0.2}] [expr {$x_p + 0.2}] [expr {$y_high + 0.2}]
    paint_box metal3 [expr {$x_p - 0.2}] [expr {$y_high - 0.2}] [expr {$x1 + 0.2}] [expr {$y_high + 0.2}]

    paint_box metal3 [expr {$x0 - 0.2}] [expr {$y_high - 0.2}] [expr {$x_n0 + 0.2}] [expr {$y_high + 0.2}]
    paint_box metal4 [expr {$x_n0 - 0.2}] [expr {$y_shield - 0.2}] [expr {$x_n0 + 0.2}] [expr {$y_high + 0.2}]
    paint_box metal3 [expr {$x_n0 - 0.2}] [expr {$y_shield - 0.2}] [expr {$x_n1 + 0.2}] [expr {$y_shield + 0.2}]
    paint_box metal4 [expr {$x_n1 - 0.2}] [expr {$y_low - 0.2}] [expr {$x_n1 + 0.2}] [expr {$y_shield + 0.2}]
    foreach {x y} [list $x_n0 $y_high $x_n0 $y_shield $x_n1 $y_shield $x_n1 $y_low] {
        via via3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
    paint_box metal3 [expr {$x_n1 - 0.2}] [expr {$y_low - 0.2}] [expr {$x1 + 0.2}] [expr {$y_low + 0.2}]
}

foreach y $track(vss) {
    set cut 0
    foreach y_cut $cuts {
        if {abs($y - $y_cut) < 0.01} {set cut 1}
    }
    if {$cut} {
        paint_box metal3 [expr {$low(vss) - 0.2}] [expr {$y - 0.2}] [expr {$x_n0 - 0.8}] [expr {$y + 0.2}]
        paint_box metal3 [expr {$x_n1 + 0.8}] [expr {$y - 0.2}] [expr {$high(vss) + 0.2}] [expr {$y + 0.2}]
    } else {
        paint_box metal3 [expr {$low(vss) - 0.2}] [expr {$y - 0.2}] [expr {$high(vss) + 0.2}] [expr {$y + 0.2}]
    }
}

set paired {vss}
foreach {first second name} $pairs {lappend paired ${name}_low ${name}_high}
foreach net [array names track] {
    if {$net in $paired} continue
    foreach y $track($net) {
        paint_box metal3 [expr {$low($net) - 0.2}] [expr {$y - 0.2}] [expr {$high($net) + 0.2}] [expr {$y + 0.2}]
    }
}

# PORTS
# inp and inn are labelled at the left end of the input tracks.
set ports {inp in_low inn in_high strobe strobe decision decision vdd vdd vss vss}
if {"in" in $jog} {
    set ports [lreplace $ports 0 3 inn in_low inp in_high]
}
set index 1
foreach {net slot} $ports {
    set y [lindex $track($slot) end]
    port_label $net metal3 [expr {$low($slot) - 0.2}] [expr {$y - 0.2}] \
        [expr {$low($slot) + 0.2}] [expr {$y + 0.2}] $index
    incr index
}

write_block strongarm_comparator
quit -noprompt
