set fol_w 60         ;# xfola, xfolb: two units of six fingers a side
set fol_l 1
set fol_nf 6
set fol_split 1.2
set tail_w 36        ;# xtaila1 to xtaila6, xtailb1 to xtailb6
set tail_l 2
set tail_nf 9
set pre_w 100        ;# xprea1, xprea2, xpreb1, xpreb2
set pre_l 4
set pre_nf 10
set ptail_w 16       ;# xptail
set ptail_l 2
set ptail_nf 4
set switch_w 8       ;# xtswa, xtswb, xpsw
set switch_l 0.5
set switch_nf 2
set header_w 4       ;# xhdra, xhdrb
set header_l 0.5
set rep_w 3          ;# xrep
set rep_l 1
set logic_w 1        ;# xenp, xfep, xshta, xshtb, xclpa, xclpb
set enn_w 0.5        ;# xenn, xfen
set logic_l 0.15
set divtop_w 4       ;# xdivtop
set divbot_w 2       ;# xdivbot
set div_l 50         ;# xdiv0 to xdiv9, one leg each
set div_legs 10
set rest_l 500       ;# xrrest0 to xrrest10
set rest_legs 11
set keep_l 500       ;# xkeep0 to xkeep39
set keep_legs 40
set keep_tap 3       ;# gbias at the joint after xkeep3
set iso_l 20         ;# xrisoa, xrisob
set filt_l 2         ;# xrfilta, xrfiltb
set load_l 120       ;# xrloada, xrloadb
set cin_size 70
set hold_size 44
set cbias_size 20
set cfilt_size 22
set cdr_size 16
set cout_size 11
set comp_size 2.5
set spacing 3.0      ;# between guard rings
set well_gap 8.0     ;# from a deep n-well edge to its neighbours
set drop_pitch 3.0   ;# along a band
set cap_spacing 3.0

source [file dirname [info script]]/common.tcl
cellname rename (UNNAMED) envelope_detectors
load envelope_detectors

# TERMINAL DROPS
# Every device terminal rises on a metal4 column to the metal3 track of its net in the
# channel above the device row. The MIMs and the long resistors stand in a row above the
# channel and come down to the same tracks.
set drops {}
proc drop {x y net {width 0.4}} {
    global drops
    lappend drops [list $x $y $net $width]
}

