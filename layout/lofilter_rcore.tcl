# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/lofilter_rcore.tcl

# finger geometry from the schematic, widths in um
set length 11.8
array set width {n,a 0.71 n,b 0.42 n,c 0.57 p,a 2.23 p,b 1.32 p,c 1.79}

# unit pitch, trunks and gate tracks
set pitch_x 14.0
set channel 1.35
set near 0.40
set far 0.90
set sd_x 6.20
set dc(n) -0.155
set dc(p) -0.18

# rows from top to bottom take unit columns 2, 0, 1 and 3, so that columns 0 and 1, which every
# setting above k = 1 uses, sit astride the middle, and k = 2 and 4 share the replica's centroid
set row_column {2 0 1 3}

# replica strings take four of the twelve places in each row, arrays pair their p and n sides
# on two places mirrored about the middle, p in the upper two rows at the left place
set replica_places {1 4 7 10}
array set array_place {0 rin 11 rin 2 rq 9 rq 3 rfb 8 rfb 5 r2 6 r2}
array set trunk_x {
    array,1,first -2.0 array,1,second -1.0 array,2,first 1.0 array,2,second 2.0
    rep_top -3.0 rep_upper -1.5 rep_mid 0.0 rep_lower 1.5 rep_bot 3.0
}

proc snap_um {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [snap_um $x1]um [snap_um $y1]um [snap_um $x2]um [snap_um $y2]um
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    box [snap_um $x1]um [snap_um $y1]um [snap_um $x2]um [snap_um $y2]um
    label $name c $layer
    port make
}

proc via {layer x y} {
    # a contact in magic spans its cut and the cut's border
    array set half {via1 0.13 via2 0.14 via3 0.16}
    rect $layer [expr {$x - $half($layer)}] [expr {$y - $half($layer)}] \
        [expr {$x + $half($layer)}] [expr {$y + $half($layer)}]
}

# one cell per finger and type, placed as repeated instances
foreach type {n p} {
    foreach finger {a b c} {
        set cell [magic::gencell_makecell sky130::sky130_fd_pr__${type}fet_g5v0d10v5 \
            w $width($type,$finger) l $length nf 1 guard 0 topc 1 botc 0]
        load $cell
        select top cell
        set values [box values]
        set device($type,$finger) $cell
        set bottom($type,$finger) [expr {[lindex $values 1] / 200.0}]
        set top($type,$finger) [expr {[lindex $values 3] / 200.0}]
    }
}

cellname create lofilter_rcore
load lofilter_rcore
snap internal

# nodes of a replica string from top to bottom
proc replica_nodes {string} {
    return [list rep_top rep_upper$string rep_mid rep_lower$string rep_bot]
}

# net of a unit at row and place, and whether its gate is the replica's
proc unit_nets {row place} {
    global replica_places array_place
    set string [lsearch $replica_places $place]
    if {$string >= 0} {
        set nodes [replica_nodes $string]
        return [list replica [lindex $nodes $row] [lindex $nodes [expr {$row + 1}]]]
    }
    set name $array_place($place)
    set side [expr {($place < 6) == ($row < 2) ? "p" : "n"}]
    return [list array ${name}_${side}1 ${name}_${side}2]
}

proc trunk_of {net place} {
    global trunk_x replica_places
    if {[lsearch $replica_places $place] >= 0} {
        regsub {[0-9]$} $net "" kind
        return $trunk_x($kind)
    }
    set order [expr {[string match *_p? $net] ? "first" : "second"}]
    return $trunk_x(array,[string index $net end],$order)
}

# trunk nets of each place, listed once for the trunks and straps
proc place_trunks {place} {
    global replica_places
    set string [lsearch $replica_places $place]
    if {$string >= 0} {
        return [replica_nodes $string]
    }
    set nets {}
    foreach row {0 3} {
        lassign [unit_nets $row $place] kind first second
        lappend nets $first $second
    }
    return $nets
}

# a dummy: gate and both ends tied to its well through first metal
proc dummy_ties {type finger x y} {
    global sd_x dc width
    set low [expr {$y + $dc($type) - 0.16}]
    set high [expr {$y + $width($type,$finger) / 2.0 + ($type eq "n" ? 0.205 : 0.225)}]
    rect metal1 [expr {$x - 6.40}] $low [expr {$x - 5.80}] $high
    rect metal1 [expr {$x + 5.80}] $low [expr {$x + 6.40}] $high
}

