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
}

proc stdcell::iu {value} {
    return [expr {int(round($value * 200.0))}]
}

proc stdcell::rect {layer x1 y1 x2 y2} {
    box [iu $x1] [iu $y1] [iu $x2] [iu $y2]
    paint $layer
}

# cell frame

proc stdcell::begin {cell sites} {
    variable height
    variable site
    variable width
    variable name
    set name $cell
    set width [expr {$sites * $site}]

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
    property MASKHINTS_PSDM "0 [iu 1.355] $w [iu 2.910]"
    property MASKHINTS_NSDM "0 [iu -0.190] $w [iu 1.015]"

    # hvtp and npc bands as the kit draws them, so that a neighbour in any row
    # and flip meets them along an edge
    property MASKHINTS_HVTP "0 [iu 1.25] $w $h"

    property MASKHINTS_NPC "0 [iu 0.975] $w [iu 1.345]"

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

# read CELL.order into gates (slot -> gate net) and per-row device lists

proc stdcell::read_order {path} {
    variable order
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
        dict lappend order $row [list $slot $device $gate $left $right $w]
    }
    close $handle
    set ncount [llength [dict get $order n]]
    set pcount [llength [dict get $order p]]
    if {$ncount != $pcount} {
        error "$path: rows of $ncount and $pcount slots are not supported"
    }
    for {set i 0} {$i < $ncount} {incr i} {
        set ngate [lindex [dict get $order n] $i 2]
        set pgate [lindex [dict get $order p] $i 2]
        if {$ngate ne $pgate} {
            error "$path: slot $i gates $ngate and $pgate differ"
        }
    }
    return $order
}

proc stdcell::device {row slot} {
    variable order
    return [lindex [dict get $order $row] $slot]
}

# diffusion span of the device in a slot

proc stdcell::span {row slot} {
    variable ndiff_bottom
    variable pdiff_top
    set w [lindex [device $row $slot] 5]
    if {$row eq "n"} {
        return [list $ndiff_bottom [expr {$ndiff_bottom + $w}]]
    }
    return [list [expr {$pdiff_top - $w}] $pdiff_top]
}

# draw both rows: gate x per slot, node x per node (slots + 1 of them, "" when the
# shared diffusion carries no contact)

