set input_w 300     ;# xinp, xinn
set input_l 2
set input_nf 30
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
set track_pitch 0.9

source [file dirname [info script]]/common.tcl
cellname rename (UNNAMED) strongarm_comparator
load strongarm_comparator

# TERMINAL DROPS
# Every terminal rises on its own metal4 column to the track of its net, a metal3 line in
# the channel above the row. All devices sit in one row, so no two columns share an x.
# Each differential pair sits low in the channel between vss shields, so that both of its
# nets see the same neighbours and every other column crosses both of them. The latch
# outputs also get a shield between them, because coupling between out_p and out_n slows
# the regeneration without slowing their common fall.
set tracks {vss out_p vss out_n vss node_p node_n vss inp inn vss tail strobe sense_p sense_n
            set_b reset_b set_mid rst_mid hold_q hold_qb decision dummy_out vdd}
set pairs {{out_p out_n} {node_p node_n} {inp inn}}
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

# A multi-finger device: source and drain bands, each with a stack at one end.
proc banded {name type w l nf x drain gate source} {
    set dev [mos $name $type $w $l $nf $x 0]
    gate_up $dev [mos_gate $dev] $gate
    lassign [mos_bands $dev] low0 low1 high0 high1 x0 x1
    via_stack [expr {$x0 + 0.2}] [expr {($low0 + $low1) / 2.0}] 4 2
    drop [expr {$x0 + 0.2}] [expr {($low0 + $low1) / 2.0}] $source
    via_stack [expr {$x1 - 0.2}] [expr {($high0 + $high1) / 2.0}] 4 2
    drop [expr {$x1 - 0.2}] [expr {($high0 + $high1) / 2.0}] $drain
    ring_tie $dev
    return $dev
}

# A one-finger device: each column leaves sideways on metal2 to a stack outside the ring.
proc single {name type w l x drain gate source} {
    set dev [mos $name $type $w $l 1 $x 0]
    gate_up $dev [mos_gate $dev] $gate
    lassign [dict get $dev columns] left right
    set y [expr {([dict get $dev diff_bottom] + [dict get $dev diff_top]) / 2.0}]
    set out_left [expr {[dict get $dev x0] - 1.35}]
    set out_right [expr {[dict get $dev x1] + 0.6}]
    via via1 [expr {$left - 0.13}] [expr {$y - 0.16}] [expr {$left + 0.13}] [expr {$y + 0.16}]
    via via1 [expr {$right - 0.13}] [expr {$y - 0.16}] [expr {$right + 0.13}] [expr {$y + 0.16}]
    paint_box metal2 [expr {$out_left - 0.25}] [expr {$y - 0.16}] [expr {$left + 0.13}] [expr {$y + 0.16}]
    paint_box metal2 [expr {$right - 0.13}] [expr {$y - 0.16}] [expr {$out_right + 0.25}] [expr {$y + 0.16}]
    via_stack $out_left $y 4 2
    via_stack $out_right $y 4 2
    drop $out_left $y $drain
    drop $out_right $y $source
    ring_tie $dev
    return $dev
}

# INPUT PAIR, COMMON CENTROID
# Four halves in the order inp inn inn inp. Each half has a dummy finger at either end.
# Its gate and outer column are tied on local interconnect to the neighbouring column, so
# the dummy is off and shorted, and netgen drops it. A dummy gated from vss would be an
# extra device between tail or drain and vss.
set half_nf [expr {$input_nf / 2}]
set unit_nf [expr {$half_nf + 2}]
set finger_w [expr {double($input_w) / $input_nf}]
set upper {}
for {set i 1} {$i < $unit_nf} {incr i 2} {lappend upper [expr {$i + 1}]}
if {($unit_nf - 1) % 2 == 0} {lappend upper $unit_nf}
set x 0
set index 0
foreach {side drain gate} {a node_p inp b node_n inn c node_n inn d node_p inp} {
    set dev [mos xin$side nfet_01v8 [expr {$finger_w * $unit_nf}] $input_l $unit_nf $x 0]
    set first [lindex [dict get $dev columns] 0]
    set pitch [dict get $dev pitch]
    set pad_half [expr {($input_l - 0.04) / 2.0}]
    set y1 [dict get $dev y1]
    set center [expr {$first + $pitch * $unit_nf / 2.0}]
    paint_box metal1 [expr {$first + 1.5 * $pitch - $pad_half}] [lindex [dict get $dev pad_high] 0] \
        [expr {$first + ($unit_nf - 1.5) * $pitch + $pad_half}] [expr {$y1 + 0.8}]
    via_stack $center [expr {$y1 + 0.6}] 4
    drop $center [expr {$y1 + 0.6}] $gate
    set last [lindex [dict get $dev columns] end]
    paint_box locali [expr {$first - 0.085}] 0.425 [expr {$first + 0.3}] 0.8
    paint_box locali [expr {$last - 0.3}] 0.425 [expr {$last + 0.085}] 0.8
    lassign [mos_bands $dev 1.2 $upper] low0 low1 high0 high1 x0 x1
    via_stack [expr {$x0 + 0.2}] [expr {($low0 + $low1) / 2.0}] 4 2
    drop [expr {$x0 + 0.2}] [expr {($low0 + $low1) / 2.0}] tail
    via_stack [expr {$x1 - 0.2}] [expr {($high0 + $high1) / 2.0}] 4 2
    drop [expr {$x1 - 0.2}] [expr {($high0 + $high1) / 2.0}] $drain
    ring_tie $dev
    set x [expr {[dict get $dev x1] + $spacing}]
}
set row_start [expr {-2.0}]

