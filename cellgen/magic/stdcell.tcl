# unithd row-cell template, in um; one internal unit is 5 nm after snap internal

namespace eval stdcell {
    variable height 2.72
    variable site 0.46
    variable width 0
    variable name ""
    variable order
    variable gates
    variable nodes

    # devices
    variable ndiff_bottom 0.235
    variable pdiff_top 2.485
    variable poly_end 0.13
    variable gate_length 0.15
    variable cut 0.17
    variable diff_over_cut 0.04
    variable poly_to_diff 0.075
    variable overhang 0.25
    variable poly_over_cut_side 0.05
    variable poly_over_cut_end 0.08
    variable li_over_cut 0.08
    variable m1_over_cut_side 0.03
    variable m1_over_cut_end 0.06

    # poly and contacts
    variable poly_space 0.21
    variable diff_space 0.27
    # licon.14 to any diffusion; Magic adds psdm's 0.125 around p diffusion
    # to licon.9's 0.11
    variable contact_to_ndiff 0.19
    variable contact_to_pdiff 0.235
    variable contact_to_psdm 0.11

    # wells
    variable nwell_bottom 1.305
    variable ndiff_to_nwell 0.34
    variable nwell_over_pdiff 0.18
    variable nwell_space 1.27

    # implant and npc bands, as the kit's edges carry them
    variable psdm_band {1.355 2.910}
    variable nsdm_band {-0.190 1.015}
    variable npc_band {0.975 1.345}
    variable psdm_width 0.38
    variable npc_width 0.27
    variable npc_over_cut 0.10
    variable npc_to_gate 0.09

    # poly runs share the gate end caps' band under each rail, which keeps
    # 0.21 um to the kit's poly in a mirrored neighbour row
    variable run_band [dict create n {0.105 0.255} p {2.465 2.615}]

    # state of the cell being drawn
    variable splits {}
    variable lifts {}
    variable runs {}
    variable diffusion {}
    variable gate_areas {}
    variable poly_shapes {}
    variable high_contacts {}
}

proc stdcell::iu {value} {
    return [expr {int(round($value * 200.0))}]
}

proc stdcell::rect {layer x1 y1 x2 y2} {
    box [iu $x1] [iu $y1] [iu $x2] [iu $y2]
    paint $layer
}

# least distance between two rectangles, 0 when they touch or overlap

proc stdcell::distance {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set dx [expr {max(0.0, max($bx1 - $ax2, $ax1 - $bx2))}]
    set dy [expr {max(0.0, max($by1 - $ay2, $ay1 - $by2))}]
    return [expr {hypot($dx, $dy)}]
}

# cell frame

proc stdcell::begin {cell sites} {
    variable height
    variable site
    variable width
    variable name
    variable splits
    variable lifts
    variable runs
    variable diffusion
    variable gate_areas
    variable poly_shapes
    variable high_contacts
    set name $cell
    set width [expr {$sites * $site}]
    set splits {}
    set lifts [dict create]
    set runs {}
    set diffusion {}
    set gate_areas {}
    set poly_shapes {}
    set high_contacts {}

    drc off
    snap internal
    tech unlock scnfet
    tech unlock scpfethvt
    load $cell -silent
    select top cell
    erase

    set w [iu $width]
    set h [iu $height]
    property FIXED_BBOX "0 0 $w $h"
    property LEFclass CORE
    property LEFsite unithd
    property LEFsymmetry "X Y"
    variable nsdm_band
    lassign $nsdm_band bottom top
    property MASKHINTS_NSDM "0 [iu $bottom] $w [iu $top]"

    # hvtp as the kit draws it, so that a neighbour in any row and flip meets
    # it along an edge; psdm and npc are written by finish
    property MASKHINTS_HVTP "0 [iu 1.25] $w $h"

    # rails
    rect metal1 0 -0.24 $width 0.24
    rect metal1 0 [expr {$height - 0.24}] $width [expr {$height + 0.24}]
    rect locali 0 -0.085 $width 0.085
    rect locali 0 [expr {$height - 0.085}] $width [expr {$height + 0.085}]
    for {set x [expr {$site / 2.0}]} {$x < $width} {set x [expr {$x + $site}]} {
        rect viali [expr {$x - 0.085}] -0.085 [expr {$x + 0.085}] 0.085
        rect viali [expr {$x - 0.085}] [expr {$height - 0.085}] [expr {$x + 0.085}] [expr {$height + 0.085}]
    }

    # wells
    rect nwell -0.19 1.305 [expr {$width + 0.19}] 2.910
    rect pwell 0.145 -0.085 0.315 0.085
}

# read CELL.order into per-row device lists; a slot whose n and p gates
# differ is a split column, drawn only where two gate contacts fit