# a row of fingers of one type: units between a dummy at each end, or dummies only
proc finger_row {type finger base row} {
    global device bottom top pitch_x channel near far sd_x dc width
    set y [expr {$base - $bottom($type,$finger)}]
    set sd_y [expr {$y + $dc($type)}]
    set gate_y [expr {$y + $width($type,$finger) / 2.0 + ($type eq "n" ? 0.12 : 0.14)}]
    set near_y [expr {$y + $top($type,$finger) + $near}]
    set far_y [expr {$y + $top($type,$finger) + $far}]
    for {set column 0} {$column < 14} {incr column} {
        set x [expr {$column * $pitch_x}]
        box [snap_um $x]um [snap_um $y]um [snap_um $x]um [snap_um $y]um
        getcell $device($type,$finger) child 0 0
        set place [expr {$column - 1}]
        if {$row < 0 || $column == 0 || $column == 13} {
            dummy_ties $type $finger $x $y
            if {$row < 0 && $column < 13} {
                rect metal1 [expr {$x + 6.40}] [expr {$sd_y - 0.16}] [expr {$x + $pitch_x - 6.40}] [expr {$sd_y + 0.16}]
            }
            continue
        }

        # ends to their trunks in second metal
        lassign [unit_nets $row $place] kind first second
        foreach net [list $first $second] side {-1 1} {
            set end_x [expr {$x + $side * $sd_x}]
            set to_x [expr {$x + [trunk_of $net $place]}]
            rect metal1 [expr {$x + $side * 5.93}] [expr {$sd_y - 0.16}] [expr {$x + $side * 6.40}] [expr {$sd_y + 0.16}]
            set left [expr {min($end_x, $to_x) - 0.185}]
            set right [expr {max($end_x, $to_x) + 0.185}]
            rect metal2 $left [expr {$sd_y - 0.15}] $right [expr {$sd_y + 0.15}]
            via via1 $end_x $sd_y
            via via2 $to_x $sd_y
        }

        # gate to its track
        set track_y [expr {$kind eq "replica" ? $far_y : $near_y}]
        rect metal1 [expr {$x - 0.13}] [expr {$gate_y - 0.085}] [expr {$x + 0.13}] [expr {$track_y + 0.16}]
        via via1 $x $track_y
    }

    # ends of the row to the well taps
    set x_right [expr {13 * $pitch_x}]
    rect metal1 -7.25 [expr {$sd_y - 0.16}] -6.40 [expr {$sd_y + 0.16}]
    rect metal1 [expr {$x_right + 6.40}] [expr {$sd_y - 0.16}] [expr {$x_right + 7.25}] [expr {$sd_y + 0.16}]

    return [list [expr {$base + $top($type,$finger) - $bottom($type,$finger) + $channel}] $near_y $far_y]
}

# a frame of tap with contacts up to first metal, labelled with its net
proc tap_frame {tap x1 y1 x2 y2 net} {
    foreach {a b c d} [list $x1 $y1 [expr {$x1 + 0.7}] $y2 [expr {$x2 - 0.7}] $y1 $x2 $y2 \
                          $x1 $y1 $x2 [expr {$y1 + 0.7}] $x1 [expr {$y2 - 0.7}] $x2 $y2] {
        rect $tap $a $b $c $d
        rect viali $a $b $c $d
        rect metal1 [expr {$a - 0.05}] [expr {$b - 0.05}] [expr {$c + 0.05}] [expr {$d + 0.05}]
    }
    pin $net metal1 $x1 $y1 [expr {$x1 + 0.7}] [expr {$y1 + 0.7}]
}

proc frame {layer x1 y1 x2 y2 width} {
    rect $layer $x1 $y1 [expr {$x1 + $width}] $y2
    rect $layer [expr {$x2 - $width}] $y1 $x2 $y2
    rect $layer $x1 $y1 $x2 [expr {$y1 + $width}]
    rect $layer $x1 [expr {$y2 - $width}] $x2 $y2
}

# one block of one device type: dummy row, rows 3 to 0 with fingers c, b, a upwards, dummy row
proc block {type base} {
    global pitch_x row_column channel top bottom gate_lines
    set x_right [expr {13 * $pitch_x}]
    set y [expr {$base + 1.7}]
    set gate [expr {$type eq "n" ? "vcn" : "vcp"}]
    lassign [finger_row $type a $y -1] y
    foreach row {3 2 1 0} {
        foreach finger {c b a} {
            lassign [finger_row $type $finger $y $row] y near_y far_y
            lappend gate_lines [list ${gate}_[lindex $row_column $row]$finger $near_y ${gate}_r$finger $far_y]
        }
    }
    lassign [finger_row $type c $y -1] y
    set tap_top [expr {$y - $channel + 1.7}]
    set well [expr {$type eq "n" ? "vwell_n" : "vwell_p"}]
    set tap [expr {$type eq "n" ? "mvpsc" : "mvnsc"}]
    tap_frame $tap -8.0 $base [expr {$x_right + 8.0}] $tap_top $well

    # a tap between every two places keeps each diffusion within the latch-up distance
    for {set gap 0} {$gap < 13} {incr gap} {
        set x [expr {$gap * $pitch_x + $pitch_x / 2.0}]
        rect $tap [expr {$x - 0.4}] $base [expr {$x + 0.4}] $tap_top
    }
    return $tap_top
}

set x_right [expr {13 * $pitch_x}]
set gate_lines {}

