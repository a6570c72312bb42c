namespace eval otkeep {
    # sky130 layout rules that the planner needs, in um
    variable rule [dict create \
        li_width 0.17 li_space 0.17 \
        met1_width 0.14 met1_space 0.14 \
        mcon 0.17 mcon_enclosure 0.03 mcon_end 0.06 \
        poly_space 0.21 poly_diff_space 0.075 diff_space 0.27 licon_space 0.17 \
        diff_edge 0.135 poly_edge 0.105 li_edge 0.085 met1_edge 0.07]

    # Geometry of the gencell MOSFET for nf = 1, m = 1 and no guard ring, as
    # sky130::mos_device draws it.  draw_device compares the diffusion and
    # the poly contact of every drawn device with this model.
    variable gencell [dict create \
        diff_extension 0.29 gate_to_diffcont 0.145 contact 0.17 \
        diff_surround 0.06 li_surround 0.08 poly_surround 0.08 gate_extension 0.13 \
        p_gate_to_polycont 0.32]
}

proc otkeep::rule {name} {
    variable rule
    return [dict get $rule $name]
}

proc otkeep::gencell_value {name} {
    variable gencell
    return [dict get $gencell $name]
}

proc otkeep::round5 {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

# device model
#
# A device is placed by its gate centre x, its diffusion bottom and top, and
# the side and centre of its poly contact.  The model gives every shape
# that the planner must keep apart, with its net.

proc otkeep::device_model {device} {
    set length [dict get $device l]
    set gate [dict get $device x]
    set bottom [dict get $device y0]
    set top [dict get $device y1]
    set half [expr {$length / 2.0}]
    set reach [expr {$half + [gencell_value diff_extension]}]
    set shapes {}

    lappend shapes [list diff [dict get $device type] [expr {$gate - $reach}] $bottom [expr {$gate + $reach}] $top]

    # source and drain contacts with their local interconnect strips
    set centre [expr {($bottom + $top) / 2.0}]
    set height [dict get $device contact_height]
    foreach side {left right} sign {-1 1} {
        set x [expr {$gate + $sign * ($half + [gencell_value gate_to_diffcont])}]
        set net [dict get $device $side]
        set contact [list [expr {$x - 0.085}] [expr {$centre - $height / 2.0}] [expr {$x + 0.085}] [expr {$centre + $height / 2.0}]]
        lappend shapes [list licon $net {*}$contact]
        lappend shapes [list li $net [lindex $contact 0] [expr {[lindex $contact 1] - [gencell_value li_surround]}] \
            [lindex $contact 2] [expr {[lindex $contact 3] + [gencell_value li_surround]}]]
    }

    # gate, stem and poly contact
    set net [dict get $device gate]
    set pad [dict get $device pad]
    set low [expr {$bottom - [gencell_value gate_extension]}]
    set high [expr {$top + [gencell_value gate_extension]}]
    if {$pad ne "none"} {
        set padcentre [dict get $device pad_y]
        set width [pad_contact_width $length]
        set left [expr {$gate - $width / 2.0}]
        set right [expr {$gate + $width / 2.0}]
        set surround [gencell_value poly_surround]
        lappend shapes [list pc $net $left [expr {$padcentre - 0.085}] $right [expr {$padcentre + 0.085}]]
        lappend shapes [list li $net [expr {$left - $surround}] [expr {$padcentre - 0.085}] [expr {$right + $surround}] [expr {$padcentre + 0.085}]]
        lappend shapes [list poly $net [expr {$left - $surround}] [expr {$padcentre - 0.085 - $surround}] \
            [expr {$right + $surround}] [expr {$padcentre + 0.085 + $surround}]]
        if {$pad eq "top"} {
            set high $padcentre
        } else {
            set low $padcentre
        }
    }
    lappend shapes [list poly $net [expr {$gate - $half}] $low [expr {$gate + $half}] $high]
    return $shapes
}

# Returns the gencell parameters that draw the device as modelled.  The
# pfets get dev_sub_type {} so that the gencell paints no nwell of its own,
# which would reach 0.5 um below a bottom poly contact and come too near
# the n diffusion; the template's nwell band covers every pfet.
proc otkeep::gencell_parameters {device} {
    set width [dict get $device w]
    set parameters [list w [format_um $width] l [format_um [dict get $device l]] nf 1 m 1 \
        guard 0 viasrc 0 viadrn 0 viagate 0 polycov 100]
    set full [expr {$width - 2 * [gencell_value diff_surround]}]
    set height [dict get $device contact_height]
    lappend parameters diffcov [format %.4f [expr {100.0 * $height / $full}]]
    switch -- [dict get $device pad] {
        top {
            lappend parameters topc 1 botc 0 gate_to_polycont [format_um [expr {[dict get $device pad_y] - [dict get $device y1]}]]
        }
        bottom {
            lappend parameters topc 0 botc 1 gate_to_polycont [format_um [expr {[dict get $device y0] - [dict get $device pad_y]}]]
        }
        none {
            lappend parameters topc 0 botc 0
        }
    }
    if {[dict get $device type] eq "p"} {
        lappend parameters dev_sub_type {}
    }
    return $parameters
}

# Shrinks the contact strips so that their local interconnect stays inside
# the band from low to high, in steps of 0.01 um.
proc otkeep::contact_height {bottom top low high} {
    set surround [gencell_value diff_surround]
    set full [expr {$top - $bottom - 2 * $surround}]
    set centre [expr {($bottom + $top) / 2.0}]
    set limit [expr {2 * min($centre - $low, $high - $centre) - 2 * [gencell_value li_surround]}]
    set height [expr {floor(min($full, $limit) * 100.0 + 1e-6) / 100.0}]
    if {$height < 0.17} {
        error "otkeep: a device from $bottom to $top um leaves no room for a contact between $low and $high um"
    }
    return $height
}

# Smallest distance from the right gate edge of one device to the left gate
# edge of the next when both share the diffusion region between them.
# Poly contacts in one row must keep the poly spacing, and where the
# widths differ the narrower gate's end must clear the wider diffusion.
proc otkeep::shared_gap {left right} {
    set gap [expr {2 * [gencell_value gate_to_diffcont]}]
    if {[dict get $left pad] ne "none" && [dict get $right pad] ne "none" && [dict get $left pad_row] eq [dict get $right pad_row]} {
        set gap [expr {max($gap, [pad_overhang $left] + [pad_overhang $right] + [rule poly_space])}]
    }
    if {abs([dict get $left y0] - [dict get $right y0]) > 1e-6 || abs([dict get $left y1] - [dict get $right y1]) > 1e-6} {
        set gap [expr {max($gap, [gencell_value diff_extension] + [rule poly_diff_space])}]
    }
    return [round5 [contact_gap $left $right $gap]]
}

# bottom and top of a device's diffusion contacts
proc otkeep::contact_span {device} {
    set centre [expr {([dict get $device y0] + [dict get $device y1]) / 2.0}]
    set half [expr {[dict get $device contact_height] / 2.0}]
    return [list [expr {$centre - $half}] [expr {$centre + $half}]]
}

# Widens a gap between two gates on a shared region until their contacts
# either merge into one rectangle or stand a contact spacing apart.  Give
# two contacts that span different heights the spacing, because Magic
# fills a merged contact area that is not a rectangle with too few cuts,
# or reports it as having no room for any.
proc otkeep::contact_gap {left right gap} {
    set merge [expr {2 * ([gencell_value gate_to_diffcont] + [gencell_value contact] / 2.0)}]
    set apart [expr {$merge + [rule licon_space]}]
    lassign [contact_span $left] left_bottom left_top
    lassign [contact_span $right] right_bottom right_top
    set level [expr {abs($left_bottom - $right_bottom) < 1e-6 && abs($left_top - $right_top) < 1e-6}]
    if {$gap < $apart - 1e-6 && ($gap > $merge + 1e-6 || !$level)} {
        set gap $apart
    }
    return $gap
}

# width of the poly contact that the gencell draws at polycov 100
proc otkeep::pad_contact_width {length} {
    return [expr {max([gencell_value contact], $length - 2 * [gencell_value poly_surround])}]
}

# how far a poly contact's pad reaches past the gate's edge
proc otkeep::pad_overhang {device} {
    set length [dict get $device l]
    set pad [expr {[pad_contact_width $length] + 2 * [gencell_value poly_surround]}]
    return [expr {max(0.0, ($pad - $length) / 2.0)}]
}

# device records
#
# A record carries the circuit device with its place: gate centre x,
# diffusion bottom y0 and top y1, the nets left and right of the gate, and
# the poly contact side, row and centre.

proc otkeep::placed {device finger x y0 y1 left right pad row pad_y low high} {
    set name [dict get $device name]
    if {[dict get $device fingers] > 1} {
        append name _$finger
    }
    set record [dict merge $device [dict create name $name x [round5 $x] y0 $y0 y1 $y1 \
        left $left right $right gate [dict get $device g] pad $pad pad_row $row pad_y $pad_y]]
    dict set record contact_height [contact_height $y0 $y1 $low $high]
    return $record
}

proc otkeep::device_of {circuit role {name ""}} {
    foreach device [dict get $circuit devices] {
        if {[dict get $device role] eq $role && ($name eq "" || [dict get $device name] eq $name)} {
            return $device
        }
    }
    error "otkeep: [dict get $circuit name] has no $role device $name"
}

# rows of the template
#
# n devices hang from the top of the n diffusion band and p devices stand
# on the bottom of the p band.  Both kinds of poly contact in the channel
# share one centre, so that a gate column shared by an n and a p device
# gets one contact.  Elevated rows hold the contacts of pull-down gates
# above the channel, on lines of the pin grid.

proc otkeep::rows {} {
    set nband $otkeep::rules::ndiff_band
    set pband $otkeep::rules::pdiff_band
    set railwidth $otkeep::rules::li_rail_width
    set height $otkeep::rules::cell_height
    lassign $otkeep::rules::pin_grid xoffset xpitch yoffset ypitch

    set channel [expr {[lindex $pband 0] - [gencell_value p_gate_to_polycont]}]
    set nlow [expr {$railwidth / 2.0 + [rule li_space]}]
    set phigh [expr {$height - $railwidth / 2.0 - [rule li_space]}]

    # first grid line whose pad clears the channel contacts by the poly spacing
    set padhalf [expr {0.085 + [gencell_value poly_surround]}]
    set row_a $yoffset
    while {$row_a - $padhalf < $channel + $padhalf + 1e-6} {
        set row_a [expr {$row_a + $ypitch}]
    }
    set row_b $row_a
    while {$row_b - $padhalf < $row_a + $padhalf + [rule poly_space] - 1e-6} {
        set row_b [expr {$row_b + $ypitch}]
    }
    if {$row_b + 0.085 > $phigh + 1e-6} {
        error "otkeep: the rule table leaves no room for a second row of poly contacts"
    }
    return [dict create ntop [lindex $nband 1] nbottom [lindex $nband 0] \
        pbottom [lindex $pband 0] ptop [lindex $pband 1] \
        channel [round5 $channel] A [round5 $row_a] B [round5 $row_b] \
        nlow [round5 $nlow] nhigh [round5 [expr {$channel - 0.085 - [rule li_space]}]] \
        plow [round5 [expr {$channel + 0.085 + [rule li_space]}]] phigh [round5 $phigh]]
}

proc otkeep::ndevice {device finger x width left right pad row} {
    set rows [rows]
    set top [dict get $rows ntop]
    set bottom [round5 [expr {$top - $width}]]
    if {$bottom < [dict get $rows nbottom] - 1e-6} {
        error "otkeep: [dict get $device name] is [format_um $width] um wide, more than the n diffusion band holds"
    }
    set pad_y [dict get $rows [expr {$row eq "none" ? "channel" : $row}]]
    set padside [expr {$row eq "none" ? "none" : "top"}]
    return [placed $device $finger $x $bottom $top $left $right $padside $row $pad_y \
        [dict get $rows nlow] [dict get $rows nhigh]]
}

proc otkeep::pdevice {device finger x width left right pad} {
    set rows [rows]
    set bottom [dict get $rows pbottom]
    set top [round5 [expr {$bottom + $width}]]
    if {$top > [dict get $rows ptop] + 1e-6} {
        error "otkeep: [dict get $device name] is [format_um $width] um wide, more than the p diffusion band holds"
    }
    set padside [expr {$pad ? "bottom" : "none"}]
    set row [expr {$pad ? "channel" : "none"}]
    return [placed $device $finger $x $bottom $top $left $right $padside $row [dict get $rows channel] \
        [dict get $rows plow] [dict get $rows phigh]]
}

# Centres the narrower of two neighbours on the wider one and gives both
# the smaller contact height, so that the contacts of the region they
# share merge into one rectangle.  Answers the pair in the order given.
proc otkeep::level {left right} {
    if {[dict get $left w] - [dict get $right w] < 0} {
        lassign [level $right $left] right left
        return [list $left $right]
    }
    set centre [expr {([dict get $left y0] + [dict get $left y1]) / 2.0}]
    set width [dict get $right w]
    dict set right y0 [round5 [expr {$centre - $width / 2.0}]]
    dict set right y1 [round5 [expr {$centre + $width / 2.0}]]
    set full [expr {floor(($width - 2 * [gencell_value diff_surround]) * 100.0 + 1e-6) / 100.0}]
    set height [expr {min([dict get $left contact_height], $full)}]
    dict set left contact_height $height
    dict set right contact_height $height
    return [list $left $right]
}

proc otkeep::pitch {left right} {
    return [round5 [expr {[dict get $left l] / 2.0 + [shared_gap $left $right] + [dict get $right l] / 2.0}]]
}

# pull-down regions and trunks
#
# The strips of the chosen cover are read from left to right into regions
# (a diffusion node between or beside gates) and gates.  The foot device
# shares the last region when the last strip ends in foot, and otherwise
# stands on its own diffusion with a region of its own.  Nets with more
# than one region are joined by trunks, which otkeep::trunks assigns.  The
# region beside the foot device cannot rise past the CLK contact, so foot
# always takes the low trunk.

proc otkeep::strip_layout {strips} {
    set regions {}
    set gates {}
    foreach strip $strips {
        set first [llength $regions]
        foreach {net input} $strip {
            lappend regions $net
            if {$input ne ""} {
                set index [expr {[llength $regions] - 1}]
                lappend gates [dict create input $input left $index right [expr {$index + 1}] break 0]
            }
        }
        if {[llength $gates] > 0} {
            set last [lindex $gates end]
            dict set last break 1
            lset gates end $last
        }
    }
    set joined [expr {[lindex $regions end] eq "foot"}]
    if {$joined} {
        set last [lindex $gates end]
        dict set last break 0
        lset gates end $last
        set foot_region [expr {[llength $regions] - 1}]
    } else {
        lappend regions foot
        set foot_region [expr {[llength $regions] - 1}]
    }
    return [dict create regions $regions gates $gates joined $joined foot_region $foot_region]
}

proc otkeep::span_free {spans span} {
    lassign $span low high
    foreach taken $spans {
        lassign $taken a b
        if {!($high < $a || $low > $b)} {
            return 0
        }
    }
    return 1
}

# Answers each joined net's trunk and span of regions, the regions that
# rise to the channel row in li and those that climb to it in met1.
# Three tracks join nets: met1 over the n row (low), li in the channel row
# (channel) and met1 on the grid line below row A (high).  Each net takes
# the first track that fits, in that order, and a net that finds none
# sends the search back to the nets before it.  dyn on the low trunk runs
# on to the riser right of the CLK column, so its span has no right end,
# and dyn on the channel trunk leaves through a met1 riser at its
# rightmost region, which no high trunk may cross.  A region of a high
# trunk rises to it in li, or climbs in met1 from the top of its n strip
# where a channel trunk passes over it.  Under straps dyn must have a
# single region, which climbs to the high line and runs along it to a
# riser past the last gate; its track is metal.
proc otkeep::trunks {layout name {under_straps 0}} {
    set regions [dict get $layout regions]
    set nets {foot dyn}
    foreach net $regions {
        if {$net ni $nets} {
            lappend nets $net
        }
    }
    set joined [dict create]
    set fixed [dict create]
    foreach net $nets {
        set indices [lsearch -all $regions $net]
        if {$net eq "dyn" && $under_straps} {
            if {[llength $indices] != 1} {
                error "otkeep: $name has [llength $indices] dyn regions under the finger straps, and the domino template draws one"
            }
            dict set fixed dyn [dict create track metal span [list [lindex $indices 0] [lindex $indices 0]] regions $indices]
            continue
        }
        if {[llength $indices] < 2 && $net ne "dyn"} continue
        dict set joined $net $indices
    }
    set trunks [assign_trunks $joined $fixed]
    if {$trunks eq ""} {
        error "otkeep: $name needs a fourth trunk to join nets [join [dict keys $joined] {, }], and the domino template draws three"
    }

    # spans over the channel row, then risers and climbs
    set covered {}
    dict for {net trunk} $trunks {
        if {[dict get $trunk track] in {channel high}} {
            lappend covered [dict get $trunk span]
        }
    }
    set channel_spans {}
    dict for {net trunk} $trunks {
        if {[dict get $trunk track] eq "channel"} {
            lappend channel_spans [dict get $trunk span]
        }
    }
    set rising {}
    set climbs {}
    dict for {net trunk} $trunks {
        switch -- [dict get $trunk track] {
            channel {
                lappend rising {*}[dict get $trunk regions]
            }
            high {
                foreach region [dict get $trunk regions] {
                    if {[strictly_inside $channel_spans $region]} {
                        lappend climbs $region
                    } else {
                        lappend rising $region
                    }
                }
            }
            metal {
                lappend climbs {*}[dict get $trunk regions]
            }
        }
    }
    return [dict create trunks $trunks rising [lsort -integer $rising] climbs [lsort -integer $climbs] covered $covered]
}

proc otkeep::strictly_inside {spans index} {
    foreach span $spans {
        lassign $span low high
        if {$index > $low && $index < $high} {
            return 1
        }
    }
    return 0
}

# Answers the first assignment of tracks to the joined nets, in their
# order, that keeps the rules of otkeep::trunks, or an empty string.
proc otkeep::assign_trunks {joined trunks} {
    if {[dict size $joined] == 0} {
        return $trunks
    }
    set net [lindex [dict keys $joined] 0]
    set indices [dict get $joined $net]
    set span [list [lindex $indices 0] [lindex $indices end]]
    foreach track [expr {$net eq "foot" ? {low} : {low channel high}}] {
        set trunk [dict create track $track span $span regions $indices]
        if {![trunk_fits $trunks $net $trunk]} continue
        set result [assign_trunks [dict remove $joined $net] [dict merge $trunks [dict create $net $trunk]]]
        if {$result ne ""} {
            return $result
        }
    }
    return ""
}

proc otkeep::trunk_fits {trunks net trunk} {
    dict for {other placed} $trunks {
        if {[trunk_line $trunk] eq [trunk_line $placed]
                && ![span_free [list [taken_span $other $placed]] [taken_span $net $trunk]]} {
            return 0
        }
        if {[riser_crosses $net $trunk $placed] || [riser_crosses $other $placed $trunk]} {
            return 0
        }
    }
    return 1
}

# dyn's metal track holds the high line from its climb to its riser
proc otkeep::trunk_line {trunk} {
    set track [dict get $trunk track]
    return [expr {$track eq "metal" ? "high" : $track}]
}

proc otkeep::taken_span {net trunk} {
    set span [dict get $trunk span]
    if {$net eq "dyn" && [dict get $trunk track] in {low metal}} {
        return [list [lindex $span 0] 1000000]
    }
    return $span
}

# Answers whether dyn's met1 riser from its channel trunk crosses the
# other trunk on the high line.
proc otkeep::riser_crosses {net trunk other} {
    if {$net ne "dyn" || [dict get $trunk track] ne "channel" || [trunk_line $other] ne "high"} {
        return 0
    }
    set riser [lindex [dict get $trunk regions] end]
    return [expr {![span_free [list [taken_span other $other]] [list $riser $riser]]}]
}

# Answers whether a gate between the two regions may take its poly
# contact in the channel row: no region beside it rises or climbs and no
# trunk passes over it in the channel row.
proc otkeep::channel_allowed {trunks left right} {
    foreach region [list $left $right] {
        if {$region in [dict get $trunks rising] || $region in [dict get $trunks climbs]} {
            return 0
        }
    }
    foreach span [dict get $trunks covered] {
        lassign $span a b
        if {$left >= $a && $right <= $b} {
            return 0
        }
    }
    return 1
}

# finger joins
#
# The fingers of one input are joined where they stand.  Two fingers that
# share a region take their poly contacts in rows A and B and are joined
# by a li L, up the lower contact's column and along row B.  Fingers apart
# are joined by a met1 strap on a line of the pin grid from row A to row
# B, which each finger reaches by a li stub up or down its own column.
# Straps take the highest free line, the shortest first.  The innermost
# input keeps its pin on the line below row A, which only outer straps
# pass above, and their landings stand at the far ends.

proc otkeep::finger_joins {circuit layout} {
    set gates [dict get $layout gates]
    set joins [dict create]
    set index 0
    foreach spec $gates {
        set device [device_of $circuit pulldown pulldown_[dict get $spec input]]
        dict lappend joins [dict get $device g] $index
        incr index
    }
    set result [dict create]
    dict for {net indices} $joins {
        if {[llength $indices] < 2} continue
        if {[llength $indices] == 2 && [lindex $indices 1] - [lindex $indices 0] == 1
                && [dict get [lindex $gates [lindex $indices 0]] right] == [dict get [lindex $gates [lindex $indices 1]] left]} {
            dict set result $net [dict create kind pair gates $indices]
        } else {
            dict set result $net [dict create kind strap gates $indices]
        }
    }
    return $result
}

proc otkeep::strap_tracks {joins} {
    set rows [rows]
    set pitch [lindex $otkeep::rules::pin_grid 3]
    set lines {}
    for {set y [dict get $rows A]} {$y <= [dict get $rows B] + 1e-6} {set y [round5 [expr {$y + $pitch}]]} {
        lappend lines $y
    }
    set straps {}
    dict for {net join} $joins {
        if {[dict get $join kind] ne "strap"} continue
        set indices [dict get $join gates]
        lappend straps [list [expr {[lindex $indices end] - [lindex $indices 0]}] $net [lindex $indices 0] [lindex $indices end]]
    }
    set taken [dict create]
    set tracks [dict create]
    foreach strap [lsort -integer -index 0 $straps] {
        lassign $strap length net first last
        set placed 0
        foreach y [lreverse $lines] {
            set spans [expr {[dict exists $taken $y] ? [dict get $taken $y] : {}}]
            if {[span_free $spans [list [expr {$first - 1}] [expr {$last + 1}]]]} {
                dict lappend taken $y [list $first $last]
                dict set tracks $net $y
                set placed 1
                break
            }
        }
        if {!$placed} {
            error "otkeep: no line of the pin grid is free for the strap of input $net"
        }
    }
    return $tracks
}

# domino cell placement
#
#   n:  pull-down strips ... foot |CLK| VGND        VGND |inverter| X
#   p:                      VPWR |CLK| dyn |keeper| VPWR |inverter| X
#   split keeper:           VPWR |CLK| dyn |X| keep |VGND| VPWR |inverter| X
#
# The foot device and the precharge device share the CLK column, and the
# inverter's two devices share the dyn column.  The keeper's contact sits in
# the channel over an empty stretch of the n row, and the long device of a
# split keeper takes VGND there from the rail.  Coordinates are relative
# to the CLK column here; plan_domino moves them onto the site grid.
#
# With two fingers the foot reads foot |CLK| VGND |CLK| foot, the precharge
# device above the second, and the inverter reads VGND |dyn| X |dyn| VGND
# over VPWR |dyn| X |dyn| VPWR.

proc otkeep::place_domino {circuit} {
    set rows [rows]
    set foot_device [device_of $circuit foot]
    set inverter_p_device [device_of $circuit inverter inverter_p]
    set inverter_n_device [device_of $circuit inverter inverter_n]
    foreach device [list $foot_device $inverter_p_device $inverter_n_device] {
        if {[dict get $device fingers] ni {1 2}} {
            error "otkeep: [dict get $circuit name] has [dict get $device fingers] fingers of [dict get $device name], and the domino template draws one or two"
        }
    }
    set layout [strip_layout [dict get $circuit strips]]
    set joins [finger_joins $circuit $layout]
    set tracks [strap_tracks $joins]
    set trunks [trunks $layout [dict get $circuit name] [expr {[dict size $tracks] > 0}]]
    set regions [dict get $layout regions]
    set precharge_device [device_of $circuit precharge]
    set keeper_device [device_of $circuit keeper]

    # foot fingers, the last under the precharge device
    set foot [ndevice $foot_device 1 0 [dict get $foot_device w] foot VGND 1 channel]
    dict set foot regions [list [dict get $layout foot_region] {}]
    set feet [list $foot]
    if {[dict get $foot_device fingers] == 2} {
        set second [ndevice $foot_device 2 0 [dict get $foot_device w] VGND foot 1 channel]
        dict set foot x [round5 [expr {-[pitch $foot $second]}]]
        set feet [list $foot $second]
    }

    set precharge [pdevice $precharge_device 1 0 [dict get $precharge_device w] VPWR dyn 1]
    set inverter_p [pdevice $inverter_p_device 1 0 [dict get $inverter_p_device w] VPWR X 1]
    if {[dict get $keeper_device s] eq "VPWR"} {
        set keeper [pdevice $keeper_device 1 0 [dict get $keeper_device w] dyn VPWR 1]
        lassign [level $keeper $inverter_p] keeper inverter_p
        dict set keeper x [round5 [pitch $precharge $keeper]]
        set keepers [list $keeper]
    } else {
        # The long device shares VPWR with the inverter and the short one
        # stands at its height, so that keep is one contact column.
        set long_device [device_of $circuit keeper keeper_long]
        set keeper [pdevice $keeper_device 1 0 [dict get $keeper_device w] dyn keep 1]
        set long [pdevice $long_device 1 0 [dict get $long_device w] keep VPWR 1]
        lassign [level $long $inverter_p] long inverter_p
        lassign [level $long $keeper] long keeper
        dict set inverter_p contact_height [dict get $long contact_height]
        dict set keeper x [round5 [pitch $precharge $keeper]]

        # X lands on the short device's narrow pad, so on the low trunk the
        # keeper moves right until that landing clears the dyn riser
        if {[dict get $trunks trunks dyn track] eq "low"} {
            set reach [expr {[pad_contact_width [dict get $keeper l]] / 2.0 + [gencell_value poly_surround] - 0.085}]
            set least [expr {[dyn_riser] + 0.115 + [rule met1_space] + [rule met1_width] / 2.0 - $reach}]
            dict set keeper x [round5 [expr {max([dict get $keeper x], ceil($least * 200.0 - 1e-6) / 200.0)}]]
        }
        dict set long x [round5 [expr {[dict get $keeper x] + [pitch $keeper $long]}]]
        set keepers [list $keeper $long]
    }
    set inverter_x [round5 [expr {[dict get [lindex $keepers end] x] + [pitch [lindex $keepers end] $inverter_p]}]]
    dict set inverter_p x $inverter_x
    set inverter_n [ndevice $inverter_n_device 1 $inverter_x [dict get $inverter_n_device w] VGND X 1 channel]
    set inverters [list $inverter_p $inverter_n]
    if {[dict get $inverter_n_device fingers] == 2} {
        set second_p [dict merge $inverter_p [pdevice $inverter_p_device 2 0 [dict get $inverter_p_device w] X VPWR 1]]
        foreach key {y0 y1 contact_height} {
            dict set second_p $key [dict get $inverter_p $key]
        }
        set second_n [ndevice $inverter_n_device 2 0 [dict get $inverter_n_device w] X VGND 1 channel]
        set step [expr {max([pitch $inverter_n $second_n], [pitch $inverter_p $second_p])}]
        dict set second_p x [round5 [expr {$inverter_x + $step}]]
        dict set second_n x [round5 [expr {$inverter_x + $step}]]
        lappend inverters $second_p $second_n
    }

    # pull-down gates from the foot leftwards
    set specs [dict get $layout gates]
    set count [llength $specs]
    set gates {}
    set right $foot
    set previous_row channel
    for {set index [expr {$count - 1}]} {$index >= 0} {incr index -1} {
        set spec [lindex $specs $index]
        set input [dict get $spec input]
        set left_region [dict get $spec left]
        set right_region [dict get $spec right]
        set beside_foot [expr {$index == $count - 1}]
        set device [device_of $circuit pulldown pulldown_$input]
        if {$beside_foot && [dict get $layout joined] && [dict size $tracks] == 0 && [channel_allowed $trunks $left_region $right_region]} {
            set row channel
        } else {
            set row [expr {$previous_row eq "B" ? "A" : "B"}]
        }
        set gate [ndevice $device 1 0 [dict get $device w] [lindex $regions $left_region] [lindex $regions $right_region] 1 $row]
        dict set gate regions [list $left_region $right_region]
        if {[dict get $spec break]} {
            set distance [expr {[dict get $gate l] / 2.0 + 2 * [gencell_value diff_extension] + [rule diff_space] + [dict get $right l] / 2.0}]
            if {!$beside_foot} {
                set distance [expr {ceil($distance / $otkeep::rules::site_width - 1e-6) * $otkeep::rules::site_width}]
            }
        } elseif {$beside_foot} {
            set distance [pitch $gate $right]
            if {$row ne "channel"} {
                # an elevated contact beside the precharge device must clear its
                # VPWR strip and its diffusion
                set clear [expr {0.085 + [gencell_value li_surround] + [rule li_space] + 0.085 + [gencell_value gate_to_diffcont] + [dict get $precharge l] / 2.0}]
                set distance [expr {max($distance, $clear)}]
                set shared [expr {$distance - ([dict get $gate l] + [dict get $right l]) / 2.0}]
                set distance [expr {$distance + [contact_gap $gate $right $shared] - $shared}]
            }
            if {[dict size $tracks] > 0} {
                set distance [expr {max($distance, 2 * [riser_from_gate])}]
            }
        } else {
            set distance [pitch $gate $right]
            set distance [expr {max($distance, 0.085 + [gencell_value poly_surround] + [rule poly_space] + [dict get $gate l] / 2.0)}]
            set distance [expr {ceil($distance / $otkeep::rules::site_width - 1e-6) * $otkeep::rules::site_width}]
        }
        dict set gate x [round5 [expr {[dict get $right x] - $distance}]]
        set gates [linsert $gates 0 $gate]
        set right $gate
        set previous_row $row
    }
    return [dict create gates $gates foot $foot feet $feet precharge $precharge keeper $keeper keepers $keepers \
        inverters $inverters layout $layout trunks $trunks joins $joins tracks $tracks]
}

# On the low trunk dyn rises to the p row clear of the CLK pin's landing,
# wherever within half a site of the CLK column the pin grid puts it.
proc otkeep::dyn_riser {} {
    return [round5 [expr {$otkeep::rules::site_width / 2.0 + 0.145 + [rule met1_space] + [rule met1_width] / 2.0}]]
}

# Where straps pass over the pull-down, dyn rises to the p row between
# the last gate and the foot, clear of the last gate's strap landing on
# one side and of the CLK pin's landing on the other.
proc otkeep::riser_from_gate {} {
    return [round5 [expr {0.145 + [rule met1_space] + [rule met1_width] / 2.0}]]
}

# buffer placement
#
#   n:  VGND |A| mid     VGND |mid| X |mid| VGND |mid| X |mid| VGND
#   p:  VPWR |A| mid     VPWR |mid| X |mid| VPWR |mid| X |mid| VPWR
#
# Each column of the second stage has one poly contact in the channel for
# its n and p finger.  The first stage's mid output reaches the second
# stage's contacts through a li bus right of the A contact.

proc otkeep::place_buffer {circuit} {
    set stage1_p [device_of $circuit stage1 stage1_p]
    set stage1_n [device_of $circuit stage1 stage1_n]
    set stage2_p [device_of $circuit stage2 stage2_p]
    set stage2_n [device_of $circuit stage2 stage2_n]

    set first_p [pdevice $stage1_p 1 0 [dict get $stage1_p w] VPWR mid 1]
    set first_n [ndevice $stage1_n 1 0 [dict get $stage1_n w] VGND mid 1 channel]

    # the second stage starts past the diffusion spacing and the mid bus
    set length [dict get $stage2_n l]
    set reach [expr {[dict get $stage1_n l] / 2.0 + [gencell_value diff_extension]}]
    set start [expr {$reach + [rule diff_space] + [gencell_value diff_extension] + $length / 2.0}]
    set bus [expr {0.085 + [gencell_value poly_surround] + [rule li_space] + [rule li_width] + [rule li_space]}]
    set start [round5 [expr {max($start, $bus + 0.085 + [gencell_value gate_to_diffcont] + $length / 2.0)}]]

    set fingers [dict get $stage2_n fingers]
    set second {}
    set x $start
    for {set finger 1} {$finger <= $fingers} {incr finger} {
        set odd [expr {$finger % 2}]
        set left_n [expr {$odd ? "VGND" : "X"}]
        set right_n [expr {$odd ? "X" : "VGND"}]
        set left_p [expr {$odd ? "VPWR" : "X"}]
        set right_p [expr {$odd ? "X" : "VPWR"}]
        set n [ndevice $stage2_n $finger $x [dict get $stage2_n w] $left_n $right_n 1 channel]
        set p [pdevice $stage2_p $finger $x [dict get $stage2_p w] $left_p $right_p 1]
        lappend second $n $p
        set x [round5 [expr {$x + max([pitch $n $n], [pitch $p $p])}]]
    }
    return [dict create first_n $first_n first_p $first_p second $second]
}