proc stdcell::read_order {path} {
    variable order
    variable splits
    set order [dict create n {} p {}]
    set handle [open $path r]
    while {[gets $handle line] >= 0} {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[llength $line] != 7} {
            error "$path: expected 7 fields: $line"
        }
        lassign $line row slot device gate left right w
        if {$row ne "n" && $row ne "p"} {
            error "$path: unknown row $row"
        }
        if {$slot != [llength [dict get $order $row]]} {
            error "$path: slot $slot of row $row is out of sequence"
        }
        dict lappend order $row [list $slot $device $gate $left $right $w]
    }
    close $handle
    set ncount [llength [dict get $order n]]
    set pcount [llength [dict get $order p]]
    if {$ncount != $pcount} {
        error "$path: rows of $ncount and $pcount slots are not supported"
    }
    set splits {}
    for {set i 0} {$i < $ncount} {incr i} {
        if {[gate_net n $i] ne [gate_net p $i]} {
            if {[catch {split_window $i} message]} {
                error "$path: $message"
            }
            lappend splits $i
        }
    }
    return $order
}

proc stdcell::device {row slot} {
    variable order
    return [lindex [dict get $order $row] $slot]
}

proc stdcell::gate_net {row slot} {
    return [lindex [device $row $slot] 2]
}

proc stdcell::is_split {slot} {
    variable splits
    return [expr {$slot in $splits}]
}

# contact window of a split column: the lowest n contact centre and the
# highest p contact centre, which must leave room for two stacked contacts
# whose poly keeps its spacing

proc stdcell::split_window {slot} {
    variable cut
    variable poly_over_cut_side
    variable poly_space
    variable contact_to_ndiff
    variable contact_to_pdiff
    lassign [span n $slot] ny1 ny2
    lassign [span p $slot] py1 py2
    set half [expr {$cut / 2.0}]
    set low [expr {$ny2 + $contact_to_ndiff + $half}]
    set high [expr {$py1 - $contact_to_pdiff - $half}]
    set need [expr {$cut + 2 * $poly_over_cut_side + $poly_space}]
    if {$high - $low < $need - 1e-6} {
        error [format "slot %d gates %s (n) and %s (p), but its %s um nfet and %s um pfet leave %.3f um between contact centres where a split needs %.3f" \
            $slot [gate_net n $slot] [gate_net p $slot] [expr {$ny2 - $ny1}] [expr {$py2 - $py1}] [expr {$high - $low}] $need]
    }
    return [list $low $high]
}

# diffusion edge of a slot: the n bottom or the p top, moved for a poly run
# or a lift

proc stdcell::edge {row slot} {
    variable ndiff_bottom
    variable pdiff_top
    variable lifts
    variable runs
    variable run_band
    variable poly_to_diff
    variable poly_space
    variable poly_end
    lassign [dict get $run_band $row] low high
    if {[dict exists $lifts "$row $slot"]} {
        if {$row eq "n"} {
            return [expr {$high + $poly_space + $poly_end}]
        }
        return [expr {$low - $poly_space - $poly_end}]
    }
    foreach run $runs {
        lassign $run r first last
        if {$r eq $row && $slot >= $first && $slot <= $last} {
            if {$row eq "n"} {
                return [expr {$high + $poly_to_diff}]
            }
            return [expr {$low - $poly_to_diff}]
        }
    }
    return [expr {$row eq "n" ? $ndiff_bottom : $pdiff_top}]
}

# diffusion span of the device in a slot

proc stdcell::span {row slot} {
    set w [lindex [device $row $slot] 5]
    set edge [edge $row $slot]
    if {$row eq "n"} {
        return [list $edge [expr {$edge + $w}]]
    }
    return [list [expr {$edge - $w}] $edge]
}

# A lifted gate clears a poly run under its rail: its diffusion moves away
# from the rail far enough that its end cap keeps poly spacing to the run.
# Call before rows.

proc stdcell::lift {row slot} {
    variable lifts
    variable order
    if {$row ni {n p} || $slot < 0 || $slot >= [llength [dict get $order $row]]} {
        error "stdcell::lift: no slot $slot in row $row"
    }
    dict set lifts "$row $slot" 1
}

# A poly run under the rail of a row joins the gates of first and last,
# which carry one net. It passes only nodes, breaks, gates of that net and
# lifted gates, and the diffusion beside it moves off the rail. Call before
# rows.

proc stdcell::run {row first last} {
    variable runs
    variable lifts
    variable order
    if {$row ni {n p}} {
        error "stdcell::run: unknown row $row"
    }
    set count [llength [dict get $order $row]]
    if {$first < 0 || $last >= $count || $first >= $last} {
        error "stdcell::run: slots $first to $last do not lie in row $row"
    }
    set net [gate_net $row $first]
    if {[gate_net $row $last] ne $net} {
        error "stdcell::run: slots $first and $last of row $row gate $net and [gate_net $row $last]"
    }
    for {set i [expr {$first + 1}]} {$i < $last} {incr i} {
        set other [gate_net $row $i]
        if {$other ne $net && ![dict exists $lifts "$row $i"]} {
            error "stdcell::run: the $net run of row $row passes the $other gate of slot $i, which is not lifted"
        }
    }
    lappend runs [list $row $first $last]
}

# node positions of a row: x, "" for a bare node, or {x_left x_right} at a break

