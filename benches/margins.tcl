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

    # A contention instance runs one evaluate every cycle from 0 ns, for one
    # rising pin.  ngspice solves every instance at every step, also one
    # whose cases are done, so one pin an instance keeps the busy part of
    # the transient to six cycles.
    variable cycle 16.0
    variable slots 1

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

# The data vectors of each test.  Contention takes every single path, as
# the characteriser defines them, so that a path may hold an input off it
# high where it opens the top of another stack.  Charge sharing takes
# every stack.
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
    return [dict create inputs $inputs tree $tree paths [::char::minimal_paths $tree $inputs] singles [::char::single_paths $tree $inputs] \
        stacks [::char::stacks $tree $inputs] \
        load [lindex [dict get $::char::loads [::otkeep::nearest $base $drive]] 0]]
}

# The contention cases of a cell, each a dict of the instance, the cycle,
# the rising pin, the evaluate's vector, the history and the slew.  Every
# evaluate arc through each single path, CLK's and that of each input
# that decides the path, runs from both legal histories at each slew of
# the width table, one cycle each.  An instance takes the cases of one
# rising pin, and a path with more takes further instances.  Every
# pin takes its cases in the same order, so that the edges of a cycle fall
# at the same times in every instance.  The first cases are the CLK arc of
# each single path from the late history at the slowest slew, in the
# first cycle of its first instance, and the keeper study reads them.
# After the single paths come the other states that the characteriser
# tries, which hold more than one path: the CLK arc with every input high,
# and each input's arc in every state in which it decides.
proc ::otkeep::margins::contentions {cell} {
    set slowest [lindex $::char::pulse_slews end]
    set sets [vectors $cell]
    set inputs [dict get $sets inputs]
    set tree [dict get $sets tree]
    set first {}
    set states {}
    set instance 0
    foreach vector [dict get $sets singles] {
        incr instance
        lappend first [dict create instance $instance cycle 1 pin CLK vector $vector history late slew $slowest]
        lappend states $vector [concat CLK [deciding $tree $inputs $vector]]
    }
    set rest [place $states 0 1]
    set instance [tcl::mathfunc::max 0 {*}[lmap case [concat $first $rest] {dict get $case instance}]]
    lappend rest {*}[place [wider $tree $inputs [dict get $sets singles]] $instance 0]
    return [concat $first $rest]
}

# Answers the cases of the states, pairs of a vector and its rising pins,
# from instance after on.  Where taken is true, the first cycle of each
# state's first instance holds a case of its own already.
proc ::otkeep::margins::place {states after taken} {
    variable slots
    set slowest [lindex $::char::pulse_slews end]
    set order [list late $slowest]
    foreach history {late low} {
        foreach slew $::char::pulse_slews {
            if {$history ne "late" || $slew != $slowest} {
                lappend order $history $slew
            }
        }
    }
    set cases {}
    set overflow {}
    set instance $after
    foreach {vector pins} $states {
        incr instance
        for {set chunk 0} {$chunk < [llength $pins]} {incr chunk $slots} {
            set cycle 0
            foreach pin [lrange $pins $chunk [expr {$chunk + $slots - 1}]] {
                foreach {history slew} $order {
                    incr cycle
                    if {$taken && $pin eq "CLK" && $cycle == 1} continue
                    set case [dict create cycle $cycle pin $pin vector $vector history $history slew $slew]
                    if {$chunk == 0} {
                        lappend cases [dict merge [list instance $instance] $case]
                    } else {
                        dict lappend overflow $instance,$chunk $case
                    }
                }
            }
        }
    }
    dict for {key list} $overflow {
        incr instance
        foreach case $list {
            lappend cases [dict merge [list instance $instance] $case]
        }
    }
    return $cases
}

proc ::otkeep::margins::bits {inputs vector} {
    return [join [lmap pin $inputs {dict get $vector $pin}] ""]
}

# the high inputs of a vector that decide the evaluate alone
proc ::otkeep::margins::deciding {tree inputs vector} {
    set pins {}
    foreach pin $inputs {
        if {[dict get $vector $pin] && ![::char::truth $tree [dict merge $vector [list $pin 0]]]} {
            lappend pins $pin
        }
    }
    return $pins
}

# Answers the evaluate vectors that hold more than one path, each with its
# rising pins: every input high for CLK, and for each input every vector
# in which it decides with other inputs high off its paths.
proc ::otkeep::margins::wider {tree inputs singles} {
    set known [lmap vector $singles {bits $inputs $vector}]
    set found {}
    set full [::char::all_on $inputs]
    if {[bits $inputs $full] ni $known} {
        dict set found $full CLK
    }
    foreach pin $inputs {
        foreach side [::char::sensitising $tree $inputs $pin] {
            set vector {}
            foreach input $inputs {
                dict set vector $input [expr {$input eq $pin ? 1 : [dict get $side $input]}]
            }
            if {[bits $inputs $vector] in $known} continue
            dict lappend found $vector $pin
        }
    }
    return $found
}

