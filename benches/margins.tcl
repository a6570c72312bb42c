namespace eval ::otkeep::margins {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # stimulus, in ns: the keeper hold's CLK rises gap after fall, and the
    # charge-sharing CLK rises at rise
    variable fast [expr {0.01 / 0.6}]
    variable fall 1.0
    variable rise 6.0
    variable open 7.0
    variable hold 1000.0
    variable settle 1.0
    variable history 10.0
    variable gap 0.3
    variable stop 1020.0

    # the contention point: the slowest table slew, and the lightest load
    # of the cell's table, where the characteriser picks the slowest state
    variable slew 1.5

    variable options ".option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15"
}

uplevel #0 [list source [file join $::otkeep::margins::root otkeep.tcl]]
uplevel #0 [list source [file join $::otkeep::margins::root char plan.tcl]]

# The short name of a library cell otkeep_BASE_DRIVE, or of a study cell
# otkeep_BASE_DRIVE_TAG drawn from the same base and drive.
proc ::otkeep::margins::short {cell} {
    if {![regexp {^otkeep_[a-z0-9]+_[0-9]+(?:_[a-z0-9_]+)?$} $cell]} {
        error "margins: $cell is not an otkeep cell name"
    }
    return [string range $cell [string length otkeep_] end]
}

# The data vectors of each test.  Contention takes every minimal path and
# charge sharing every stack, as the characteriser defines them.  The
# Liberty delay that a contention ratio divides by is that of the slowest
# single path, which also opens the tops of other stacks.
proc ::otkeep::margins::vectors {cell} {
    if {![regexp {^otkeep_([a-z0-9]+)_([0-9]+)(?:_[a-z0-9_]+)?$} $cell -> base drive]} {
        error "margins: $cell is not an otkeep cell name"
    }
    set entry [::otkeep::entry $base]
    if {[dict get $entry kind] ne "domino"} {
        error "margins: $cell is not a domino cell"
    }
    set inputs [dict get $entry inputs]
    set tree [::otkeep::parse_expression [dict get $entry pulldown]]
    return [dict create inputs $inputs paths [::char::minimal_paths $tree $inputs] stacks [::char::stacks $tree $inputs] \
        load [lindex [dict get $::char::loads [::otkeep::nearest $base $drive]] 0]]
}

# The subsets of inputs held high through the precharge before the keeper
# hold, the cell's worst legal history by its physics.  Where the
# pull-down has a stack, the inputs below the tops of its stacks are held.
# Their fall drives the floating nodes under the top devices negative, and
# the top devices then conduct from dyn.  An OR of single devices has no
# such node.  There one input is held, so that the foot charges through its
# fingers to a threshold below VDD and fewer falling fingers couple it down
# than with more inputs.  At CLK's rise the foot device pulls the foot to
# ground and dyn follows through their coupling.  The inputs of an OR are
# alike but for their place in the layout, so each is held in turn.
proc ::otkeep::margins::held {cell} {
    if {![regexp {^otkeep_([a-z0-9]+)_([0-9]+)(?:_[a-z0-9_]+)?$} $cell -> base drive]} {
        error "margins: $cell is not an otkeep cell name"
    }
    set circuit [::otkeep::circuit $base -drive $drive]
    if {[dict get $circuit kind] ne "domino"} {
        error "margins: $cell is not a domino cell"
    }
    set top {}
    foreach edge [dict get $circuit pulldown] {
        lassign $edge name upper
        if {$upper eq "dyn"} {
            lappend top [regsub {_[0-9]+$} $name ""]
        }
    }
    set inputs [dict get $circuit inputs]
    set below [lmap input $inputs {expr {$input in $top ? [continue] : $input}}]
    if {[llength $below] > 0} {
        return [list $below]
    }
    return [lmap input $inputs {list $input}]
}

proc ::otkeep::margins::ns {value} {
    return [format %.6fn $value]
}