proc stdcell::rows {gate_x node_x} {
    variable order
    variable gates
    variable nodes
    variable gate_length
    variable cut
    variable diff_over_cut
    variable poly_end
    variable poly_to_diff
    variable overhang
    set gates $gate_x
    set nodes $node_x
    set count [llength [dict get $order n]]
    if {[llength $gate_x] != $count || [llength $node_x] != $count + 1} {
        error "stdcell::rows: $count slots need $count gates and [expr {$count + 1}] nodes"
    }
    set half [expr {$gate_length / 2.0}]
    set reach [expr {$cut / 2.0 + $diff_over_cut}]

    foreach row {n p} diff {ndiff pdiff} fet {scnfet scpfethvt} {
        for {set i 0} {$i < $count} {incr i} {
            set x [lindex $gate_x $i]
            lassign [span $row $i] y1 y2
            set left [lindex $node_x $i]
            set right [lindex $node_x [expr {$i + 1}]]

            # extend to the contact, or to the neighbouring gate
            if {$left ne ""} {
                set x1 [expr {$left - $reach}]
            } elseif {$i > 0} {
                set x1 [expr {[lindex $gate_x [expr {$i - 1}]] - $half}]
            } else {
                error "stdcell::rows: end node of row $row needs a contact"
            }
            if {$right ne ""} {
                set x2 [expr {$right + $reach}]
            } elseif {$i < $count - 1} {
                set x2 [expr {[lindex $gate_x [expr {$i + 1}]] + $half}]
            } else {
                error "stdcell::rows: end node of row $row needs a contact"
            }

            # at a step in width the wider device keeps only its minimum overhang,
            # so that its diffusion clears the narrower neighbour's gate end
            if {$i > 0} {
                lassign [span $row [expr {$i - 1}]] ny1 ny2
                if {($ny2 - $ny1) < ($y2 - $y1)} {
                    set x1 [expr {$x - $half - $overhang}]
                    set gate_end [expr {[lindex $gate_x [expr {$i - 1}]] + $half}]
                    if {$x1 - $gate_end < $poly_to_diff - 1e-9} {
                        error "stdcell::rows: slot $i of row $row is too close to slot [expr {$i - 1}] for its width"
                    }
                }
            }
            if {$i < $count - 1} {
                lassign [span $row [expr {$i + 1}]] ny1 ny2
                if {($ny2 - $ny1) < ($y2 - $y1)} {
                    set x2 [expr {$x + $half + $overhang}]
                    set gate_end [expr {[lindex $gate_x [expr {$i + 1}]] - $half}]
                    if {$gate_end - $x2 < $poly_to_diff - 1e-9} {
                        error "stdcell::rows: slot $i of row $row is too close to slot [expr {$i + 1}] for its width"
                    }
                }
            }
            rect $diff $x1 $y1 $x2 $y2
        }
    }

    # poly columns, then the device type over each gate
    for {set i 0} {$i < $count} {incr i} {
        set x [lindex $gate_x $i]
        lassign [span n $i] ny1 ny2
        lassign [span p $i] py1 py2
        rect poly [expr {$x - $half}] [expr {$ny1 - $poly_end}] [expr {$x + $half}] [expr {$py2 + $poly_end}]
    }
    for {set i 0} {$i < $count} {incr i} {
        set x [lindex $gate_x $i]
        lassign [span n $i] y1 y2
        rect scnfet [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
        lassign [span p $i] y1 y2
        rect scpfethvt [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
    }
}

# diffusion cuts on a node, evenly spread between y1 and y2 (cut edges);
# returns the node x and the y span the cuts take

proc stdcell::cuts {caller row node y1 y2} {
    variable nodes
    variable cut
    set x [lindex $nodes $node]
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

# contacts on a node, li1 strip over them

proc stdcell::contacts {row node y1 y2} {
    variable cut
    variable li_over_cut
    set x [lindex [cuts contacts $row $node $y1 $y2] 0]
    set half [expr {$cut / 2.0}]
    rect locali [expr {$x - $half}] [expr {$y1 - $li_over_cut}] [expr {$x + $half}] [expr {$y2 + $li_over_cut}]
}

# supply contacts on a node: li1 0.08 um wider than the cuts on both sides and
# carried to the rail, so that it ends flush with the innermost cut and leaves
# the most room for wiring above it

proc stdcell::rail_contacts {row node y1 y2} {
    variable height
    variable cut
    variable li_over_cut
    lassign [cuts rail_contacts $row $node $y1 $y2] x bottom top
    set edge [expr {$cut / 2.0 + $li_over_cut}]
    if {$row eq "n"} {
        rect locali [expr {$x - $edge}] 0 [expr {$x + $edge}] $top
    } else {
        rect locali [expr {$x - $edge}] $bottom [expr {$x + $edge}] $height
    }
}

# gate contact: cut centred at (x, y) on the poly of a slot; li1 runs past the cut
# along x (h) or along y (v)

proc stdcell::gate_contact {slot x y {direction h}} {
    variable gates
    variable cut
    variable gate_length
    variable poly_over_cut_side
    variable poly_over_cut_end
    variable li_over_cut
    set gx [lindex $gates $slot]
    set half [expr {$cut / 2.0}]
    set px1 [expr {min($x - $half - $poly_over_cut_side, $gx - $gate_length / 2.0)}]
    set px2 [expr {max($x + $half + $poly_over_cut_side, $gx + $gate_length / 2.0)}]
    rect poly $px1 [expr {$y - $half - $poly_over_cut_end}] $px2 [expr {$y + $half + $poly_over_cut_end}]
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

# write .mag, GDS and LEF under build/

proc stdcell::finish {build} {
    variable name
    foreach folder {mag gds lef} {
        file mkdir [file join $build $folder]
    }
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
