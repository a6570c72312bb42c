# cell and views
#
# otkeep::cell builds the circuit, refusing a bad cell before anything is
# drawn, plans the layout and draws it in Magic.  otkeep::views writes the
# GDS under build/gds and the LEF and schematic under the given folder.

proc otkeep::cell {base args} {
    variable circuits
    variable cuts
    variable drawn_feedback
    set circuit [circuit $base {*}$args]
    set plan [plan $circuit]
    feedback clear
    draw $plan
    dict set drawn_feedback [dict get $circuit name] [feedback_entries]
    dict set circuits [dict get $circuit name] $circuit
    dict set cuts [dict get $circuit name] [lmap shape [dict get $plan shapes] {
        if {[lindex $shape 0] ne "mcon"} continue
        lrange $shape 2 5
    }]
    return [dict get $circuit name]
}

# Answers Magic's feedback entries, each as its text and its area in um,
# from the script that feedback save writes in internal units.
proc otkeep::feedback_entries {} {
    if {[feedback count] == 0} {
        return {}
    }
    set channel [file tempfile path otkeep_feedback.tcl]
    close $channel
    units internal
    feedback save $path
    set channel [open $path]
    set text [read $channel]
    close $channel
    file delete $path
    return [parse_feedback $text]
}

proc otkeep::parse_feedback {text} {
    set entries {}
    set area {}
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} continue
        if {[regexp {^box (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
            set area [lmap value [list $x1 $y1 $x2 $y2] {format %.3f [expr {$value / 200.0}]}]
        } elseif {[regexp {^feedback add } $line] && ![catch {lindex $line 2} message] && $area ne ""} {
            lassign $area x1 y1 x2 y2
            lappend entries "$message (x $x1 to $x2, y $y1 to $y2 um)"
            set area {}
        } else {
            error "otkeep: unparsed line in Magic's feedback: $line"
        }
    }
    if {$area ne ""} {
        error "otkeep: Magic's feedback ends with an area that has no entry"
    }
    return $entries
}

# Adds the cell's mcon cuts to the obstructions of its LEF, so that a
# router keeps its own vias clear of them.  Magic 8.3.629 writes no cut
# layer, and a router via that half overlaps a cell's mcon on a pin leaves
# a cut that is not rectangular.
proc otkeep::lef_cuts {text name rects} {
    if {[llength $rects] == 0} {
        return $text
    }
    set cuts [list "      LAYER mcon ;"]
    foreach rect [lsort -unique $rects] {
        lappend cuts "        RECT [join [lmap value $rect {format %.3f $value}]] ;"
    }
    set lines [split $text \n]
    set end [lsearch -exact $lines "END $name"]
    if {$end < 0} {
        error "otkeep: the LEF of $name has no line 'END $name'"
    }
    set obstructions [lsearch -exact $lines "  OBS"]
    if {$obstructions >= 0 && $obstructions < $end && [lindex $lines $end-1] eq "  END"} {
        set lines [linsert $lines $end-1 {*}$cuts]
    } else {
        set lines [linsert $lines $end "  OBS" {*}$cuts "  END"]
    }
    return [join $lines \n]
}

proc otkeep::views {name args} {
    variable circuits
    variable cuts
    variable drawn_feedback
    variable root
    variable prefix
    set options [dict merge [dict create -out $root] $args]
    if {[dict size $options] != 1} {
        error "otkeep: views takes only -out"
    }
    set out [dict get $options -out]
    if {![string match ${prefix}_* $name]} {
        set name ${prefix}_$name
    }
    set build [file join $root build]
    if {[string first $build/ [file normalize $out]/] != 0} {
        if {[string match *_flip $name]} {
            error "otkeep: $name is the rejected orientation, drawn for the orientation study only; give -out under $build"
        }
        if {[dict exists $circuits $name] && $name ni [release_cells]} {
            error "otkeep: $name is a study candidate, not a library cell; give -out under $build"
        }
    }
    if {![dict exists $circuits $name]} {
        error "otkeep: $name was not drawn in this session; run otkeep::cell first"
    }

    # Write into a staging folder first, and move the views into place only
    # when Magic reported no feedback while drawing or writing the cell.
    set staging [file join $root build views $name]
    file delete -force $staging
    file mkdir $staging
    load $name
    select top cell
    feedback clear
    gds write [file join $staging $name.gds]
    lef write [file join $staging $name.lef]
    set entries [concat [dict get $drawn_feedback $name] [feedback_entries]]
    if {[llength $entries] > 0} {
        file delete -force $staging
        error "otkeep: Magic reported [llength $entries] feedback entries for $name, so no view of it was written:\n  [join $entries "\n  "]"
    }

    set channel [open [file join $staging $name.lef]]
    set text [read $channel]
    close $channel
    file mkdir [file join $root build gds] [file join $out lef] [file join $out cells]
    file rename -force [file join $staging $name.gds] [file join $root build gds $name.gds]
    set channel [open [file join $out lef $name.lef] w]
    puts $channel "# generated by otkeep::views with Magic's lef write, with the mcon cuts added; do not edit"
    puts -nonewline $channel [lef_cuts $text $name [dict get $cuts $name]]
    close $channel

    set channel [open [file join $out cells $name.spice] w]
    puts $channel "* generated by otkeep::views from the circuit of $name; do not edit"
    puts -nonewline $channel [schematic [dict get $circuits $name]]
    close $channel
    file delete -force $staging
    return $name
}