proc stdcell::node_x {row node {side ""}} {
    variable nodes
    set entry [lindex [dict get $nodes $row] $node]
    if {[llength $entry] == 2} {
        if {$side eq "left"} {
            return [lindex $entry 0]
        } elseif {$side eq "right"} {
            return [lindex $entry 1]
        }
        error "node $node of row $row is a break: name its left or right side"
    }
    if {$side ne ""} {
        error "node $node of row $row is no break, so it has no $side side"
    }
    return $entry
}

# poly of one net, kept at poly spacing from the poly of every other net

proc stdcell::poly {net x1 y1 x2 y2} {
    variable poly_shapes
    variable poly_space
    set shape [list $x1 $y1 $x2 $y2]
    foreach other $poly_shapes {
        lassign $other other_net ox1 oy1 ox2 oy2
        if {$other_net ne $net && [distance $shape [list $ox1 $oy1 $ox2 $oy2]] < $poly_space - 1e-6} {
            error [format "stdcell: %s poly at %.3f %.3f %.3f %.3f comes %.3f um from %s poly, under the %s um poly spacing" \
                $net $x1 $y1 $x2 $y2 [distance $shape [list $ox1 $oy1 $ox2 $oy2]] $other_net $poly_space]
        }
    }
    lappend poly_shapes [list $net $x1 $y1 $x2 $y2]
    rect poly $x1 $y1 $x2 $y2
}

# draw both rows: gate x per slot, node x per node (slots + 1 of them, "" when
# the shared diffusion carries no contact, {x_left x_right} at a break); the p
# row takes the n row's nodes unless it has its own