proc band_points {x0 x1 {phase 0}} {
    global drop_pitch
    set x0 [expr {$x0 + 0.35}]
    set x1 [expr {$x1 - 0.35}]
    set count [expr {max(1, int(($x1 - $x0) / $drop_pitch))}]
    if {$count == 1} {
        return [list [expr {$phase eq "1" ? $x1 : $x0}]]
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

proc body {type} {
    return [expr {[string match p* $type] ? "vdd" : "vss"}]
}

# A multi-finger device with its odd columns on net low and its even columns on net high.
proc banded {name type w l nf x low gate high {body {}} {split 1.2}} {
    set dev [mos $name $type $w $l $nf $x 0]
    gate_up $dev [mos_gate $dev] $gate
    set band [mos_bands $dev $split]
    band_drops $band low $low
    band_drops $band high $high 1
    if {$body eq ""} {set body [body $type]}
    ring_up $dev [expr {[dict get $dev x1] + 0.1}] $body
    return $dev
}

# A multi-finger nfet with a dummy finger at either end, its odd columns on net low and its
# even columns on net high. Each dummy's gate and outer column are tied on local
# interconnect to the neighbouring column, so the dummy is off and shorted and netgen drops
# it. The real gates join on a metal1 plate over their upper contacts, which leaves the
# dummies' pads free.
proc dummied {name w l nf x low gate high body {split 1.2}} {
    set unit_nf [expr {$nf + 2}]
    set dev [mos $name nfet_01v8 [expr {double($w) / $nf * $unit_nf}] $l $unit_nf $x 0]
    set columns [dict get $dev columns]
    set first [lindex $columns 0]
    set last [lindex $columns end]
    set pitch [dict get $dev pitch]
    set pad_half [expr {($l - 0.04) / 2.0}]
    set y1 [dict get $dev y1]
    set plate_x0 [expr {$first + 1.5 * $pitch - $pad_half}]
    set plate_x1 [expr {$first + ($nf + 0.5) * $pitch + $pad_half}]
    paint_box metal1 $plate_x0 [lindex [dict get $dev pad_high] 0] $plate_x1 [expr {$y1 + 0.8}]
    paint_box locali [expr {$first - 0.085}] 0.425 [expr {$first + 0.3}] 0.8
    paint_box locali [expr {$last - 0.3}] 0.425 [expr {$last + 0.085}] 0.8

    set upper {}
    for {set column 2} {$column <= $nf + 1} {incr column 2} {lappend upper $column}
    if {($nf + 1) % 2 == 0} {lappend upper [expr {$nf + 2}]}
    set band [mos_bands $dev $split $upper]
    band_drops $band low $low

    # The gate takes the place of the high band's drop nearest the middle.
    lassign $band - - high0 high1 band_x0 band_x1
    set points [band_points $band_x0 $band_x1 1]
    set center [expr {($plate_x0 + $plate_x1) / 2.0}]
    set nearest 0
    for {set i 1} {$i < [llength $points]} {incr i} {
        if {abs([lindex $points $i] - $center) < abs([lindex $points $nearest] - $center)} {set nearest $i}
    }
    set gate_x [lindex $points $nearest]
    set high_y [expr {($high0 + $high1) / 2.0}]
    foreach point [lreplace $points $nearest $nearest] {
        via_stack $point $high_y 4 2
        drop $point $high_y $high
    }
    via_stack $gate_x [expr {$y1 + 0.6}] 4
    drop $gate_x [expr {$y1 + 0.6}] $gate
    ring_up $dev [expr {[dict get $dev x1] + 0.1}] $body
    return $dev
}

# A one-finger device. Each column leaves sideways on metal2 to a stack outside the ring,
# and the ring rises from the middle of its lower side.
proc single {name type w l x left gate right {body {}}} {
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
    if {$body eq ""} {set body [body $type]}
    ring_up $dev [expr {([dict get $dev x0] + [dict get $dev x1]) / 2.0}] $body
    return $dev
}

# A short high-resistance poly resistor in the device row. The heads sit over each other,
# so the lower one leaves sideways on metal1 to a stack right of the ring.
proc row_resistor {name l x low high} {
    box $x 0 $x 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name l $l guard 1
    select cell $name
    lassign [box values] - - bx1 -
    select clear
    set x1 [expr {$bx1 - 0.265}]
    set center [expr {$x + 0.74}]
    paint_box metal1 [expr {$center - 0.125}] 1.4 [expr {$x1 + 1.25}] 1.9
    via_stack [expr {$x1 + 1.0}] 1.65 4
    drop [expr {$x1 + 1.0}] 1.65 $low
    via_stack $center [expr {3.64 + $l}] 4
    drop $center [expr {3.64 + $l}] $high
    set dev [dict create x0 $x x1 $x1 y0 0]
    ring_up $dev [expr {$x1 + 0.1}] vss
    return [expr {$x1 + 1.25}]
}

# A device in its own deep n-well, for a body tied to its source. The isolated p-well is
# the device's ring, and the n-well ring ties to vdd on its lower side.
proc isolated {command x} {
    global well_gap spacing
    set x [expr {$x + $well_gap - $spacing + 3.0}]
    set index [lsearch $command X]
    set dev [{*}[lreplace $command $index $index $x]]
    set well_x0 [expr {[dict get $dev x0] - 3.0}]
    set well_y0 -3.0
    set well_x1 [expr {[dict get $dev x1] + 2.5}]
    set well_y1 [expr {[dict get $dev y1] + 2.5}]
    # The kit procedure reads the box in internal units.
    box $well_x0 $well_y0 $well_x1 $well_y1
    units internal
    sky130::deep_nwell_draw
    units microns
    set tie_y [expr {$well_y0 - 0.03}]
    via mcon [expr {$well_x0 + 0.5}] [expr {$tie_y - 0.085}] [expr {$well_x1 - 0.5}] [expr {$tie_y + 0.085}]
    paint_box metal1 [expr {$well_x0 + 0.3}] [expr {$tie_y - 0.2}] [expr {$well_x1 - 0.3}] [expr {$tie_y + 0.2}]
    via_stack [expr {$well_x1 - 1.0}] $tie_y 4
    drop [expr {$well_x1 - 1.0}] $tie_y vdd
    return [expr {$well_x1 + $well_gap}]
}

proc follower {name x drain gate hold} {
    global fol_w fol_l fol_nf fol_split
    return [isolated [list dummied $name $fol_w $fol_l $fol_nf X $hold $gate $drain $hold $fol_split] $x]
}

proc next_x {dev} {
    global spacing
    return [expr {[dict get $dev x1] + $spacing}]
}

# DEVICE ROW
# Side A stands on the left and side B on the right, each the mirror image of the other.
# The tails, the follower units and the preamplifier units are interleaved about the
# shared devices in the middle, A B A B A B outside B A B A B A for the tails and A B
# outside B A for the followers and the preamplifier, so each group has both centroids
# on the middle of the row.
proc outer {s} {
    global iso_l filt_l header_w header_l logic_w logic_l switch_w switch_l switch_nf
    return [list \
        [list row_resistor xriso$s $iso_l X gbias gate_$s] \
        [list row_resistor xrfilt$s $filt_l X filt_$s hold_$s] \
        [list single xhdr$s pfet_01v8 $header_w $header_l X drain_$s det_en_b vdd] \
        [list single xsht$s pfet_01v8 $logic_w $logic_l X drain_$s det_en hold_$s] \
        [list single xclp$s pfet_01v8 $logic_w $logic_l X hold_rest det_en hold_$s] \
        [list banded xtsw$s nfet_01v8 $switch_w $switch_l $switch_nf X tail_${s}0 det_en hold_$s]]
}

# Runs a placing command with x in place of X and returns where the next one starts.
proc place {command x} {
    set index [lsearch $command X]
    set result [{*}[lreplace $command $index $index $x]]
    if {[string is double -strict $result]} {
        return [expr {$result + $::spacing}]
    }
    return [next_x $result]
}

proc tail {side k x} {
    global tail_w tail_l tail_nf
    set drain tail_${side}[expr {$k - 1}]
    set source [expr {$k == 6 ? "vss" : "tail_${side}$k"}]
    return [place [list dummied xtail$side$k $tail_w $tail_l $tail_nf X $source nbias $drain vss] $x]
}

proc pre {side k x} {
    global pre_w pre_l pre_nf
    set other [expr {$side eq "a" ? "b" : "a"}]
    return [place [list dummied xpre$side$k $pre_w $pre_l $pre_nf X ptail filt_$side det_$other vss] $x]
}

set x 0
set row_x0 -2.0
foreach command [outer a] {
    set x [place $command $x]
}
foreach {side k} {a 1 b 1 a 2 b 2 a 3 b 3} {
    set x [tail $side $k $x]
}
set x [follower xfola_1 $x drain_a gate_a hold_a]
set x [follower xfolb_1 $x drain_b gate_b hold_b]
set x [pre a 1 $x]
set x [pre b 1 $x]

# SHARED DEVICES
set x [place [list single xenn nfet_01v8 $enn_w $logic_l X det_en_b det_en vss] $x]
set x [place [list single xenp pfet_01v8 $logic_w $logic_l X det_en_b det_en vdd] $x]
set x [place [list single xfen nfet_01v8 $enn_w $logic_l X en_b en vss] $x]
set x [place [list single xfep pfet_01v8 $logic_w $logic_l X en_b en vdd] $x]
set x [place [list single xdivbot nfet_01v8 $divbot_w $logic_l X div_bot en vss] $x]
set x [place [list single xdivtop pfet_01v8 $divtop_w $logic_l X div_top en_b vdd] $x]
set x [isolated [list single xrep nfet_01v8 $rep_w $rep_l X hold_rest gbias vdd hold_rest] $x]
set x [place [list banded xpsw nfet_01v8 $switch_w $switch_l $switch_nf X ptail1 det_en ptail] $x]
set x [place [list banded xptail nfet_01v8 $ptail_w $ptail_l $ptail_nf X vss nbias ptail1] $x]

set x [pre b 2 $x]
set x [pre a 2 $x]
set x [follower xfolb_2 $x drain_b gate_b hold_b]
set x [follower xfola_2 $x drain_a gate_a hold_a]
foreach {side k} {b 4 a 4 b 5 a 5 b 6 a 6} {
    set x [tail $side $k $x]
}
foreach command [lreverse [outer b]] {
    set x [place $command $x]
}
set row_x1 [expr {$x - 1.0}]
set middle [expr {($row_x0 + $row_x1) / 2.0}]

# CHANNEL
# Every A net has its B twin on the next track up. Nets of the device row alone run low
# and nets of the upper row high, so fewer columns from above have to dodge.
set tracks {
    nbias 0.5  det_en 0.5  en 0.5  en_b 0.5  ptail 1.0  ptail1 0.5
    tail_a0 0.5 tail_b0 0.5 tail_a1 0.5 tail_b1 0.5 tail_a2 0.5 tail_b2 0.5
    tail_a3 0.5 tail_b3 0.5 tail_a4 0.5 tail_b4 0.5 tail_a5 0.5 tail_b5 0.5
    det_en_b 0.5  hold_rest 0.5  filt_a 0.5 filt_b 0.5  drain_a 1.0 drain_b 1.0
    det_a 1.0 det_b 1.0  hold_a 1.0 hold_b 1.0  div_top 0.5 div_bot 0.5  gbias 0.5  gate_a 1.0 gate_b 1.0
    vdd 2.0  cal 2.0 mix 2.0  vss 2.0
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
set upper_y [expr {$channel_top + 1.4}]

# UPPER ROW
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

# Moves x right until every column, given as offset, width and net, is clear.
proc shift_clear {x columns} {
    for {set i 0} {$i < 200} {incr i} {
        set ok 1
        foreach {offset width net} $columns {
            if {![clear [expr {$x + $offset}] $width $net]} {set ok 0}
        }
        if {$ok} {return $x}
        set x [expr {$x + 0.25}]
    }
    error "no clear place for columns $columns"
}

proc mim {name size x top bottom {columns 1}} {
    global upper_y
    set fixed [list [expr {$size + 1.6}] 0.48 $bottom]
    if {$columns == 1} {
        lappend fixed [expr {0.2 + $size / 2.0}] 1.0 $top
    }
    set x [shift_clear $x $fixed]
    box $x $upper_y $x $upper_y
    set limit [expr {max(30.0, $size)}]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $size l $size wmax $limit lmax $limit
    set y [expr {$upper_y + 1.0}]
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
        lappend placed [free_x $point 1.0 $top $plate_x0 $plate_x1]
    }
    foreach px $placed {
        drop $px $y $top 1.0
    }
    drop [expr {$x + $size + 1.6}] $y $bottom 0.48
    return [expr {$x + $size + 1.86 + $::cap_spacing}]
}

# Legs of a kit 0.35 um resistor side by side, joined head to head into one chain. The
# chain starts at the lower head of the first leg. Nets lists the net of each head that
# leaves the bank, as leg, end (low or high) and net. The ring ties to vss below a leg
# that has no column of its own.
proc bank {name l legs x nets ring_leg} {
    global upper_y
    set pitch 0.83
    set columns {}
    foreach {leg end net} $nets {
        lappend columns [expr {0.74 + $leg * $pitch}] 0.5 $net
    }
    set ring_x [expr {0.74 + $ring_leg * $pitch}]
    lappend columns $ring_x 0.5 vss
    set x [shift_clear $x $columns]
    set y $upper_y
    box $x $y $x $y
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name l $l nx $legs guard 1
    set low_y [expr {$y + 1.65}]
    set high_y [expr {$y + 3.64 + $l}]
    for {set leg 0} {$leg < $legs - 1} {incr leg} {
        set head_y [expr {$leg % 2 == 0 ? $high_y : $low_y}]
        set left [expr {$x + 0.74 + $leg * $pitch - 0.125}]
        paint_box metal1 $left [expr {$head_y - 0.5}] [expr {$left + $pitch + 0.25}] [expr {$head_y + 0.5}]
    }
    foreach {leg end net} $nets {
        set hx [expr {$x + 0.74 + $leg * $pitch}]
        set hy [expr {$end eq "low" ? $low_y : $high_y}]
        via_stack $hx $hy 4
        drop $hx $hy $net
    }
    set x1 [expr {$x + 1.48 + ($legs - 1) * $pitch}]
    set dev [dict create x0 $x x1 $x1 y0 $y]
    ring_tie $dev
    paint_box metal1 [expr {$x + 0.3}] [expr {$y - 0.2}] [expr {$x1 - 0.3}] [expr {$y + 0.2}]
    via_stack [expr {$x + $ring_x}] $y 4
    drop [expr {$x + $ring_x}] $y vss
    return [expr {$x1 + $::cap_spacing}]
}

# A long string as one bank turned on its side above the upper row, so its 500 um legs
# run along the block. After the turn leg k lies at y + width - 0.74 - k*pitch with its
# lower head on the left. The chain starts at the left end of the top leg on net first,
# and the last leg ends on the ring's lower side, which ties to vss at the left end. A tap
# after an odd leg sits on the left joint too, so it rises to a metal2 strip over the
# leg bodies and leaves on a column 1.2 um right of the first one.
proc side_bank {name l legs x y first {tap_leg {}} {tap_net {}}} {
    set pitch 0.83
    set width [expr {1.48 + ($legs - 1) * $pitch}]
    set length [expr {$l + 5.29}]
    set columns [list 1.65 0.5 $first 4.0 0.5 vss]
    if {$tap_leg ne {}} {
        lappend columns 2.85 0.5 $tap_net
    }
    set x [shift_clear $x $columns]
    box $x $y $x $y
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name l $l nx $legs guard 1
    select cell $name
    rotate 90
    select clear
    set low_x [expr {$x + 1.65}]
    set high_x [expr {$x + $l + 3.64}]
    for {set leg 0} {$leg < $legs - 1} {incr leg} {
        set head_x [expr {$leg % 2 == 0 ? $high_x : $low_x}]
        set top [expr {$y + $width - 0.74 - $leg * $pitch + 0.125}]
        paint_box metal1 [expr {$head_x - 0.5}] [expr {$top - $pitch - 0.25}] [expr {$head_x + 0.5}] $top
    }
    set first_y [expr {$y + $width - 0.74}]
    via_stack $low_x $first_y 4
    drop $low_x $first_y $first
    if {$tap_leg ne {}} {
        set tap_y [expr {$first_y - ($tap_leg + 0.5) * $pitch}]
        via_stack $low_x $tap_y 2
        paint_box metal2 [expr {$low_x - 0.3}] [expr {$tap_y - 0.3}] [expr {$low_x + 1.5}] [expr {$tap_y + 0.3}]
        via_stack [expr {$low_x + 1.2}] $tap_y 4 2
        drop [expr {$low_x + 1.2}] $tap_y $tap_net
    }
    set last_y [expr {$y + 0.74}]
    set end_x [expr {($legs - 1) % 2 == 0 ? $high_x : $low_x}]
    paint_box metal1 [expr {$end_x - 0.5}] [expr {$y - 0.2}] [expr {$end_x + 0.5}] [expr {$last_y + 0.125}]
    via mcon [expr {$x + 0.4}] [expr {$y - 0.085}] [expr {$x + $length - 0.4}] [expr {$y + 0.085}]
    paint_box metal1 [expr {$x + 0.3}] [expr {$y - 0.2}] [expr {$x + $length - 0.3}] [expr {$y + 0.2}]
    via_stack [expr {$x + 4.0}] $y 4
    drop [expr {$x + 4.0}] $y vss
}

# A 1.41 um load resistor. The lower head rises left of the leg's centre and the upper
# head comes down right of it, over the body.
proc load {name x low high} {
    global upper_y load_l
    set x [shift_clear $x [list 0.87 0.5 $low 1.67 0.5 $high 2.5 0.5 vss]]
    set y $upper_y
    box $x $y $x $y
    magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 $name l $load_l guard 1
    set low_y [expr {$y + 1.65}]
    set high_y [expr {$y + 3.64 + $load_l}]
    via_stack [expr {$x + 0.87}] $low_y 4
    drop [expr {$x + 0.87}] $low_y $low
    via_stack [expr {$x + 1.67}] $high_y 4
    drop [expr {$x + 1.67}] $high_y $high
    set dev [dict create x0 $x x1 [expr {$x + 2.805}] y0 $y]
    ring_tie $dev
    paint_box metal1 [expr {$x + 0.3}] [expr {$y - 0.2}] [expr {$x + 2.75}] [expr {$y + 0.2}]
    via_stack [expr {$x + 2.5}] $y 4
    drop [expr {$x + 2.5}] $y vss
    return [expr {$x + 2.805 + $::cap_spacing}]
}

# The loads stand at the ends of the caps, which follow in mirror order about the bias
# cap, and the divider closes the row. The rest string and the keeper lie above it all.
set side_width [expr {$cin_size + $hold_size + $cdr_size + $cfilt_size + $cout_size + $comp_size + 6 * (1.86 + $cap_spacing) + 2.805 + $cap_spacing}]
set x [expr {$middle - $side_width - $cbias_size / 2.0 - 1.86 - $cap_spacing}]
set rest_x [expr {$x - 8.0}]
set x [load xrloada $x vdd det_a]
set x [mim xcina $cin_size $x cal gate_a 8]
set x [mim xholda $hold_size $x hold_a vss 6]
set x [mim xcdra $cdr_size $x drain_a hold_a 3]
set x [mim xcfilta $cfilt_size $x filt_a vss 3]
set x [mim xcouta $cout_size $x det_a vss 2]
set x [mim xcompa $comp_size $x gate_a det_en_b]
set x [mim xcbias $cbias_size $x gbias vss 3]
set x [mim xcompb $comp_size $x gate_b det_en_b]
set x [mim xcoutb $cout_size $x det_b vss 2]
set x [mim xcfiltb $cfilt_size $x filt_b vss 3]
set x [mim xcdrb $cdr_size $x drain_b hold_b 3]
set x [mim xholdb $hold_size $x hold_b vss 6]
set x [mim xcinb $cin_size $x mix gate_b 8]
set x [load xrloadb $x vdd det_b]
bank xdiv $div_l $div_legs [expr {$x + 2.0}] [list 0 low div_top 1 high gbias [expr {$div_legs - 1}] low div_bot] 2
set rest_y [expr {$upper_y + $load_l + 5.29 + 3.0}]
side_bank xrrest $rest_l $rest_legs $rest_x $rest_y hold_rest
set keep_y [expr {$rest_y + 1.48 + ($rest_legs - 1) * 0.83 + 3.0}]
side_bank xkeep $keep_l $keep_legs $rest_x $keep_y vdd $keep_tap gbias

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

foreach {net width} $tracks {
    lassign $track($net) ty tw
    set high($net) [expr {max($high($net), $low($net) + 2.0)}]
    paint_box metal3 $low($net) [expr {$ty - $tw / 2.0}] $high($net) [expr {$ty + $tw / 2.0}]
}

# PORTS
set index 1
foreach net {cal mix det_a det_b en nbias det_en vdd vss} {
    lassign $track($net) ty tw
    port_label $net metal3 $low($net) [expr {$ty - $tw / 2.0}] [expr {$low($net) + 0.5}] [expr {$ty + $tw / 2.0}] $index
    incr index
}

write_block envelope_detectors
quit -noprompt
