namespace eval otkeep {
    # shapes of the cell being planned: {layer net x1 y1 x2 y2} in um
    variable shapes {}
}

# shape lists

proc otkeep::add {layer net x1 y1 x2 y2} {
    variable shapes
    lappend shapes [list $layer $net [round5 [expr {min($x1, $x2)}]] [round5 [expr {min($y1, $y2)}]] \
        [round5 [expr {max($x1, $x2)}]] [round5 [expr {max($y1, $y2)}]]]
}

proc otkeep::li {net x1 y1 x2 y2} {
    add li $net $x1 $y1 $x2 $y2
}

# Adds an mcon cut at x y with its met1 landing.  The landing is longer
# along the wire, h or v, by the end enclosure.
proc otkeep::mcon {net x y direction} {
    set half [expr {[rule mcon] / 2.0}]
    add mcon $net [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    set side [expr {$half + [rule mcon_enclosure]}]
    set end [expr {$half + [rule mcon_end]}]
    if {$direction eq "h"} {
        add met1 $net [expr {$x - $end}] [expr {$y - $side}] [expr {$x + $end}] [expr {$y + $side}]
    } else {
        add met1 $net [expr {$x - $side}] [expr {$y - $end}] [expr {$x + $side}] [expr {$y + $end}]
    }
}

# Adds a met1 wire of minimum width through the points, which must turn
# only at right angles.
proc otkeep::met1_path {net points} {
    set half [expr {[rule met1_width] / 2.0}]
    foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
        if {$x2 eq ""} break
        if {abs($x1 - $x2) > 1e-6 && abs($y1 - $y2) > 1e-6} {
            error "otkeep: met1 path of $net is not Manhattan at $x1 $y1 to $x2 $y2"
        }
        add met1 $net [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }
}

proc otkeep::shapes_of {layer {net *}} {
    variable shapes
    set found {}
    foreach shape $shapes {
        if {[lindex $shape 0] eq $layer && [string match $net [lindex $shape 1]]} {
            lappend found $shape
        }
    }
    return $found
}

proc otkeep::translate {list dx} {
    set moved {}
    foreach shape $list {
        set rest [lassign $shape layer net x1 y1 x2 y2]
        lappend moved [list $layer $net [round5 [expr {$x1 + $dx}]] $y1 [round5 [expr {$x2 + $dx}]] $y2 {*}$rest]
    }
    return $moved
}

# spacing
#
# Distance between two rectangles, negative where they overlap.  Corners
# are measured straight across, as the kit's deck measures them.

proc otkeep::distance {a b} {
    lassign $a -> -> ax1 ay1 ax2 ay2
    lassign $b -> -> bx1 by1 bx2 by2
    set dx [expr {max($bx1 - $ax2, $ax1 - $bx2)}]
    set dy [expr {max($by1 - $ay2, $ay1 - $by2)}]
    if {$dx > 0 && $dy > 0} {
        return [expr {sqrt($dx * $dx + $dy * $dy)}]
    }
    return [expr {max($dx, $dy)}]
}

proc otkeep::space_of {layer} {
    switch -- $layer {
        li { return [rule li_space] }
        met1 { return [rule met1_space] }
        poly { return [rule poly_space] }
        diff - licon - pc - mcon { return 0 }
        default { error "otkeep: no spacing rule for layer '$layer'" }
    }
}

# Pairs of shapes on one layer that come closer than the layer's spacing:
# shapes of different nets, and shapes of one net that neither touch nor
# have their gap closed by another shape of the net.  The planner calls
# this on every plan; it is a check of the planner's own arithmetic, and
# the kit's decks judge the drawn cell.
proc otkeep::spacing_conflicts {list} {
    set conflicts {}
    set count [llength $list]
    for {set i 0} {$i < $count} {incr i} {
        set a [lindex $list $i]
        set space [space_of [lindex $a 0]]
        if {$space == 0} continue
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            set b [lindex $list $j]
            if {[lindex $a 0] ne [lindex $b 0]} continue
            set distance [distance $a $b]
            if {$distance >= $space - 1e-6} continue
            if {[lindex $a 1] ne [lindex $b 1] || ($distance > 1e-6 && ![gap_closed $a $b $list])} {
                lappend conflicts [list $a $b]
            }
        }
    }
    return $conflicts
}