proc stdcell::rows {gate_x node_n {node_p ""}} {
    variable order
    variable gates
    variable nodes
    variable gate_length
    variable cut
    variable diff_over_cut
    variable poly_end
    variable poly_to_diff
    variable overhang
    variable diff_space
    variable diffusion
    variable gate_areas
    variable runs
    variable run_band
    set gates $gate_x
    if {$node_p eq ""} {
        set node_p $node_n
    }
    set nodes [dict create n $node_n p $node_p]
    set count [llength [dict get $order n]]
    if {[llength $gate_x] != $count || [llength $node_n] != $count + 1 || [llength $node_p] != $count + 1} {
        error "stdcell::rows: $count slots need $count gates and [expr {$count + 1}] nodes a row"
    }
    set half [expr {$gate_length / 2.0}]
    set reach [expr {$cut / 2.0 + $diff_over_cut}]

    # a break in the order must be a break in the drawing, and only there
    foreach row {n p} {
        for {set k 0} {$k <= $count} {incr k} {
            set entry [lindex [dict get $nodes $row] $k]
            set parts [llength $entry]
            set broken [expr {$k > 0 && $k < $count
                && [lindex [device $row [expr {$k - 1}]] 4] ne [lindex [device $row $k] 3]}]
            if {$broken && $parts != 2} {
                error "stdcell::rows: node $k of row $row is a break in the order and needs {x_left x_right}"
            }
            if {!$broken && $parts == 2} {
                error "stdcell::rows: node $k of row $row is shared diffusion in the order, not a break"
            }
            if {$broken} {
                lassign $entry xl xr
                if {$xl eq "" || $xr eq ""} {
                    error "stdcell::rows: both sides of the break at node $k of row $row need a contact"
                }
                set gap [expr {($xr - $reach) - ($xl + $reach)}]
                if {$gap < $diff_space - 1e-6} {
                    error [format "stdcell::rows: the break at node %d of row %s leaves %.3f um of diffusion gap, under %s" \
                        $k $row $gap $diff_space]
                }
            }
        }
    }

    # runs and lifts move diffusion, so each split is judged again
    variable splits
    foreach slot $splits {
        if {[catch {split_window $slot} message]} {
            error "stdcell::rows: $message"
        }
    }

    foreach row {n p} diff {ndiff pdiff} {
        for {set i 0} {$i < $count} {incr i} {
            set x [lindex $gate_x $i]
            lassign [span $row $i] y1 y2
            set left [lindex [dict get $nodes $row] $i]
            set right [lindex [dict get $nodes $row] [expr {$i + 1}]]
            set left_break [expr {[llength $left] == 2}]
            set right_break [expr {[llength $right] == 2}]

            # extend to the contact, or to the neighbouring gate
            if {$left_break} {
                set x1 [expr {[lindex $left 1] - $reach}]
            } elseif {$left ne ""} {
                set x1 [expr {$left - $reach}]
            } elseif {$i > 0} {
                set x1 [expr {[lindex $gate_x [expr {$i - 1}]] - $half}]
            } else {
                error "stdcell::rows: end node of row $row needs a contact"
            }
            if {$right_break} {
                set x2 [expr {[lindex $right 0] + $reach}]
            } elseif {$right ne ""} {
                set x2 [expr {$right + $reach}]
            } elseif {$i < $count - 1} {
                set x2 [expr {[lindex $gate_x [expr {$i + 1}]] + $half}]
            } else {
                error "stdcell::rows: end node of row $row needs a contact"
            }

            # where the neighbour's diffusion does not cover this one's span,
            # this one keeps only its minimum overhang, so that it clears the
            # neighbour's gate end
            if {$i > 0 && !$left_break} {
                lassign [span $row [expr {$i - 1}]] ny1 ny2
                if {$ny1 > $y1 + 1e-6 || $ny2 < $y2 - 1e-6} {
                    set x1 [expr {$x - $half - $overhang}]
                    set gate_end [expr {[lindex $gate_x [expr {$i - 1}]] + $half}]
                    if {$x1 - $gate_end < $poly_to_diff - 1e-6} {
                        error "stdcell::rows: slot $i of row $row is too close to slot [expr {$i - 1}] for its span"
                    }
                }
            }
            if {$i < $count - 1 && !$right_break} {
                lassign [span $row [expr {$i + 1}]] ny1 ny2
                if {$ny1 > $y1 + 1e-6 || $ny2 < $y2 - 1e-6} {
                    set x2 [expr {$x + $half + $overhang}]
                    set gate_end [expr {[lindex $gate_x [expr {$i + 1}]] - $half}]
                    if {$gate_end - $x2 < $poly_to_diff - 1e-6} {
                        error "stdcell::rows: slot $i of row $row is too close to slot [expr {$i + 1}] for its span"
                    }
                }
            }
            rect $diff $x1 $y1 $x2 $y2
            lappend diffusion [list $row $x1 $y1 $x2 $y2]
        }
    }

    # n diffusion that comes nearer the nwell than diff/tap.9 allows (a
    # lifted nfet, or a wide one beside a run) gets a step in the nwell
    # bottom; steps closer than nwell.2a are joined
    variable nwell_bottom
    variable ndiff_to_nwell
    variable nwell_over_pdiff
    variable nwell_space
    variable width
    set steps {}
    foreach item [lsort -real -index 1 $diffusion] {
        lassign $item diff_row dx1 dy1 dx2 dy2
        if {$diff_row ne "n" || $dy2 + $ndiff_to_nwell <= $nwell_bottom + 1e-6} continue
        set step [list [expr {$dx1 - $ndiff_to_nwell}] [expr {$dx2 + $ndiff_to_nwell}] [expr {$dy2 + $ndiff_to_nwell}]]
        if {[llength $steps] > 0 && [lindex $step 0] - [lindex $steps end 1] < $nwell_space - 1e-6} {
            lassign [lindex $steps end] x1 x2 top
            lset steps end [list $x1 [expr {max($x2, [lindex $step 1])}] [expr {max($top, [lindex $step 2])}]]
        } else {
            lappend steps $step
        }
    }
    foreach step $steps {
        lassign $step x1 x2 top
        if {$x2 - $x1 < $nwell_space} {
            set grow [expr {($nwell_space - ($x2 - $x1)) / 2.0}]
            set x1 [expr {$x1 - $grow}]
            set x2 [expr {$x2 + $grow}]
        }
        if {$x1 < -1e-6 || $x2 > $width + 1e-6} {
            error [format "stdcell::rows: an nwell step over n diffusion near it would reach a side edge (%.3f to %.3f um)" $x1 $x2]
        }
        foreach item $diffusion {
            lassign $item diff_row dx1 dy1 dx2 dy2
            if {$diff_row eq "p" && $dx2 > $x1 && $dx1 < $x2 && $dy1 - $top < $nwell_over_pdiff - 1e-6} {
                error [format "stdcell::rows: an nwell step from %.3f to %.3f um leaves p diffusion at x %.3f under %s um of nwell" \
                    $x1 $x2 $dx1 $nwell_over_pdiff]
            }
        }
        box [iu $x1] [iu $nwell_bottom] [iu $x2] [iu $top]
        erase nwell
    }

    # poly columns, cut in the channel where a column is split
    for {set i 0} {$i < $count} {incr i} {
        set x [lindex $gate_x $i]
        lassign [span n $i] ny1 ny2
        lassign [span p $i] py1 py2
        set x1 [expr {$x - $half}]
        set x2 [expr {$x + $half}]
        if {[is_split $i]} {
            poly [gate_net n $i] $x1 [expr {$ny1 - $poly_end}] $x2 [expr {$ny2 + $poly_end}]
            poly [gate_net p $i] $x1 [expr {$py1 - $poly_end}] $x2 [expr {$py2 + $poly_end}]
        } else {
            poly [gate_net n $i] $x1 [expr {$ny1 - $poly_end}] $x2 [expr {$py2 + $poly_end}]
        }
    }

    # runs under the rails
    foreach item $runs {
        lassign $item row first last
        lassign [dict get $run_band $row] y1 y2
        poly [gate_net $row $first] [expr {[lindex $gate_x $first] - $half}] $y1 \
            [expr {[lindex $gate_x $last] + $half}] $y2
    }

    # the device type over each gate
    for {set i 0} {$i < $count} {incr i} {
        set x [lindex $gate_x $i]
        lassign [span n $i] y1 y2
        rect scnfet [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
        lappend gate_areas [list n [expr {$x - $half}] $y1 [expr {$x + $half}] $y2]
        lassign [span p $i] y1 y2
        rect scpfethvt [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
        lappend gate_areas [list p [expr {$x - $half}] $y1 [expr {$x + $half}] $y2]
    }
}

# A dogleg joins the n gate of one split column to the p gate of another,
# with a jog of gate-length poly across the channel at y.

proc stdcell::dogleg {n_slot p_slot y} {
    variable gates
    variable gate_length
    variable poly_end
    set net [gate_net n $n_slot]
    if {[gate_net p $p_slot] ne $net} {
        error "stdcell::dogleg: the n gate of slot $n_slot is $net and the p gate of slot $p_slot is [gate_net p $p_slot]"
    }
    if {$n_slot == $p_slot} {
        error "stdcell::dogleg: slot $n_slot is one column; a dogleg joins two"
    }
    foreach slot [list $n_slot $p_slot] {
        if {![is_split $slot]} {
            error "stdcell::dogleg: slot $slot is not a split column, so its other gate would join $net"
        }
    }
    set half [expr {$gate_length / 2.0}]
    set nx [lindex $gates $n_slot]
    set px [lindex $gates $p_slot]
    lassign [span n $n_slot] ny1 ny2
    lassign [span p $p_slot] py1 py2
    if {$y - $half < $ny2 + $poly_end - 1e-6 || $y + $half > $py1 - $poly_end + 1e-6} {
        error "stdcell::dogleg: a jog at $y does not lie between the end caps of slots $n_slot and $p_slot"
    }
    poly $net [expr {$nx - $half}] [expr {$ny2 + $poly_end}] [expr {$nx + $half}] [expr {$y + $half}]
    poly $net [expr {min($nx, $px) - $half}] [expr {$y - $half}] [expr {max($nx, $px) + $half}] [expr {$y + $half}]
    poly $net [expr {$px - $half}] [expr {$y - $half}] [expr {$px + $half}] [expr {$py1 - $poly_end}]
}

# diffusion cuts on a node, evenly spread between y1 and y2 (cut edges);
# returns the node x and the y span the cuts take

proc stdcell::cuts {caller row node y1 y2 side} {
    variable cut
    set x [node_x $row $node $side]
    if {$x eq ""} {
        error "stdcell::$caller: node $node of row $row has no contact position"
    }
    set type [expr {$row eq "n" ? "ndiffc" : "pdiffc"}]
    set half [expr {$cut / 2.0}]
    set count [expr {int(floor(($y2 - $y1 + $cut + 1e-9) / (2 * $cut)))}]
    if {$count < 1} {
        error "stdcell::$caller: no room for a cut on node $node of row $row"
    }
    set used [expr {(2 * $count - 1) * $cut}]
    set start [expr {$y1 + (($y2 - $y1) - $used) / 2.0}]
    for {set k 0} {$k < $count} {incr k} {
        set cy [expr {$start + 2 * $k * $cut}]
        rect $type [expr {$x - $half}] $cy [expr {$x + $half}] [expr {$cy + $cut}]
    }
    return [list $x $start [expr {$start + $used}]]
}

# contacts on a node, li1 strip over them; a break names its side

proc stdcell::contacts {row node y1 y2 {side ""}} {
    variable cut
    variable li_over_cut
    set x [lindex [cuts contacts $row $node $y1 $y2 $side] 0]
    set half [expr {$cut / 2.0}]
    rect locali [expr {$x - $half}] [expr {$y1 - $li_over_cut}] [expr {$x + $half}] [expr {$y2 + $li_over_cut}]
}

# supply contacts on a node: li1 0.08 um wider than the cuts on both sides and
# carried to the rail, so that it ends flush with the innermost cut and leaves
# the most room for wiring above it

proc stdcell::rail_contacts {row node y1 y2 {side ""}} {
    variable height
    variable cut
    variable li_over_cut
    lassign [cuts rail_contacts $row $node $y1 $y2 $side] x bottom top
    set edge [expr {$cut / 2.0 + $li_over_cut}]
    if {$row eq "n"} {
        rect locali [expr {$x - $edge}] 0 [expr {$x + $edge}] $top
    } else {
        rect locali [expr {$x - $edge}] $bottom [expr {$x + $edge}] $height
    }
}

# Gate contact: cut centred at (x, y) on the poly of a slot, li1 past the cut
# along x (h) or y (v). A split column names the row whose gate it contacts.
# A contact whose cut comes within licon.9 of the psdm band is a high one:
# finish raises psdm and npc over it, which needs psdm.1 of psdm kept between
# it and each side edge.

proc stdcell::gate_contact {slot x y {direction h} {row ""}} {
    variable gates
    variable cut
    variable gate_length
    variable poly_over_cut_side
    variable poly_over_cut_end
    variable poly_end
    variable li_over_cut
    variable diffusion
    variable contact_to_ndiff
    variable contact_to_pdiff
    variable contact_to_psdm
    variable psdm_band
    variable psdm_width
    variable width
    variable high_contacts
    set gx [lindex $gates $slot]
    if {$gx eq ""} {
        error "stdcell::gate_contact: no slot $slot"
    }
    set half [expr {$cut / 2.0}]
    set gate_half [expr {$gate_length / 2.0}]
    set where [format "slot %d at (%.3f, %.3f)" $slot $x $y]

    # the split column's own gate, reached by poly across the channel
    if {[is_split $slot]} {
        if {$row ni {n p}} {
            error "stdcell::gate_contact: $where is a split column; name the row n or p"
        }
        set net [gate_net $row $slot]
        set side_x $poly_over_cut_end
        set side_y $poly_over_cut_side
    } else {
        if {$row ne ""} {
            error "stdcell::gate_contact: $where is not a split column, so it takes no row"
        }
        set net [gate_net n $slot]
        set side_x $poly_over_cut_side
        set side_y $poly_over_cut_end
    }

    # the cut keeps licon.14 from n diffusion and licon.9 with psdm's
    # enclosure from p diffusion
    set contact [list [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]
    foreach item $diffusion {
        lassign $item diff_row x1 y1 x2 y2
        set least [expr {$diff_row eq "n" ? $contact_to_ndiff : $contact_to_pdiff}]
        set gap [distance $contact [list $x1 $y1 $x2 $y2]]
        if {$gap < $least - 1e-6} {
            error [format "stdcell::gate_contact: %s comes %.3f um from %s diffusion, under %s" $where $gap $diff_row $least]
        }
    }

    lassign $psdm_band psdm_bottom
    if {$y + $half + $contact_to_psdm > $psdm_bottom + 1e-6} {
        set keep [expr {$half + $contact_to_psdm + $psdm_width}]
        if {$x < $keep - 1e-6 || $width - $x < $keep - 1e-6} {
            error [format "stdcell::gate_contact: %s is above the psdm band and needs %.3f um from each side edge" $where $keep]
        }
        lappend high_contacts [list $x $y]
    }

    set px1 [expr {min($x - $half - $side_x, $gx - $gate_half)}]
    set px2 [expr {max($x + $half + $side_x, $gx + $gate_half)}]
    set py1 [expr {$y - $half - $side_y}]
    set py2 [expr {$y + $half + $side_y}]
    if {[is_split $slot]} {
        if {$row eq "n"} {
            set top [expr {[lindex [span n $slot] 1] + $poly_end}]
            if {$py1 > $top} {
                poly $net [expr {$gx - $gate_half}] $top [expr {$gx + $gate_half}] $py1
            }
        } else {
            set bottom [expr {[lindex [span p $slot] 0] - $poly_end}]
            if {$py2 < $bottom} {
                poly $net [expr {$gx - $gate_half}] $py2 [expr {$gx + $gate_half}] $bottom
            }
        }
    }
    poly $net $px1 $py1 $px2 $py2
    rect polycont [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    if {$direction eq "h"} {
        rect locali [expr {$x - $half - $li_over_cut}] [expr {$y - $half}] [expr {$x + $half + $li_over_cut}] [expr {$y + $half}]
    } else {
        rect locali [expr {$x - $half}] [expr {$y - $half - $li_over_cut}] [expr {$x + $half}] [expr {$y + $half + $li_over_cut}]
    }
}

# mcon with its met1 pad; horizontal puts the wider met1 enclosure along x

proc stdcell::via {x y {direction horizontal}} {
    variable cut
    variable m1_over_cut_side
    variable m1_over_cut_end
    set half [expr {$cut / 2.0}]
    if {$direction eq "horizontal"} {
        set ex [expr {$half + $m1_over_cut_end}]
        set ey [expr {$half + $m1_over_cut_side}]
    } else {
        set ex [expr {$half + $m1_over_cut_side}]
        set ey [expr {$half + $m1_over_cut_end}]
    }
    rect viali [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    rect metal1 [expr {$x - $ex}] [expr {$y - $ey}] [expr {$x + $ex}] [expr {$y + $ey}]
}

# signal pin: a 0.17 um square on li1 centred on a track crossing

proc stdcell::pin {net index direction x y} {
    variable cut
    set half [expr {$cut / 2.0}]
    box [iu [expr {$x - $half}]] [iu [expr {$y - $half}]] [iu [expr {$x + $half}]] [iu [expr {$y + $half}]]
    label $net FreeSans [iu 0.17] 0 0 0 c locali
    port $net make $index
    port $net class $direction
    port $net use signal
}

proc stdcell::supplies {first} {
    variable width
    variable height
    set index $first

    foreach {net layer y1 y2 use} [list \
            VGND metal1 -0.24 0.24 ground \
            VNB pwell -0.085 0.085 ground \
            VPB nwell [expr {$height - 0.085}] [expr {$height + 0.085}] power \
            VPWR metal1 [expr {$height - 0.24}] [expr {$height + 0.24}] power] {
        if {$layer eq "metal1"} {
            box 0 [iu $y1] [iu $width] [iu $y2]
        } else {
            box [iu 0.145] [iu $y1] [iu 0.315] [iu $y2]
        }
        label $net FreeSans [iu 0.1] 0 0 0 c $layer
        port $net make $index
        port $net class bidirectional
        port $net use $use
        incr index
    }
}

# Implant and npc hints in internal units. psdm keeps the band on both side
# edges and is raised over each high contact to licon.9 above its cut; npc
# keeps the band and rises over each high contact to its enclosure, and
# keeps npc.4 from every gate.

proc stdcell::intervals {edges} {
    set xs [lsort -integer -unique $edges]
    set out {}
    foreach x1 [lrange $xs 0 end-1] x2 [lrange $xs 1 end] {
        lappend out [list $x1 $x2]
    }
    return $out
}

proc stdcell::covers {x1 x2 a1 a2} {
    return [expr {$a1 <= $x1 && $x2 <= $a2}]
}

# level of each interval: the highest of base and the boxes {x1 x2 level}
# that cover it

proc stdcell::skyline {spans base boxes} {
    set levels {}
    foreach span $spans {
        lassign $span x1 x2
        set level $base
        foreach box $boxes {
            lassign $box b1 b2 top
            if {[covers $x1 $x2 $b1 $b2]} {
                set level [expr {max($level, $top)}]
            }
        }
        lappend levels $level
    }
    return $levels
}

# raise every interval narrower than least that sits below both neighbours
# to the lower of them; values is one level per interval

proc stdcell::fill_narrow {spans values least} {
    set changed 1
    while {$changed} {
        set changed 0
        for {set i 1} {$i < [llength $spans] - 1} {incr i} {
            lassign [lindex $spans $i] x1 x2
            set here [lindex $values $i]
            set low [expr {min([lindex $values [expr {$i - 1}]], [lindex $values [expr {$i + 1}]])}]
            if {$x2 - $x1 < $least && $here < $low} {
                lset values $i $low
                set changed 1
            }
        }
    }
    return $values
}

# adjacent intervals of one level joined into rectangles

proc stdcell::merge_levels {spans bottoms tops} {
    set out {}
    set current {}
    foreach span $spans bottom $bottoms top $tops {
        lassign $span x1 x2
        if {$bottom >= $top} {
            if {$current ne ""} { lappend out $current }
            set current {}
            continue
        }
        if {$current ne "" && [lindex $current 1] == $bottom && [lindex $current 3] == $top && [lindex $current 2] == $x1} {
            lset current 2 $x2
        } else {
            if {$current ne ""} { lappend out $current }
            set current [list $x1 $bottom $x2 $top]
        }
    }
    if {$current ne ""} { lappend out $current }
    return [concat {*}$out]
}

proc stdcell::psdm_hints {} {
    variable width
    variable cut
    variable psdm_band
    variable psdm_width
    variable contact_to_psdm
    variable high_contacts
    set w [iu $width]
    lassign $psdm_band band_bottom band_top
    set band_bottom [iu $band_bottom]
    set band_top [iu $band_top]
    set reach [expr {$cut / 2.0 + $contact_to_psdm}]
    set notches {}
    set edges [list 0 $w]
    foreach contact $high_contacts {
        lassign $contact x y
        set notch [list [iu [expr {$x - $reach}]] [iu [expr {$x + $reach}]] [iu [expr {$y + $reach}]]]
        lappend notches $notch
        lappend edges [lindex $notch 0] [lindex $notch 1]
    }
    set spans [intervals $edges]
    set bottoms [skyline $spans $band_bottom $notches]
    set tops [lrepeat [llength $spans] $band_top]

    # psdm left narrower than psdm.1 between two raised spans goes up with them
    set bottoms [fill_narrow $spans $bottoms [iu $psdm_width]]
    foreach i [list 0 end] j [list 1 end-1] {
        lassign [lindex $spans $i] x1 x2
        if {[llength $spans] > 1 && $x2 - $x1 < [iu $psdm_width] && [lindex $bottoms $i] < [lindex $bottoms $j]} {
            error "stdcell: psdm at a side edge would be narrower than $psdm_width um"
        }
    }
    return [merge_levels $spans $bottoms $tops]
}

proc stdcell::npc_hints {} {
    variable width
    variable cut
    variable npc_band
    variable npc_width
    variable npc_over_cut
    variable npc_to_gate
    variable high_contacts
    variable gate_areas
    set w [iu $width]
    lassign $npc_band band_bottom band_top
    set band_bottom [iu $band_bottom]
    set band_top [iu $band_top]
    set reach [expr {$cut / 2.0 + $npc_over_cut}]

    # Rises closer than npc.2 are joined into one, as tall as the tallest,
    # because Magic bridges the npc of their contacts on its own.
    set rises {}
    foreach contact [lsort -real -index 0 $high_contacts] {
        lassign $contact x y
        set rise [list [iu [expr {$x - $reach}]] [iu [expr {$x + $reach}]] [iu [expr {$y + $reach}]]]
        if {[llength $rises] > 0 && [lindex $rise 0] - [lindex $rises end 1] < [iu $npc_width]} {
            lassign [lindex $rises end] r1 r2 top
            lset rises end [list $r1 [expr {max($r2, [lindex $rise 1])}] [expr {max($top, [lindex $rise 2])}]]
        } else {
            lappend rises $rise
        }
    }
    set edges [list 0 $w]
    foreach rise $rises {
        lappend edges [lindex $rise 0] [lindex $rise 1]
    }
    set keepouts {}
    foreach area $gate_areas {
        lassign $area row x1 y1 x2 y2
        set keepout [list $row [iu [expr {$x1 - $npc_to_gate}]] [iu [expr {$x2 + $npc_to_gate}]] \
            [iu [expr {$y1 - $npc_to_gate}]] [iu [expr {$y2 + $npc_to_gate}]]]
        lappend keepouts $keepout
        lappend edges [lindex $keepout 1] [lindex $keepout 2]
    }
    set edges [lmap x $edges {expr {min(max($x, 0), $w)}}]
    set spans [intervals $edges]
    set bottoms {}
    set tops [skyline $spans $band_top $rises]

    # npc.4: n gates push the bottom up, p gates the top down
    set index 0
    foreach span $spans {
        lassign $span x1 x2
        set bottom $band_bottom
        set top [lindex $tops $index]
        foreach keepout $keepouts {
            lassign $keepout row k1 k2 ky1 ky2
            if {![covers $x1 $x2 $k1 $k2]} continue
            if {$row eq "n" && $ky2 > $bottom} {
                set bottom $ky2
            } elseif {$row eq "p" && $ky1 < $top} {
                set top $ky1
            }
        }
        if {$top - $bottom < [iu $npc_width]} {
            set top $bottom
        }
        lappend bottoms $bottom
        lset tops $index $top
        incr index
    }

    # a piece narrower than npc.1 with no npc beside it is dropped
    set count [llength $spans]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $spans $i] x1 x2
        if {$x2 - $x1 >= [iu $npc_width] || [lindex $tops $i] <= [lindex $bottoms $i]} continue
        set alone 1
        foreach j [list [expr {$i - 1}] [expr {$i + 1}]] {
            if {$j >= 0 && $j < $count && [lindex $tops $j] > [lindex $bottoms $j]} {
                set alone 0
            }
        }
        if {$alone} {
            lset tops $i [lindex $bottoms $i]
        }
    }
    return [merge_levels $spans $bottoms $tops]
}

proc stdcell::implant_hints {} {
    property MASKHINTS_PSDM [psdm_hints]
    property MASKHINTS_NPC [npc_hints]
}

# write .mag, GDS and LEF under build/

proc stdcell::finish {build} {
    variable name
    foreach folder {mag gds lef} {
        file mkdir [file join $build $folder]
    }
    implant_hints
    select clear
    box 0 0 0 0
    set here [pwd]
    cd [file join $build mag]
    save $name
    gds write [file join .. gds $name.gds]
    lef write [file join .. lef $name.lef]
    cd $here

    # mark the abstract as generated, so the committed copy says so too
    set path [file join $build lef $name.lef]
    set handle [open $path r]
    set text [read $handle]
    close $handle

    # Magic goes on after a Tcl error, so a LEF that cannot be fixed up is
    # removed rather than left as Magic wrote it
    if {[catch {obstruct_signal_met1 $text} text]} {
        file delete $path
        error $text
    }
    set handle [open $path w]
    puts -nonewline $handle "# generated by Magic from $name.tcl (make cells); edit the layout, not this file\n$text"
    close $handle
}

# Magic writes every shape of a signal net as its pin, so a met1 strap would
# become pin met1 that the router may land on. Signal pins are li1 only, and
# their met1 moves to OBS.

proc stdcell::obstruct_signal_met1 {text} {
    variable name
    set out {}
    set moved {}
    set signal 0
    set layer ""
    set pin ""
    foreach line [split $text "\n"] {
        set words [string trim $line]
        if {[regexp {^PIN (\S+)$} $words -> pin]} {
            set signal 0
            set layer ""
        } elseif {$pin ne "" && $words eq "END $pin"} {
            set pin ""
        } elseif {$pin ne "" && $words eq "USE SIGNAL ;"} {
            set signal 1
        } elseif {$pin ne "" && [regexp {^LAYER (\S+) ;$} $words -> layer]} {
            if {$signal && $layer in {met1 metal1}} continue
        } elseif {$pin ne "" && $words eq "END"} {
            set layer ""
        } elseif {$pin ne "" && $signal && $layer in {met1 metal1}} {
            if {![regexp {^RECT } $words]} {
                error "stdcell::obstruct_signal_met1: pin $pin has met1 that is not a RECT: $words"
            }
            lappend moved "        $words"
            continue
        }
        if {$words eq "OBS" && [llength $moved] > 0} {
            lappend out $line "      LAYER met1 ;" {*}$moved
            set moved {}
            continue
        }
        if {$words eq "END $name" && [llength $moved] > 0} {
            lappend out "  OBS" "      LAYER met1 ;" {*}$moved "  END"
            set moved {}
        }
        lappend out $line
    }
    if {[llength $moved] > 0} {
        error "stdcell::obstruct_signal_met1: no OBS and no END $name to take the met1 of the signal pins"
    }
    return [join $out "\n"]
}

proc stdcell::drc_report {} {
    implant_hints
    drc on
    select top cell
    drc check
    drc catchup
    set result [drc listall why]
    set total 0
    foreach {why boxes} $result {
        incr total [llength $boxes]
        foreach b $boxes {
            set coords {}
            foreach v $b { lappend coords [format %.3f [expr {$v / 200.0}]] }
            puts "drc: $why at $coords"
        }
    }
    puts "drc: $total errors"
    return $total
}