# NMOS
# The devices on out_p and out_n close the row on either side of the gap, which keeps
# those two tracks short.
set dev [banded xtail nfet_01v8 $tail_w $tail_l $tail_nf $x tail strobe vss]
set x [expr {[dict get $dev x1] + $spacing}]
foreach {name w drain gate source} [list \
        xsetn1 $nand_w hold_q hold_qb set_mid  xsetn2 $nand_w set_mid set_b vss \
        xrstn1 $nand_w hold_qb hold_q rst_mid  xrstn2 $nand_w rst_mid reset_b vss \
        xoutn $out_nw decision hold_qb vss  xdumn $out_nw dummy_out hold_q vss \
        xsnsn2 $sense_nw set_b sense_p vss  xsnsn4 $sense_nw reset_b sense_n vss \
        xsnsn1 $sense_nw sense_p out_p vss  xsnsn3 $sense_nw sense_n out_n vss] {
    set dev [single $name nfet_01v8 $w $logic_l $x $drain $gate $source]
    set x [expr {[dict get $dev x1] + $spacing}]
}
foreach {name drain gate source} {xlatnp out_p out_n node_p  xlatnn out_n out_p node_n} {
    set dev [banded $name nfet_01v8 $latch_w $latch_l $latch_nf $x $drain $gate $source]
    set x [expr {[dict get $dev x1] + $spacing}]
}
set nmos_end [expr {$x - $spacing}]

# PMOS
set x [expr {$x + 2.0}]
set pmos_start $x
foreach {name drain gate source} {xlatpp out_p out_n vdd  xlatpn out_n out_p vdd} {
    set dev [banded $name pfet_01v8 $latch_w $latch_l $latch_nf $x $drain $gate $source]
    set x [expr {[dict get $dev x1] + $spacing}]
}
foreach {name w drain gate source} [list \
        xrstop $reset_w out_p strobe vdd  xrston $reset_w out_n strobe vdd \
        xsnsp1 $sense_pw sense_p out_p vdd  xsnsp3 $sense_pw sense_n out_n vdd \
        xrstip $reset_w node_p strobe vdd  xrstin $reset_w node_n strobe vdd \
        xsnsp2 $sense_pw set_b sense_p vdd  xsnsp4 $sense_pw reset_b sense_n vdd \
        xsetp $nand_w hold_q set_b vdd  xsetq $nand_w hold_q hold_qb vdd \
        xrstp $nand_w hold_qb reset_b vdd  xrstq $nand_w hold_qb hold_q vdd \
        xoutp $out_pw decision hold_qb vdd  xdump $out_pw dummy_out hold_q vdd] {
    set dev [single $name pfet_01v8 $w $logic_l $x $drain $gate $source]
    set x [expr {[dict get $dev x1] + $spacing}]
}
set pmos_end [expr {$x - $spacing}]

# SUPPLY RAILS
# Metal1 over the bottom sides of the guard rings, each rising to its track at its left end.
set rail_y0 -0.25
set rail_y1 0.2
paint_box metal1 [expr {$row_start - 0.5}] $rail_y0 [expr {$nmos_end + 1.0}] $rail_y1
paint_box metal1 [expr {$pmos_start - 2.6}] $rail_y0 [expr {$pmos_end + 1.0}] $rail_y1
via_stack $row_start -0.025 4
drop $row_start -0.025 vss
via_stack [expr {$pmos_start - 2.2}] -0.025 4
drop [expr {$pmos_start - 2.2}] -0.025 vdd

# CHANNEL
set top 0
set left 1e9
set right -1e9
foreach item $drops {
    set top [expr {max($top, [lindex $item 1])}]
    set left [expr {min($left, [lindex $item 0])}]
    set right [expr {max($right, [lindex $item 0])}]
}
set track_y0 [expr {$top + 1.2}]
set i 0
foreach net $tracks {
    set y [expr {$track_y0 + $i * $track_pitch}]
    lappend track($net) $y
    set low($net) $left
    set high($net) $right
    incr i
}
foreach net [array names track] {
    if {$net ne "vss"} {
        set low($net) 1e9
        set high($net) -1e9
    }
}
foreach item $drops {
    lassign $item x y net
    set ty [lindex $track($net) 0]
    if {$net eq "vss" && $x == $row_start} {
        set ty [lindex $track(vss) end]
        foreach shield $track(vss) {
            via via3 [expr {$x - 0.2}] [expr {$shield - 0.2}] [expr {$x + 0.2}] [expr {$shield + 0.2}]
        }
    }
    paint_box metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$ty + 0.2}]
    via via3 [expr {$x - 0.2}] [expr {$ty - 0.2}] [expr {$x + 0.2}] [expr {$ty + 0.2}]
    set low($net) [expr {min($low($net), $x)}]
    set high($net) [expr {max($high($net), $x)}]
}
foreach pair $pairs {
    lassign $pair a b
    set low($a) [set low($b) [expr {min($low($a), $low($b))}]]
    set high($a) [set high($b) [expr {max($high($a), $high($b))}]]
}
foreach net [array names track] {
    foreach y $track($net) {
        paint_box metal3 [expr {$low($net) - 0.2}] [expr {$y - 0.2}] [expr {$high($net) + 0.2}] [expr {$y + 0.2}]
    }
}

# PORTS
set index 1
foreach net {inp inn strobe decision vdd vss} {
    set y [lindex $track($net) end]
    port_label $net metal3 [expr {$low($net) - 0.2}] [expr {$y - 0.2}] \
        [expr {$low($net) + 0.2}] [expr {$y + 0.2}] $index
    incr index
}

write_block strongarm_comparator
quit -noprompt