# Answers whether one shape of the net covers the whole gap between two
# shapes of that net, corner gaps included.
proc otkeep::gap_closed {a b list} {
    lassign $a layer net ax1 ay1 ax2 ay2
    lassign $b -> -> bx1 by1 bx2 by2
    set x1 [expr {min(max($ax1, $bx1), min($ax2, $bx2))}]
    set x2 [expr {max(max($ax1, $bx1), min($ax2, $bx2))}]
    set y1 [expr {min(max($ay1, $by1), min($ay2, $by2))}]
    set y2 [expr {max(max($ay1, $by1), min($ay2, $by2))}]
    foreach shape $list {
        lassign $shape other_layer other_net sx1 sy1 sx2 sy2
        if {$other_layer ne $layer || $other_net ne $net} continue
        if {$shape eq $a || $shape eq $b} continue
        if {$sx1 <= $x1 + 1e-6 && $sx2 >= $x2 - 1e-6 && $sy1 <= $y1 + 1e-6 && $sy2 >= $y2 - 1e-6} {
            return 1
        }
    }
    return 0
}

# Closes the gaps narrower than the spacing between shapes of one net that
# face each other, which the decks would report as a notch.
proc otkeep::fill_notches {} {
    variable shapes
    set fillers {}
    set count [llength $shapes]
    for {set i 0} {$i < $count} {incr i} {
        set a [lindex $shapes $i]
        set space [space_of [lindex $a 0]]
        if {$space == 0} continue
        lassign $a layer net ax1 ay1 ax2 ay2
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            set b [lindex $shapes $j]
            if {[lindex $b 0] ne $layer || [lindex $b 1] ne $net} continue
            lassign $b -> -> bx1 by1 bx2 by2
            set dx [expr {max($bx1 - $ax2, $ax1 - $bx2)}]
            set dy [expr {max($by1 - $ay2, $ay1 - $by2)}]
            if {$dx > 1e-6 && $dx < $space - 1e-6 && $dy < -1e-6} {
                lappend fillers [list $layer $net [expr {min($ax2, $bx2)}] [expr {max($ay1, $by1)}] \
                    [expr {max($ax1, $bx1)}] [expr {min($ay2, $by2)}]]
            } elseif {$dy > 1e-6 && $dy < $space - 1e-6 && $dx < -1e-6} {
                lappend fillers [list $layer $net [expr {max($ax1, $bx1)}] [expr {min($ay2, $by2)}] \
                    [expr {min($ax2, $bx2)}] [expr {max($ay1, $by1)}]]
            }
        }
    }
    foreach filler $fillers {
        add {*}$filler
    }
}

proc otkeep::conflicts_with {new list} {
    foreach a $new {
        set space [space_of [lindex $a 0]]
        foreach b $list {
            if {[lindex $a 0] ne [lindex $b 0] || [lindex $a 1] eq [lindex $b 1]} continue
            if {[distance $a $b] < $space - 1e-6} {
                return 1
            }
        }
    }
    return 0
}

# Answers whether a new shape meets a shape of its own net corner to corner
# nearer than the spacing, a gap that fill_notches does not close.
proc otkeep::corner_conflicts {new own} {
    foreach a $new {
        set space [space_of [lindex $a 0]]
        lassign $a -> -> ax1 ay1 ax2 ay2
        foreach b $own {
            lassign $b -> -> bx1 by1 bx2 by2
            set dx [expr {max($bx1 - $ax2, $ax1 - $bx2)}]
            set dy [expr {max($by1 - $ay2, $ay1 - $by2)}]
            if {$dx > 1e-6 && $dy > 1e-6 && [distance $a $b] < $space - 1e-6} {
                return 1
            }
        }
    }
    return 0
}

# pins
#
# A signal pin is a li square of minimum width centred on a point of the
# kit's pin grid, joined to the net's own li.  The point must leave room
# for the router's mcon landing, so no met1 of another net may come within
# the met1 spacing of a landing there in at least one direction.