# one instance with its load, the inputs high in the vector on one source
# and the others on another
proc ::otkeep::margins::instance {name cell inputs vector high low clock load} {
    set connections {}
    foreach pin [lsort $inputs] {
        if {$pin eq "CLK"} continue
        lappend connections $pin [expr {[dict get $vector $pin] ? $high : $low}]
    }
    set ports {}
    foreach port [lsort [concat $inputs CLK VGND VNB VPB VPWR X]] {
        switch -- $port {
            CLK { lappend ports $clock }
            VGND - VNB { lappend ports 0 }
            VPWR - VPB { lappend ports vpwr }
            X { lappend ports ${name}_x }
            default { lappend ports [dict get $connections $port] }
        }
    }
    return [list "x$name [join $ports] $cell" "c$name ${name}_x 0 [format %g [expr {$load * 1000.0}]]f"]
}

proc ::otkeep::margins::hold_sources {} {
    variable fall
    variable gap
    variable fast
    set rise [expr {$fall + $gap}]
    return [list "* Keeper hold starts from a DC point in precharge, CLK low and the inputs" \
        "* of the cell's worst history high, so that every node has settled.  Those" \
        "* inputs fall [format %g $gap] ns before CLK rises, the gap of the characteriser's history." \
        "vclk_h clk_h 0 pwl(0 0 [ns $rise] 0 [ns [expr {$rise + $fast}]] {vdd})" \
        "vheld held 0 pwl(0 {vdd} [ns $fall] {vdd} [ns [expr {$fall + $fast}]] 0)"]
}

# Answers the lines of one keeper-hold instance, {instance measures}, with
# the inputs named in held on the source held and the others low.  dyn is
# taken as CLK starts to rise, when CLK reaches VDD, once the foot has
# discharged after it and at the end of the hold.
proc ::otkeep::margins::hold {name cell inputs held load} {
    variable fall
    variable gap
    variable fast
    variable hold
    variable settle
    set vector [dict create]
    foreach pin $inputs {
        dict set vector $pin [expr {$pin in $held}]
    }
    foreach pin $held {
        if {$pin ni $inputs} {
            error "margins: $cell has no input $pin to hold"
        }
    }
    set rise [expr {$fall + $gap}]
    set high [expr {$rise + $fast}]
    set end [expr {$high + $hold}]
    set dyn "v(xhold_$name.dyn)"
    return [list [instance hold_$name $cell $inputs $vector held 0 clk_h $load] [list ".save $dyn" \
        ".meas tran dyn_rise_$name find $dyn at=[ns $rise]" \
        ".meas tran dyn_start_$name find $dyn at=[ns $high]" \
        ".meas tran dyn_settled_$name find $dyn at=[ns [expr {$high + $settle}]]" \
        ".meas tran dyn_end_$name find $dyn at=[ns $end]" \
        ".meas tran dyn_min_$name min $dyn from=[ns $high] to=[ns $end]" \
        ".meas tran precharge_pct_$name param='100*dyn_rise_$name/vdd'" \
        ".meas tran droop_pct_$name param='100*max(vdd-dyn_min_$name,0)/vdd'"]]
}

# Answers a parameter expression of the greatest or least of the measures.
proc ::otkeep::margins::extreme {function names} {
    set expression [lindex $names 0]
    foreach name [lrange $names 1 end] {
        set expression "$function\($expression,$name)"
    }
    return $expression
}