# Answers a PWL source of the edges, each {start duration level}, level 0
# or 1 in units of VDD, from the initial level.
proc ::otkeep::margins::pwl_source {name net initial edges} {
    set points [list 0 [expr {$initial ? "{vdd}" : 0}]]
    set level $initial
    foreach edge [lsort -real -index 0 $edges] {
        lassign $edge start duration target
        if {$target == $level} continue
        lappend points [ns $start] [expr {$level ? "{vdd}" : 0}] [ns [expr {$start + $duration}]] [expr {$target ? "{vdd}" : 0}]
        set level $target
    }
    set lines [list "v$name $net 0 pwl([join [lrange $points 0 7]]"]
    for {set index 8} {$index < [llength $points]} {incr index 8} {
        lappend lines "+ [join [lrange $points $index [expr {$index + 7}]]]"
    }
    lset lines end "[lindex $lines end])"
    return $lines
}

# Answers the lines of one contention instance, {lines measures}, whose
# cases run in their cycles.  A cycle starts with every input high, CLK
# high and X high, as after a true evaluate.  CLK falls at 1 ns into the
# cycle.  In the late history the inputs stay high for 10 ns of precharge,
# and those low in the case's evaluate, the rising pin among them, fall
# 0.3 ns before CLK rises.  In the low history they fall with CLK.  CLK,
# or the rising pin 0.3 ns after CLK, rises as a straight ramp of the
# case's slew, and the delay runs from its 50% point to X's.
proc ::otkeep::margins::contention {name cell inputs cases load} {
    variable fast
    variable fall
    variable history
    variable gap
    variable cycle
    set edges [dict create CLK {}]
    foreach pin $inputs {
        dict set edges $pin {}
    }
    set measures {}
    foreach case $cases {
        set start [expr {([dict get $case cycle] - 1) * $cycle}]
        set drop [expr {$start + $fall + ([dict get $case history] eq "late" ? $history : 0.0)}]
        set clock [expr {$start + $fall + $history + $gap}]
        set ramp [expr {[dict get $case slew] / 0.6}]
        set rising [dict get $case pin]
        foreach pin $inputs {
            dict lappend edges $pin [list $start $fast 1]
            if {$pin eq $rising || ![dict get $case vector $pin]} {
                dict lappend edges $pin [list $drop $fast 0]
            }
        }
        dict lappend edges CLK [list [expr {$start + $fall}] $fast 0]
        if {$rising eq "CLK"} {
            dict lappend edges CLK [list $clock $ramp 1]
        } else {
            dict lappend edges CLK [list $clock $fast 1]
            dict lappend edges $rising [list [expr {$clock + $fast + $gap}] $ramp 1]
        }
        set after [ns [expr {$start + $fall + $history - 1.0}]]
        lappend measures ".meas tran [dict get $case measure] trig v(${name}_[string tolower $rising]) val='vdd/2' td=$after rise=1 targ v(${name}_x) val='vdd/2' td=$after rise=1"
    }
    set lines {}
    set connections {}
    foreach pin [concat CLK $inputs] {
        set net ${name}_[string tolower $pin]
        lappend lines {*}[pwl_source $net $net 1 [dict get $edges $pin]]
        dict set connections $pin $net
    }
    lappend lines {*}[wired $name $cell $inputs $connections $load]
    set saved [lmap net [concat [dict values $connections] ${name}_x] {string cat v( $net )}]
    return [list $lines [linsert $measures 0 ".save [join $saved]"]]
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
    set connections [dict create CLK $clock]
    foreach pin $inputs {
        dict set connections $pin [expr {[dict get $vector $pin] ? $high : $low}]
    }
    return [wired $name $cell $inputs $connections $load]
}

# one instance with its load, each input and CLK on its own net
proc ::otkeep::margins::wired {name cell inputs connections load} {
    set ports {}
    foreach port [lsort [concat $inputs CLK VGND VNB VPB VPWR X]] {
        switch -- $port {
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
    variable cycle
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
    lappend lines "* Each contention instance has its own sources and runs one evaluate arc" \
        "* every [format %g $cycle] ns from a true evaluate.  CLK falls 1 ns into the cycle.  The" \
        "* inputs low in the evaluate fall with CLK in the low history, and after" \
        "* [format %g $history] ns of precharge, [format %g $gap] ns before CLK rises, in the late one." ""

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
        set cases {}
        set index 0
        foreach case [contentions $cell] {
            lappend cases [dict merge $case [list measure contention_delay_${short}_[incr index]]]
        }
        set count [tcl::mathfunc::max {*}[lmap case $cases {dict get $case instance}]]
        for {set instance 1} {$instance <= $count} {incr instance} {
            set own [lmap case $cases {expr {[dict get $case instance] == $instance ? $case : [continue]}}]
            lassign [contention path_${short}_$instance $cell $inputs $own $load] instance_lines contention_measures
            lappend lines {*}$instance_lines
            lappend measures {*}$contention_measures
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
        "* to 10 ns, and the edges before it are resolved by the step control." ".tran 10p [ns $stop] 0 10n" ""
    lappend lines "* Save only the nodes that the measures read.  The 1 us hold of every" \
        "* instance would otherwise keep every node of every cell at each step." ""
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