proc otkeep::grid_points {width} {
    lassign $otkeep::rules::pin_grid xoffset xpitch yoffset ypitch
    set railhalf [expr {$otkeep::rules::met1_rail_width / 2.0}]
    set points {}
    for {set x $xoffset} {$x < $width} {set x [expr {$x + $xpitch}]} {
        for {set y $yoffset} {$y < $otkeep::rules::cell_height - $railhalf} {set y [expr {$y + $ypitch}]} {
            lappend points [list [round5 $x] [round5 $y]]
        }
    }
    return $points
}

proc otkeep::place_pin {net width} {
    variable shapes
    set half 0.085
    set own [shapes_of li $net]
    if {[llength $own] == 0} {
        error "otkeep: net $net has no li to pin"
    }
    set others {}
    foreach shape $shapes {
        if {[lindex $shape 1] ne $net} {
            lappend others $shape
        }
    }
    set candidates {}
    foreach point [grid_points $width] {
        lassign $point x y
        foreach shape $own {
            lassign $shape -> -> x1 y1 x2 y2
            if {$x2 - $x1 < 0.17 - 1e-6 || $y2 - $y1 < 0.17 - 1e-6} continue
            set cx [expr {min(max($x, $x1 + $half), $x2 - $half)}]
            set cy [expr {min(max($y, $y1 + $half), $y2 - $half)}]
            set reach [expr {abs($cx - $x) + abs($cy - $y)}]
            lappend candidates [list $reach $x $y $cx $cy]
        }
    }
    foreach candidate [lsort -real -index 0 $candidates] {
        lassign $candidate reach x y cx cy
        if {$reach > 0.5} break
        if {$x - $half < [rule li_edge] - 1e-6 || $x + $half > $width - [rule li_edge] + 1e-6} continue
        set square [list li $net [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]
        set joint [list li $net [expr {min($x, $cx) - $half}] [expr {min($y, $cy) - $half}] \
            [expr {max($x, $cx) + $half}] [expr {max($y, $cy) + $half}]]
        if {[conflicts_with [list $square $joint] $others] || [corner_conflicts [list $square $joint] $own]} continue
        set clear 0
        foreach {along across} {0.145 0.115 0.115 0.145} {
            set landing [list met1 $net [expr {$x - $along}] [expr {$y - $across}] [expr {$x + $along}] [expr {$y + $across}]]
            if {![conflicts_with [list $landing] $others]} {
                set clear 1
                break
            }
        }
        if {!$clear} continue
        lappend shapes $joint $square
        return [list $x $y]
    }
    error "otkeep: no point of the pin grid can take pin $net"
}

# rails and supply strips

proc otkeep::rails {width} {
    set height $otkeep::rules::cell_height
    set metal [expr {$otkeep::rules::met1_rail_width / 2.0}]
    set local [expr {$otkeep::rules::li_rail_width / 2.0}]
    foreach net {VGND VPWR} y [list 0 $height] {
        add met1 $net 0 [expr {$y - $metal}] $width [expr {$y + $metal}]
        add li $net 0 [expr {$y - $local}] $width [expr {$y + $local}]
        for {set x $otkeep::rules::rail_contact_offset} {$x < $width} {set x [expr {$x + $otkeep::rules::rail_contact_pitch}]} {
            add mcon $net [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        }
    }
}

proc otkeep::supply_strips {} {
    set height $otkeep::rules::cell_height
    foreach shape [shapes_of li VGND] {
        lassign $shape -> -> x1 y1 x2 y2
        if {$y1 > 0} {
            li VGND $x1 0 $x2 $y2
        }
    }
    foreach shape [shapes_of li VPWR] {
        lassign $shape -> -> x1 y1 x2 y2
        if {$y2 < $height} {
            li VPWR $x1 $y1 $x2 $height
        }
    }
}

# device shapes

# Joins the diffusion of two neighbours that share a region but stand
# further apart than their two diffusions reach, as where contacts must
# keep their spacing.
proc otkeep::bridge {left right} {
    set a [lsearch -inline -index 0 [device_model $left] diff]
    set b [lsearch -inline -index 0 [device_model $right] diff]
    lassign $a -> type ax1 ay1 ax2 ay2
    lassign $b -> -> bx1 by1 bx2 by2
    if {$bx1 > $ax2 + 1e-6} {
        add diff $type $ax2 [expr {max($ay1, $by1)}] $bx1 [expr {min($ay2, $by2)}]
    }
}

proc otkeep::add_devices {devices} {
    variable shapes
    foreach device $devices {
        foreach shape [device_model $device] {
            lappend shapes [concat $shape device]
        }
    }
}

proc otkeep::strip_of {device side} {
    set model [device_model $device]
    set strips [lsearch -all -inline -index 0 $model li]
    set strip [lindex $strips [expr {$side eq "left" ? 0 : 1}]]
    return [lrange $strip 2 5]
}

proc otkeep::pad_of {device} {
    set model [device_model $device]
    set strips [lsearch -all -inline -index 0 $model li]
    if {[llength $strips] < 3} {
        error "otkeep: [dict get $device name] has no poly contact"
    }
    return [lrange [lindex $strips 2] 2 5]
}

proc otkeep::centre_x {rect} {
    return [round5 [expr {([lindex $rect 0] + [lindex $rect 2]) / 2.0}]]
}

# Joins the right drains of an n and a p device that share a gate column
# with a li bus that passes their poly contact at the li spacing, and
# returns the bus.
proc otkeep::drain_bus {net ndevice pdevice} {
    set n [strip_of $ndevice right]
    set p [strip_of $pdevice right]
    set pad [pad_of $ndevice]
    set left [expr {[lindex $pad 2] + [rule li_space]}]
    set right [expr {$left + [rule li_width]}]
    set low [expr {[lindex $n 3] - [rule li_width]}]
    set high [expr {[lindex $p 1] + [rule li_width]}]
    li $net [lindex $n 0] $low $right [lindex $n 3]
    li $net [lindex $p 0] [lindex $p 1] $right $high
    li $net $left $low $right $high
    return [list $left $low $right $high]
}

# Returns a y for mcons on all the given strips: the middle of their
# common span, on the 5 nm grid.
proc otkeep::common_y {strips} {
    set low -1e9
    set high 1e9
    foreach strip $strips {
        set low [expr {max($low, [lindex $strip 1] + 0.085)}]
        set high [expr {min($high, [lindex $strip 3] - 0.085)}]
    }
    if {$low > $high + 1e-6} {
        error "otkeep: the contact strips share no span for an mcon"
    }
    return [round5 [expr {($low + $high) / 2.0}]]
}

# domino cell routing
#
# dyn joins the pull-down's dyn regions, the precharge and keeper drains
# and the inverter's gate through met1 over the p row.  On the low trunk
# it reaches the p row through a wire over the n row and a riser past the
# CLK pin.  On the channel trunk it leaves the rightmost dyn region
# through a met1 riser to the pin grid row between the two rows of
# elevated poly contacts, where pins above and below keep their landings.
# On the high trunk it rises from the rightmost dyn region to that row in
# the same way.
# X joins the inverter's drains with a li bus right of the inverter's
# contact and reaches the keeper's contact through met1 over the n row.
# The long device of a split keeper reaches the VGND rail through li.
# With two inverter fingers X is the middle column, joined by met1 over
# the channel as in the buffer, and dyn joins the two contacts with li.

proc otkeep::route_domino {placement} {
    set gates [dict get $placement gates]
    set feet [dict get $placement feet]
    set foot [dict get $placement foot]
    set precharge [dict get $placement precharge]
    set keeper [dict get $placement keeper]
    set inverters [dict get $placement inverters]
    lassign $inverters inverter_p inverter_n
    set layout [dict get $placement layout]
    set trunks [dict get [dict get $placement trunks] trunks]
    set climbs [dict get [dict get $placement trunks] climbs]
    set joins [dict get $placement joins]
    set tracks [dict get $placement tracks]
    set keepers [dict get $placement keepers]
    add_devices [concat $gates $feet [list $precharge] $keepers $inverters]
    set rows [rows]
    set channel [dict get $rows channel]

    # diffusion between neighbours that share a region
    set neighbours [concat $gates $feet]
    foreach left [lrange $neighbours 0 end-1] right [lrange $neighbours 1 end] {
        if {[dict exists $left regions] && [dict exists $right regions]
                && [lindex [dict get $left regions] 1] != [lindex [dict get $right regions] 0]} continue
        bridge $left $right
    }
    bridge $precharge $keeper
    foreach left $keepers right [concat [lrange $keepers 1 end] [list $inverter_p]] {
        bridge $left $right
    }
    if {[llength $inverters] == 4} {
        bridge $inverter_p [lindex $inverters 2]
        bridge $inverter_n [lindex $inverters 3]
    }

    # contact strip of each region
    set strips [dict create]
    foreach gate $gates {
        lassign [dict get $gate regions] left right
        if {![dict exists $strips $left]} {
            dict set strips $left [strip_of $gate left]
        }
        dict set strips $right [strip_of $gate right]
    }
    dict set strips [dict get $layout foot_region] [strip_of $foot left]

    # CLK contacts of two foot fingers
    if {[llength $feet] == 2} {
        set first [pad_of [lindex $feet 0]]
        set second [pad_of [lindex $feet 1]]
        li CLK [lindex $first 0] [lindex $first 1] [lindex $second 2] [lindex $first 3]
    }

    # X bus and jogs
    set xn [strip_of $inverter_n right]
    if {[llength $inverters] == 2} {
        drain_bus X $inverter_n $inverter_p
    }

    # one mcon row for every low trunk and X
    set n_strips [list $xn]
    set extra_foot {}
    dict for {net trunk} $trunks {
        if {[dict get $trunk track] eq "low"} {
            foreach region [dict get $trunk regions] {
                lappend n_strips [dict get $strips $region]
            }
        }
    }
    if {[llength $feet] == 2} {
        set extra_foot [strip_of [lindex $feet 1] right]
        lappend n_strips $extra_foot
    }
    set low_y [common_y $n_strips]
    set wire_y $low_y

    # A region that climbs takes its mcon at the top of its n strip, so the
    # low row drops as near the rail as it may and runs its wire lower still.
    set dropped [expr {[llength $climbs] > 0}]
    set climb_y [dict create]
    foreach region $climbs {
        dict set climb_y $region [round5 [expr {[lindex [dict get $strips $region] 3] - 0.085}]]
    }
    if {$dropped} {
        set low_y [round5 [expr {$otkeep::rules::met1_rail_width / 2.0 + [rule met1_space] + 0.115}]]
        foreach strip [lrange $n_strips 1 end] {
            if {$low_y - 0.085 < [lindex $strip 1] - 1e-6} {
                error "otkeep: a contact strip of the low trunk ends above the low row at $low_y um"
            }
        }
        set wire_y [round5 [expr {$low_y - 0.115 + [rule met1_width] / 2.0}]]
        dict for {region y} $climb_y {
            if {$wire_y + [rule met1_width] / 2.0 + [rule met1_space] > $y - 0.115 + 1e-6} {
                error "otkeep: no room over the n row for the low trunk below the contact of region $region"
            }
        }
    }

    # X to the keeper's contact
    set keeper_pad [pad_of $keeper]
    set x_keeper [round5 [expr {[lindex $keeper_pad 2] - 0.085}]]
    set x_strip [centre_x $xn]
    if {[llength $inverters] == 4} {
        set x_strip [round5 [expr {([dict get $inverter_n x] + [dict get [lindex $inverters 3] x]) / 2.0}]]
    }
    set x_y [expr {$dropped ? [common_y [list $xn]] : $low_y}]
    mcon X $x_strip $x_y h
    mcon X $x_keeper $channel v
    met1_path X [list $x_strip $x_y $x_keeper $x_y $x_keeper $channel]

    # the long keeper device's gate to the VGND rail
    if {[llength $keepers] == 2} {
        set long_x [dict get [lindex $keepers 1] x]
        li VGND [expr {$long_x - 0.085}] [expr {$otkeep::rules::li_rail_width / 2.0}] [expr {$long_x + 0.085}] $channel
    }

    # dyn over the p row
    set keeper_dyn [strip_of $keeper left]
    set x_dyn [centre_x $keeper_dyn]
    set x_inverter [dict get $inverter_n x]
    if {[dict get $trunks dyn track] eq "low"} {
        set high_y [common_y [list $keeper_dyn]]
    } else {
        set high_y [round5 [expr {[dict get $rows A] + [lindex $otkeep::rules::pin_grid 3]}]]
        if {$high_y - 0.085 < [lindex $keeper_dyn 1] - 1e-6 || $high_y + 0.085 > [lindex $keeper_dyn 3] + 1e-6} {
            error "otkeep: the keeper's dyn strip does not reach the pin grid row at $high_y um"
        }
    }
    if {[llength $inverters] == 2} {
        set x_drop $x_inverter
    } else {
        # Drop onto the left end of the first contact, clear of the X column.
        set first_pad [pad_of $inverter_n]
        set last_pad [pad_of [lindex $inverters 3]]
        li dyn [lindex $first_pad 0] [lindex $first_pad 1] [lindex $last_pad 2] [lindex $first_pad 3]
        set x_drop [round5 [expr {[lindex $first_pad 0] + 0.085}]]
        set xp [strip_of $inverter_p right]
        mcon X $x_strip [common_y [list $xp]] v
        met1_path X [list $x_strip $x_y $x_strip [common_y [list $xp]]]
    }
    mcon dyn $x_dyn $high_y h
    mcon dyn $x_drop $channel v
    met1_path dyn [list $x_dyn $high_y $x_drop $high_y $x_drop $channel]

    # trunks, the high one on the grid line below row A
    set line [round5 [expr {[dict get $rows A] - [lindex $otkeep::rules::pin_grid 3]}]]
    dict for {net trunk} $trunks {
        set xs [lmap region [dict get $trunk regions] {centre_x [dict get $strips $region]}]
        if {$net eq "foot" && $extra_foot ne ""} {
            lappend xs [centre_x $extra_foot]
        }
        set leftmost [tcl::mathfunc::min {*}$xs]
        set rightmost [tcl::mathfunc::max {*}$xs]
        if {[dict get $trunk track] eq "low"} {
            foreach x $xs {
                mcon $net $x $low_y h
            }
            if {$net eq "dyn"} {
                set riser [round5 [expr {[dict get $precharge x] + [dyn_riser]}]]
                set limit [expr {$x_keeper - 0.115 - [rule met1_space] - [rule met1_width] / 2.0}]
                if {$riser > $limit + 1e-6} {
                    error "otkeep: no room for the dyn riser between the CLK pin and the keeper's contact"
                }
                met1_path dyn [list $leftmost $low_y $riser $low_y $riser $high_y [expr {min($riser, $x_dyn)}] $high_y]
            } elseif {[llength $xs] > 1} {
                met1_path $net [list $leftmost $wire_y $rightmost $wire_y]
            }
        } elseif {[dict get $trunk track] eq "metal"} {
            set riser [round5 [expr {[dict get [lindex $gates end] x] + [riser_from_gate]}]]
            set dyn_y [dict get $climb_y [lindex [dict get $trunk regions] 0]]
            mcon dyn $leftmost $dyn_y h
            met1_path dyn [list $leftmost $dyn_y $leftmost $line $riser $line $riser $high_y $x_dyn $high_y]
        } elseif {[dict get $trunk track] eq "high"} {
            foreach region [dict get $trunk regions] {
                set strip [dict get $strips $region]
                set x [centre_x $strip]
                if {[dict exists $climb_y $region]} {
                    mcon $net $x [dict get $climb_y $region] h
                    met1_path $net [list $x [dict get $climb_y $region] $x $line]
                } else {
                    li $net [lindex $strip 0] [lindex $strip 3] [lindex $strip 2] [expr {$line + 0.085}]
                    mcon $net $x $line h
                }
            }
            if {[llength $xs] > 1} {
                met1_path $net [list $leftmost $line $rightmost $line]
            }
            if {$net eq "dyn"} {
                met1_path dyn [list $rightmost $line $rightmost $high_y $x_dyn $high_y]
            }
        } else {
            set top [expr {$channel + 0.085}]
            foreach region [dict get $trunk regions] {
                lassign [dict get $strips $region] x1 y1 x2 y2
                li $net $x1 $y2 $x2 $top
            }
            set first [dict get $strips [lindex [dict get $trunk regions] 0]]
            set last [dict get $strips [lindex [dict get $trunk regions] end]]
            li $net [lindex $first 0] [expr {$channel - 0.085}] [lindex $last 2] $top
            if {$net eq "dyn"} {
                mcon dyn $rightmost $channel v
                met1_path dyn [list $rightmost $channel $rightmost $high_y $x_dyn $high_y]
            }
        }
    }

    # fingers of one input
    route_joins $gates $joins $tracks [round5 [expr {[dict get $rows A] - [lindex $otkeep::rules::pin_grid 3]}]]

    set foot_strip [strip_of $foot left]
    set pins {}
    foreach gate $gates {
        if {[dict get $gate gate] ni $pins} {
            lappend pins [dict get $gate gate]
        }
    }
    set labels [list [list dyn {*}$keeper_dyn] [list foot {*}$foot_strip]]
    if {[llength $keepers] == 2} {
        lappend labels [list keep {*}[strip_of $keeper right]]
    }
    return [dict create labels $labels \
        pins [concat $pins CLK X]]
}

# A pair under a strap has no pin point clear of the straps above it, so
# its li reaches down the left finger's column to the grid line below
# row A, where dyn's met1 passes only to the right.
proc otkeep::route_joins {gates joins tracks line} {
    set spans {}
    dict for {net join} $joins {
        if {[dict get $join kind] eq "strap"} {
            lappend spans [list [lindex [dict get $join gates] 0] [lindex [dict get $join gates] end]]
        }
    }
    dict for {net join} $joins {
        set members [lmap index [dict get $join gates] {lindex $gates $index}]
        if {[dict get $join kind] eq "pair"} {
            lassign $members left right
            set rows_used [list [dict get $left pad_row] [dict get $right pad_row]]
            if {[lsort $rows_used] ne {A B}} {
                error "otkeep: the fingers of input $net take contacts in rows $rows_used, and a pair is joined from row A to row B"
            }
            # up the left finger's column, along the right finger's row
            set x [dict get $left x]
            set own [pad_of $left]
            set other [pad_of $right]
            set bottom [expr {min([lindex $own 1], [lindex $other 1])}]
            set top [expr {max([lindex $own 3], [lindex $other 3])}]
            set first [lindex [dict get $join gates] 0]
            if {![span_free $spans [list $first [expr {$first + 1}]]]} {
                set bottom [expr {$line - 0.085}]
            }
            li $net [expr {$x - 0.085}] $bottom [expr {$x + 0.085}] $top
            li $net [expr {$x - 0.085}] [lindex $other 1] [lindex $other 2] [lindex $other 3]
            continue
        }
        set y [dict get $tracks $net]
        set xs {}
        foreach gate $members {
            set x [dict get $gate x]
            set pad [pad_of $gate]
            set centre [expr {([lindex $pad 1] + [lindex $pad 3]) / 2.0}]
            if {abs($centre - $y) > 1e-6} {
                li $net [expr {$x - 0.085}] [expr {min($centre, $y) - 0.085}] [expr {$x + 0.085}] [expr {max($centre, $y) + 0.085}]
            }
            mcon $net $x $y h
            lappend xs $x
        }
        met1_path $net [list [tcl::mathfunc::min {*}$xs] $y [tcl::mathfunc::max {*}$xs] $y]
    }
}

# buffer routing

proc otkeep::route_buffer {placement} {
    set first_n [dict get $placement first_n]
    set first_p [dict get $placement first_p]
    set second [dict get $placement second]
    add_devices [concat [list $first_n $first_p] $second]
    set channel [dict get [rows] channel]

    # mid bus from the first stage's drains to the second stage's contacts
    set bus_left [lindex [drain_bus mid $first_n $first_p] 0]
    set first_pad [pad_of $first_n]
    set last_pad [pad_of [lindex $second end]]
    li mid $bus_left [lindex $first_pad 1] [lindex $last_pad 2] [lindex $first_pad 3]

    # X columns join n and p drains over the channel, and the n row joins the columns
    set columns {}
    set n_strips {}
    set p_strips {}
    foreach device $second {
        foreach side {left right} {
            if {[dict get $device $side] ne "X"} continue
            set strip [strip_of $device $side]
            set x [centre_x $strip]
            if {[dict get $device type] eq "n"} {
                lappend n_strips $strip
            } else {
                lappend p_strips $strip
            }
            if {$x ni $columns} {
                lappend columns $x
            }
        }
    }
    set low_y [common_y $n_strips]
    set high_y [common_y $p_strips]
    set columns [lsort -real $columns]
    foreach x $columns {
        mcon X $x $low_y h
        mcon X $x $high_y v
        met1_path X [list $x $low_y $x $high_y]
    }
    met1_path X [list [lindex $columns 0] $low_y [lindex $columns end] $low_y]
    return [dict create labels {} pins {A X}]
}

# plan
#
# The plan is everything that otkeep::cell draws: the devices with their
# gencell parameters, the wires, the pins and labels, and the cell width
# in whole sites.  It needs no Magic, so the tests build it in tclsh.

proc otkeep::plan {circuit} {
    variable shapes
    set shapes {}
    switch -- [dict get $circuit kind] {
        domino {
            set placement [place_domino $circuit]
            set routing [route_domino $placement]
            set devices [concat [dict get $placement gates] [dict get $placement feet] \
                [list [dict get $placement precharge]] [dict get $placement keepers] [dict get $placement inverters]]
        }
        buffer {
            set placement [place_buffer $circuit]
            set routing [route_buffer $placement]
            set devices [concat [list [dict get $placement first_n] [dict get $placement first_p]] [dict get $placement second]]
        }
    }
    supply_strips
    set relative $shapes

    # extent with the margins that let any neighbour abut
    set margins {diff diff_edge poly poly_edge li li_edge met1 met1_edge}
    set left 1e9
    set right -1e9
    foreach shape $relative {
        set layer [lindex $shape 0]
        if {![dict exists $margins $layer]} continue
        set margin [rule [dict get $margins $layer]]
        set left [expr {min($left, [lindex $shape 2] - $margin)}]
        set right [expr {max($right, [lindex $shape 4] + $margin)}]
    }
    set site $otkeep::rules::site_width
    set sites [expr {int(ceil(($right - $left) / $site - 1e-6))}]

    # slide the cell on the site grid until every pin finds a grid point
    for {set extra 0} {$extra < 3} {incr extra} {
        set width [round5 [expr {($sites + $extra) * $site}]]
        set first [expr {ceil(-$left * 200.0 - 1e-6) / 200.0}]
        for {set shift $first} {$shift + $right <= $width + 1e-6} {set shift [round5 [expr {$shift + 0.01}]]} {
            set shapes [translate $relative $shift]
            rails $width
            set pins {}
            if {[catch {
                foreach net [dict get $routing pins] {
                    lappend pins [list $net {*}[place_pin $net $width]]
                }
            }]} continue
            fill_notches
            set conflicts [spacing_conflicts $shapes]
            if {[llength $conflicts] > 0} {
                error "otkeep: [dict get $circuit name] plan has [llength $conflicts] spacing conflicts, first [lindex $conflicts 0]"
            }
            set placed {}
            foreach device $devices {
                dict set device x [round5 [expr {[dict get $device x] + $shift}]]
                lappend placed $device
            }
            set labels {}
            foreach label [dict get $routing labels] {
                lassign $label net x1 y1 x2 y2
                lappend labels [list $net [round5 [expr {$x1 + $shift}]] $y1 [round5 [expr {$x2 + $shift}]] $y2]
            }
            return [dict create name [dict get $circuit name] width $width devices $placed \
                shapes $shapes pins $pins labels $labels ports [dict get $circuit ports]]
        }
    }
    error "otkeep: [dict get $circuit name] finds no place on the site grid for its pins"
}