proc ::otkeep::margins::deck {cells} {
    variable fast
    variable fall
    variable rise
    variable open
    variable history
    variable gap
    variable stop
    variable slew
    variable options

    set lines [list "* margin tests of the otkeep domino cells" \
        "* generated by tclsh benches/margins.tcl from the catalogue; do not edit" ""]
    lappend lines "* signoff supplies the models, the cells, the temperature and vdd." \
        $options "vpwr vpwr 0 {vdd}" ""

    set after [expr {$fall + $fast}]
    lappend lines {*}[hold_sources] ""

    set high [expr {$rise + $fast}]
    lappend lines "* Charge sharing starts from a DC point with CLK and every input high, so" \
        "* that dyn and every internal node start discharged.  CLK and the inputs" \
        "* fall together, and CLK rises again after a full precharge." \
        "vclk_a clk_a 0 pwl(0 {vdd} [ns $fall] {vdd} [ns $after] 0 [ns $rise] 0 [ns $high] {vdd})" \
        "vlow low 0 pwl(0 {vdd} [ns $fall] {vdd} [ns $after] 0)" \
        "vopen open 0 pwl(0 {vdd} [ns $fall] {vdd} [ns $after] 0 [ns $open] 0 [ns [expr {$open + $fast}]] {vdd})" ""

    set ramp [expr {$slew / 0.6}]
    set start [expr {$fall + $history}]
    set clock [expr {$start + $gap}]
    lappend lines "* Contention follows the characteriser's evaluate arc: the inputs high for" \
        "* [format %g $history] ns of precharge, those off the path falling, and CLK rising [format %g $gap] ns later" \
        "* as a straight ramp of [format %g $slew] ns from 20 to 80%." \
        "vclk_c clk_c 0 pwl(0 0 [ns $clock] 0 [ns [expr {$clock + $ramp}]] {vdd})" \
        "vpath path 0 pwl(0 0 [ns $fall] 0 [ns $after] {vdd})" \
        "voff off 0 pwl(0 0 [ns $fall] 0 [ns $after] {vdd} [ns $start] {vdd} [ns [expr {$start + $fast}]] 0)" ""

    set measures {}
    foreach cell $cells {
        set short [short $cell]
        set sets [vectors $cell]
        set inputs [dict get $sets inputs]
        set load [dict get $sets load]

        lappend lines "* $cell"
        lappend measures "* $cell"
        set names {}
        set index 0
        foreach subset [held $cell] {
            incr index
            lassign [hold ${short}_$index $cell $inputs $subset $load] instance hold_measures
            lappend lines {*}$instance
            lappend measures {*}$hold_measures
            lappend names ${short}_$index
        }
        lappend measures ".meas tran precharge_pct_$short param='[extreme min [lmap name $names {string cat precharge_pct_ $name}]]'" \
            ".meas tran droop_pct_$short param='[extreme max [lmap name $names {string cat droop_pct_ $name}]]'"
        set index 0
        foreach vector [dict get $sets paths] {
            incr index
            set name path_${short}_$index
            lappend lines {*}[instance $name $cell $inputs $vector path off clk_c $load]
            lappend measures ".save v(${name}_x)" \
                ".meas tran contention_delay_${short}_$index trig v(clk_c) val='vdd/2' rise=1 targ v(${name}_x) val='vdd/2' rise=1"
        }
        set index 0
        foreach vector [dict get $sets stacks] {
            incr index
            set name stack_${short}_$index
            lappend lines {*}[instance $name $cell $inputs $vector open low clk_a $load]
            lappend measures ".save v(${name}_x)" ".meas tran glitch_peak_${short}_$index max v(${name}_x) from=[ns $open] to=[ns $stop]"
        }
        lappend lines ""
    }
    lappend lines "* One transient.  The microsecond of the hold is quiet, so the step may grow" \
        "* to 1 ns, and the edges before it are resolved by the step control." ".tran 10p [ns $stop] 0 1n" ""
    lappend lines "* Save only the nodes that the measures read.  The 1 us hold of every" \
        "* instance would otherwise keep every node of every cell at each step." ".save v(clk_c)" ""
    lappend lines "* Droop counts only the fall of dyn below VDD.  The rise of CLK lifts dyn" \
        "* above VDD, where a cell without a keeper may stay for the whole hold." \
        "* dyn as CLK starts to rise shows whether the precharge was complete." \
        "* Charge-sharing peaks start at the rise of the inputs that open a stack." ""
    lappend lines {*}$measures "" ".end"
    return [join $lines \n]\n
}

proc ::otkeep::margins::main {arguments} {
    variable root
    if {[llength $arguments] != 2 || [lindex $arguments 0] ne "--cells"} {
        error "margins: usage: tclsh benches/margins.tcl --cells \"CELL ...\""
    }
    set path [file join $root benches margins.sp]
    set text [deck [lindex $arguments 1]]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    puts "wrote $path"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::otkeep::margins::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