# pmos block in its own n-well at vwell_p
set p_base 0.0
set p_top [block p $p_base]
rect nwell -8.6 [expr {$p_base - 0.6}] [expr {$x_right + 8.6}] [expr {$p_top + 0.6}]

# nmos block in an isolated p-well over deep n-well, whose n-well ring is tapped at vdd
set deep_bottom [expr {$p_top + 0.6 + 5.0}]
set n_base [expr {$deep_bottom + 3.5}]
set n_top [block n $n_base]
set deep_top [expr {$n_top + 3.5}]
rect dnwell -11.5 $deep_bottom [expr {$x_right + 11.5}] $deep_top
frame nwell -11.9 [expr {$deep_bottom - 0.4}] [expr {$x_right + 11.9}] [expr {$deep_top + 0.4}] 2.4
tap_frame mvnsc -10.8 [expr {$deep_bottom + 0.7}] [expr {$x_right + 10.8}] [expr {$deep_top - 0.7}] vdd

# substrate ring at vss around both blocks
set ring_bottom [expr {$p_base - 0.6 - 2.5 - 0.7}]
set ring_top [expr {$deep_top + 0.4 + 2.5 + 0.7}]
tap_frame mvpsc -15.1 $ring_bottom [expr {$x_right + 15.1}] $ring_top vss

# gate lines in second metal: one per column and finger over the whole row, and the replica's
# joined by a spine in third metal beyond the right end
foreach finger {a b c} offset {9.0 10.0 11.0} {
    set spine(vcn_r$finger) [expr {$x_right + $offset}]
    set spine(vcp_r$finger) [expr {$x_right + $offset}]
}
foreach line $gate_lines {
    lassign $line column_net near_y replica_net far_y
    rect metal2 -16.0 [expr {$near_y - 0.15}] [expr {$x_right + 6.4}] [expr {$near_y + 0.15}]
    pin $column_net metal2 -16.0 [expr {$near_y - 0.15}] -15.6 [expr {$near_y + 0.15}]
    rect metal2 -6.4 [expr {$far_y - 0.15}] [expr {$spine($replica_net) + 0.285}] [expr {$far_y + 0.15}]
    via via2 $spine($replica_net) $far_y
    lappend spine_y($replica_net) $far_y
}
foreach net [array names spine_y] {
    set low [expr {[tcl::mathfunc::min {*}$spine_y($net)] - 0.2}]
    set high [expr {[tcl::mathfunc::max {*}$spine_y($net)] + 0.2}]
    rect metal3 [expr {$spine($net) - 0.2}] $low [expr {$spine($net) + 0.2}] $high
    pin $net metal3 [expr {$spine($net) - 0.2}] [expr {$high - 0.4}] [expr {$spine($net) + 0.2}] $high
}

# terminal straps in fourth metal: first ends and the replica top and middle above, second ends
# and the replica bottom below, each joining its trunks
set top_nets {rin_p1 rin_n1 rq_p1 rq_n1 rfb_p1 rfb_n1 r2_p1 r2_n1 rep_top rep_mid}
set bottom_nets {rin_p2 rin_n2 rq_p2 rq_n2 rfb_p2 rfb_n2 r2_p2 r2_n2 rep_bot}
set index 0
foreach net $top_nets {
    set strap_y($net) [expr {$ring_top + 1.5 + $index}]
    incr index
}
set index 0
foreach net $bottom_nets {
    set strap_y($net) [expr {$ring_bottom - 1.5 - $index}]
    incr index
}
set trunk_top [expr {$ring_top + 1.5 + [llength $top_nets] - 1 + 0.3}]
set trunk_bottom [expr {$ring_bottom - 1.5 - [llength $bottom_nets] + 1 - 0.3}]
for {set place 0} {$place < 12} {incr place} {
    set x [expr {($place + 1) * $pitch_x}]
    foreach net [place_trunks $place] {
        set trunk [expr {$x + [trunk_of $net $place]}]
        rect metal3 [expr {$trunk - 0.2}] $trunk_bottom [expr {$trunk + 0.2}] $trunk_top
        if {[info exists strap_y($net)]} {
            via via3 $trunk $strap_y($net)
            lappend strap_x($net) $trunk
        }
    }
}
foreach net [concat $top_nets $bottom_nets] {
    set right [expr {[tcl::mathfunc::max {*}$strap_x($net)] + 0.2}]
    rect metal4 -16.0 [expr {$strap_y($net) - 0.2}] $right [expr {$strap_y($net) + 0.2}]
    pin $net metal4 -16.0 [expr {$strap_y($net) - 0.2}] -15.6 [expr {$strap_y($net) + 0.2}]
}

select top cell
puts "lofilter_rcore: [expr {[lindex [box values] 2] / 200.0 - [lindex [box values] 0] / 200.0}] x [expr {[lindex [box values] 3] / 200.0 - [lindex [box values] 1] / 200.0}] um"
file mkdir build/gds
gds write build/gds/lofilter_rcore.gds
quit -noprompt
