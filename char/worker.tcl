namespace eval char {
    # the transient options of the decks that signoff writes
    variable options "klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15"
    variable spiceinit {
        set num_threads=1
        set ng_nomodcheck
        set norefvalue
        set numdgt=10
        set ngbehavior=hsa
    }

    # largest time step, and the window of a first transient, in ns; the
    # solver refines the step at every edge by itself
    variable step 0.1
    variable first_window 10.0

    # longer windows at most this often before a transient fails
    variable retries 2

    # A verdict of the pulse and setup searches must clear its limit by
    # this share of VDD, five times the solver's reltol, so that a second
    # simulation of the written value reads it right too.  A dyn that the
    # keeper restores slowly after late inputs read 22 uV apart in two
    # decks at widths 2 ps apart.
    variable verdict_margin 0.005

    # Keep each command shorter than this.  ngspice in pipe mode read a
    # waveform of 7700 characters on one line and dropped one of 8020.
    variable longest_line 7600

    # steps of the pulse-width search, each trying every copy of a cell
    variable pulse_steps 3
    variable pulse_longest 6.0
    variable setup_steps 4

    # The width that a dropped evaluate needs peaks at a delay from under
    # 0.1 ns to about 1 ns, later for a slower CLK slew, and drops back
    # just after its peak, so a few fixed delays miss it.  The sweep tries
    # delays drop_step apart and then drop_fine apart around the
    # drop_finer least margins, at most drop_slots to a copy in one
    # transient.  The width search then runs the drop_worst wrong ones of
    # least margin alone, and the sweep runs again, at most drop_rounds
    # times in all.
    variable drop_step 0.1
    variable drop_fine 0.01
    variable drop_finer 2
    variable drop_slots 24
    variable drop_worst 3
    variable drop_rounds 4
}

proc char::read_ports {path cell} {
    if {![file exists $path]} {
        error "char: extracted netlist $path is missing; run signoff extract first"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp -line -nocase "^\\.subckt\\s+$cell\\s+(.*)\$" $text -> ports]} {
        error "char: $path has no .subckt card for $cell"
    }
    return [regexp -all -inline {\S+} $ports]
}

proc char::node {cell copy {pin ""}} {
    set name c${cell}k$copy
    if {$pin ne ""} {
        append name _[string tolower $pin]
    }
    return $name
}

# deck of one corner
#
# Every cell has its copies, each with its own sources and supply, so
# that one transient runs every cell, load and side state at once.

proc char::write_deck {path corner plans copies extracted} {
    variable options
    set vdd [dict get $corner vdd]
    set lines [list "* otkeep characterisation at [dict get $corner name]"]
    lappend lines {*}[models_section [dict get $corner process]]
    foreach plan $plans {
        lappend lines ".include [file normalize [file join $extracted [dict get $plan name].spice]]"
    }
    lappend lines ".temp [dict get $corner temp]" ".option seed=1" ".option $options"
    set index 0
    foreach plan $plans {
        set name [dict get $plan name]
        set ports [read_ports [file join $extracted $name.spice] $name]
        for {set copy 0} {$copy < [dict get $copies $name]} {incr copy} {
            set supply [node $index $copy vdd]
            lappend lines "v$supply $supply 0 $vdd"
            set connections {}
            foreach port $ports {
                switch -- $port {
                    VPWR - VPB {lappend connections $supply}
                    VGND - VNB {lappend connections 0}
                    X {lappend connections [node $index $copy x]}
                    default {
                        if {$port ni [dict get $plan pins]} {
                            error "char: $name has a port $port that its plan does not know"
                        }
                        set net [node $index $copy $port]
                        lappend connections $net
                        lappend lines "v$net $net 0 pwl(0 0 1 0)"
                    }
                }
            }
            lappend lines "x[node $index $copy] $connections $name"
            lappend lines "c[node $index $copy] [node $index $copy x] 0 1f"
            if {[dict get $plan kind] eq "domino"} {
                lappend lines ".nodeset v(x[node $index $copy].dyn)=$vdd"
            }
        }
        incr index
    }
    lappend lines .end
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

proc char::seconds {ns} {
    return [format %.6e [expr {$ns * 1e-9}]]
}

proc char::pwl_vector {points} {
    set values {}
    foreach {time value} $points {
        lappend values [seconds $time] [format %.6g $value]
    }
    return "\[ [join $values] \]"
}

# Answers the command that sets the waveform of a source.
proc char::alter_line {net points} {
    variable longest_line
    set command "alter @v$net\[pwl\] = [pwl_vector $points]"
    if {[string length $command] > $longest_line} {
        error "char: the waveform of $net holds [string length $command] characters, past the $longest_line that ngspice reads on one line"
    }
    return $command
}

# one transient
#
# jobs is a list of dicts: cell (index), copy, load in pF, timeline.
# Copies without a job are held quiet.  Answers per job the measured values
# in the order of its timeline's measures, with {} where a measure failed.

proc char::transient {sessionName layout vdd jobs} {
    upvar $sessionName session
    variable step
    set busy {}
    set commands {}
    set stop 0.0
    foreach job $jobs {
        dict set busy [dict get $job cell],[dict get $job copy] 1
    }
    dict for {cell copies} $layout {
        lassign $copies count pins
        for {set copy 0} {$copy < $count} {incr copy} {
            if {![dict exists $busy $cell,$copy]} {
                foreach pin $pins {
                    lappend commands "alter @v[node $cell $copy $pin]\[pwl\] = \[ 0 0 1e-9 0 \]"
                }
            }
        }
    }
    foreach job $jobs {
        set cell [dict get $job cell]
        set copy [dict get $job copy]
        set timeline [dict get $job timeline]
        set stop [expr {max($stop, [dict get $timeline stop])}]
        lappend commands "alter c[node $cell $copy] = [format %.6e [expr {[dict get $job load] * 1e-12}]]"
        foreach pin [lindex [dict get $layout $cell] 1] {
            set initial 0
            if {[dict exists $timeline initial $pin]} {
                set initial [dict get $timeline initial $pin]
            }
            set events {}
            if {[dict exists $timeline events $pin]} {
                set events [dict get $timeline events $pin]
            }
            set points [pwl $events $vdd $initial]
            lappend commands [alter_line [node $cell $copy $pin] $points]
        }
    }
    set reply [send session [join $commands \n]]
    check_reply $reply "setting the sources"
    set started [clock milliseconds]
    set reply [send session "tran [seconds 0.01] [seconds $stop] 0 [seconds $step]"]
    check_reply $reply "running a transient of [format %.1f $stop] ns"
    puts [dict get $session log] "# transient of [format %.1f $stop] ns with [llength $jobs] jobs: [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]] s"

    set commands {}
    set names {}
    set count 0
    foreach job $jobs {
        set cell [dict get $job cell]
        set copy [dict get $job copy]
        set timeline [dict get $job timeline]
        set jobNames {}
        foreach measure [dict get $timeline measures] {
            set lines [MeasureLines $cell $copy $measure $vdd]
            set ids {}
            foreach line $lines {
                set id m[incr count]
                lappend commands "meas tran $id $line"
                lappend ids $id
            }
            lappend jobNames $ids
        }
        lappend names $jobNames
    }
    set reply [send session [join $commands \n]]
    set found [measures $reply]

    # second round, for measures that start where a first one found a time
    set commands {}
    set followed {}
    foreach job $jobs jobNames $names {
        set jobNames2 {}
        foreach measure [dict get $job timeline measures] ids $jobNames {
            set first [lmap id $ids {expr {[dict exists $found $id] ? [dict get $found $id] : ""}}]
            foreach line [FollowLines [dict get $job cell] [dict get $job copy] $measure $first $vdd] {
                set id m[incr count]
                lappend commands "meas tran $id $line"
                lappend ids $id
            }
            lappend jobNames2 $ids
        }
        lappend followed $jobNames2
    }
    if {[llength $commands] > 0} {
        set found [dict merge $found [measures [send session [join $commands \n]]]]
    }
    send session "destroy all"

    set results {}
    foreach jobNames $followed {
        set values {}
        foreach ids $jobNames {
            set value {}
            foreach id $ids {
                if {[dict exists $found $id]} {
                    lappend value [dict get $found $id]
                } else {
                    lappend value {}
                }
            }
            lappend values $value
        }
        lappend results $values
    }
    return $results
}

proc char::MeasureLines {cell copy measure vdd} {
    set half [expr {$vdd / 2.0}]
    set out "v([node $cell $copy x])"
    set supply "i(v[node $cell $copy vdd])"
    switch -- [dict get $measure type] {
        delay {
            set at [seconds [dict get $measure at]]
            set in "v([node $cell $copy [dict get $measure pin]])"
            return [list "trig $in val=$half [dict get $measure edge]=1 td=$at targ $out val=$half [dict get $measure output]=1 td=$at"]
        }
        slew {
            set at [seconds [dict get $measure at]]
            set low [expr {0.2 * $vdd}]
            set high [expr {0.8 * $vdd}]
            if {[dict get $measure edge] eq "rise"} {
                return [list "trig $out val=$low rise=1 td=$at targ $out val=$high rise=1 td=$at"]
            }
            return [list "trig $out val=$high fall=1 td=$at targ $out val=$low fall=1 td=$at"]
        }
        energy {
            return [list "integ $supply from=[seconds [dict get $measure from]] to=[seconds [dict get $measure to]]"]
        }
        pin {
            set window "from=[seconds [dict get $measure from]] to=[seconds [dict get $measure to]]"
            set source "i(v[node $cell $copy [dict get $measure pin]])"
            return [list "integ $supply $window" "integ $source $window"]
        }
        level {
            return [list "find $out at=[seconds [dict get $measure at]]"]
        }
        peak {
            return [list "max $out from=[seconds [dict get $measure from]] to=[seconds [dict get $measure to]]"]
        }
        final {
            set at [seconds [dict get $measure at]]
            return [list "find $out at=$at" "find v(x[node $cell $copy].dyn) at=$at"]
        }
        kept {
            set low [expr {0.1 * $vdd}]
            return [list "when $out=$low fall=1 td=[seconds [dict get $measure from]]"]
        }
        margin {
            set low [expr {0.1 * $vdd}]
            set at [seconds [dict get $measure to]]
            return [list "when $out=$low fall=1 td=[seconds [dict get $measure from]]" \
                "find $out at=$at" "find v(x[node $cell $copy].dyn) at=$at"]
        }
    }
    error "char: unknown measure type [dict get $measure type]"
}

# Answers the lines of a measure's second round from the values of its
# first: the peak of X after it has fallen below 10% of VDD, and dyn at
# the end.
proc char::FollowLines {cell copy measure values vdd} {
    set type [dict get $measure type]
    if {$type ni {kept margin} || [lindex $values 0] eq ""} {
        return {}
    }
    set from [lindex $values 0]
    set to [seconds [dict get $measure to]]
    if {![string is double -strict $from] || $from >= $to} {
        return {}
    }
    if {$type eq "margin"} {
        return [list "max v([node $cell $copy x]) from=$from to=$to"]
    }
    return [list "max v([node $cell $copy x]) from=$from to=$to" "find v(x[node $cell $copy].dyn) at=$to"]
}

# Answers the share of VDD by which a kept evaluate clears its limits,
# from the first fall of X below 10% of VDD, X and dyn at the end, and the
# peak of X after that fall.  Where X has not fallen by the end it is the
# lesser of its distance above 10% of VDD, negated, and dyn's margin.
proc char::kept_margin {fell output dyn peak to vdd} {
    variable verdict_margin
    foreach value [list $output $dyn] {
        if {![string is double -strict $value]} {
            error "char: a level '$value' of a margin measure is not a number"
        }
    }
    set high [expr {$dyn / $vdd - 0.9 - $verdict_margin}]
    if {$fell eq "" || $fell >= $to * 1e-9} {
        return [expr {min(0.1 - $output / $vdd, $high)}]
    }
    if {![string is double -strict $peak]} {
        error "char: the peak '$peak' of a margin measure is not a number"
    }
    return [expr {min(0.25 - $verdict_margin - $peak / $vdd, $high)}]
}

# measured figures of one copy
#
# Answers a dict: per arc its delay, slew and supply energy, per pin and
# edge its supply energy and charge, the levels that failed, and the
# measures that failed.

proc char::figures {timeline values vdd} {
    variable verdict_margin
    set margin [expr {$verdict_margin * $vdd}]
    set figures [dict create failed {} unsettled {}]
    foreach measure [dict get $timeline measures] value $values {
        set type [dict get $measure type]
        if {$type eq "kept"} {
            set fell [lindex $value 0]
            if {$fell eq "" || ([string is double -strict $fell] && $fell >= [dict get $measure to] * 1e-9)} {
                dict set figures checks [dict get $measure slot] [dict get $measure kind] 0
                continue
            }
            if {[llength $value] != 3 || "" in $value} {
                dict lappend figures failed "$type [dict remove $measure type]"
                continue
            }
            lassign $value fell peak dyn
            dict set figures checks [dict get $measure slot] [dict get $measure kind] \
                [expr {$peak < $vdd / 4.0 - $margin && $dyn > 0.9 * $vdd + $margin}]
            continue
        }
        if {$type eq "margin"} {
            lassign $value fell output dyn peak
            if {$output eq "" || $dyn eq "" || ($fell ne "" && $fell < [dict get $measure to] * 1e-9 && $peak eq "")} {
                dict lappend figures failed "$type [dict remove $measure type]"
                continue
            }
            dict set figures margins [dict get $measure slot] [dict get $measure kind] \
                [kept_margin $fell $output $dyn $peak [dict get $measure to] $vdd]
            continue
        }
        if {"" in $value} {
            dict lappend figures failed "$type [dict remove $measure type]"
            continue
        }
        switch -- $type {
            delay - slew {
                dict set figures arcs [dict get $measure arc] $type [expr {[lindex $value 0] * 1e9}]
            }
            energy {
                dict set figures arcs [dict get $measure arc] energy [expr {-[lindex $value 0] * $vdd * 1e12}]
                dict set figures arcs [dict get $measure arc] duration [expr {[dict get $measure to] - [dict get $measure from]}]
            }
            pin {
                lassign $value supply source
                set edge [dict get $measure edge]
                set charge [expr {$edge eq "rise" ? -$source : $source}]
                dict set figures pins [dict get $measure pin] $edge [dict create \
                    energy [expr {-$supply * $vdd * 1e12}] \
                    capacitance [expr {$charge / $vdd * 1e12}] \
                    duration [expr {[dict get $measure to] - [dict get $measure from]}]]
            }
            level {
                set level [lindex $value 0]
                set want [dict get $measure level]
                set within [expr {[dict exists $measure within] ? [dict get $measure within] : 0.1}]
                if {($want && $level < (1.0 - $within) * $vdd) || (!$want && $level > $within * $vdd)} {
                    dict lappend figures unsettled "[dict get $measure arc] at [format %.3f [dict get $measure at]] ns: [format %.3f $level] V"
                }
            }
            peak {
                dict set figures peaks [dict get $measure slot] [lindex $value 0]
            }
            final {
                lassign $value output dyn
                dict set figures checks [dict get $measure slot] [dict get $measure kind] \
                    [expr {$output > 0.5 * $vdd + $margin && $dyn < 0.1 * $vdd - $margin}]
            }
        }
    }
    return $figures
}

# leakage
#
# A DC operating point per state, in nW.  The deck's nodesets start dyn
# high, so that a cell evaluating false holds its precharged state as it
# does after a precharge; a state whose dyn must be low still converges
# there.

proc char::leakage {sessionName layout vdd states} {
    upvar $sessionName session
    set commands {}
    dict for {cell copies} $layout {
        lassign $copies count pins
        set cellStates [expr {[dict exists $states $cell] ? [dict get $states $cell] : {}}]
        for {set copy 0} {$copy < $count} {incr copy} {
            set state [lindex $cellStates $copy]
            foreach pin $pins {
                set level [expr {[dict exists $state $pin] ? [dict get $state $pin] * $vdd : 0}]
                lappend commands "alter @v[node $cell $copy $pin]\[pwl\] = \[ 0 $level 1e-9 $level \]"
            }
        }
    }
    set reply [send session [join $commands \n]]
    check_reply $reply "setting the leakage states"
    set reply [send session op]
    check_reply $reply "solving the leakage states"
    set commands {}
    set count 0
    dict for {cell cellStates} $states {
        for {set copy 0} {$copy < [llength $cellStates]} {incr copy} {
            set id m[incr count]
            lappend commands "let $id = i(v[node $cell $copy vdd])" "print $id"
        }
    }
    set found [measures [send session [join $commands \n]]]
    set powers {}
    set count 0
    dict for {cell cellStates} $states {
        set values {}
        foreach state $cellStates {
            set id m[incr count]
            if {![dict exists $found $id]} {
                error "char: no supply current of cell $cell in leakage state [when $state]"
            }
            lappend values [expr {-[dict get $found $id] * $vdd * 1e9}]
        }
        dict set powers $cell $values
    }
    return $powers
}

# Answers the index of the largest value, the first of equals.
proc char::slowest {values} {
    if {[llength $values] == 0} {
        error "char: no value to pick the slowest from"
    }
    set best 0
    for {set index 0} {$index < [llength $values]} {incr index} {
        if {![string is double -strict [lindex $values $index]]} {
            error "char: '[lindex $values $index]' is not a delay"
        }
        if {[lindex $values $index] > [lindex $values $best]} {
            set best $index
        }
    }
    return $best
}

# table rounds
#
# Each point of an arc's tables takes the slowest of the arc's side
# states there, since the slowest state at one slew need not be the
# slowest at another.  Round r runs candidate r of each arc with more than
# r candidates, so that every candidate runs once at every slew and load.

proc char::table_rounds {plans} {
    set rounds 1
    foreach plan $plans {
        foreach arc [dict get $plan arcs] {
            set rounds [expr {max($rounds, [llength [dict get $arc sides]])}]
        }
    }
    return $rounds
}

# Answers the arcs that a round measures, every arc in the first round and
# after it those with a candidate of the round's number.
proc char::round_arcs {plan round} {
    set measured {}
    set arcs [dict get $plan arcs]
    for {set arc 0} {$arc < [llength $arcs]} {incr arc} {
        if {[llength [dict get [lindex $arcs $arc] sides]] > $round} {
            lappend measured $arc
        }
    }
    return $measured
}

# Answers the side state of each arc in a round, candidate round where
# the arc has one and the first otherwise.
proc char::round_sides {plan round} {
    set sides {}
    set arcs [dict get $plan arcs]
    for {set arc 0} {$arc < [llength $arcs]} {incr arc} {
        set candidates [dict get [lindex $arcs $arc] sides]
        if {[llength $candidates] == 0} {
            error "char: arc $arc of [dict get $plan name] has no side state"
        }
        dict set sides $arc [lindex $candidates [expr {$round < [llength $candidates] ? $round : 0}]]
    }
    return $sides
}

# The first round runs every data slot and the quiet slots.  A later
# round runs the data slots up to the last data arc that it measures in
# any cell, and no quiet slot.
proc char::round_slots {plans round pins} {
    if {$round == 0} {
        return $pins
    }
    set slots 0
    foreach plan $plans {
        foreach arc [round_arcs $plan $round] {
            if {$arc >= 2} {
                set slots [expr {max($slots, $arc - 1)}]
            }
        }
    }
    return $slots
}

# Answers the figures of each job of the first round, each delay, slew
# and energy of an arc the greatest over the rounds that measure it, and
# by cell and arc the delay of each candidate at the lightest load.
# rounds holds each round's figures, the jobs of a later round being
# those of the cells that it measures.
proc char::slowest_round {plans rounds} {
    set merged [lindex $rounds 0]
    set candidates {}
    for {set round 0} {$round < [llength $rounds]} {incr round} {
        set run [lindex $rounds $round]
        set job 0
        set position 0
        foreach plan $plans {
            set name [dict get $plan name]
            set measured [round_arcs $plan $round]
            set count [llength [dict get $plan loads]]
            if {$round > 0 && [llength $measured] == 0} {
                incr position $count
                continue
            }
            for {set copy 0} {$copy < $count} {incr copy} {
                if {$job >= [llength $run]} {
                    error "char: round $round ran [llength $run] jobs, fewer than its cells' loads"
                }
                set figures [lindex $run $job]
                set kept [lindex $merged $position]
                foreach arc $measured {
                    if {![dict exists $figures arcs $arc]} {
                        error "char: round $round has no figures of arc $arc of $name"
                    }
                    set other [dict get $figures arcs $arc]
                    foreach key {delay slew energy} {
                        if {![string is double -strict [dict get $other $key]]} {
                            error "char: round $round gives $key '[dict get $other $key]' for arc $arc of $name"
                        }
                        if {[dict get $other $key] > [dict get $kept arcs $arc $key]} {
                            dict set kept arcs $arc $key [dict get $other $key]
                        }
                    }
                    if {$copy == 0 && [llength [dict get [lindex [dict get $plan arcs] $arc] sides]] > 1} {
                        set delays {}
                        if {[dict exists $candidates $name $arc]} {
                            set delays [dict get $candidates $name $arc]
                        }
                        dict set candidates $name $arc [linsert $delays end [dict get $other delay]]
                    }
                }
                lset merged $position $kept
                incr job
                incr position
            }
        }
        if {$job != [llength $run]} {
            error "char: round $round ran [llength $run] jobs, not the $job of its cells' loads"
        }
    }
    return [dict create figures $merged candidates $candidates]
}

# Runs every round of the tables at one slew from each history, and
# answers the figures and candidate delays of slowest_round.
proc char::table_slew {sessionName layout vdd plans slew pins window} {
    upvar $sessionName session
    set rounds [table_rounds $plans]
    set started [clock milliseconds]
    set runs {}
    for {set round 0} {$round < $rounds} {incr round} {
        set histories {}
        foreach history [histories $plans] {
            lappend histories [settled_run session $layout $vdd [list ::char::TableJobs $plans $slew [round_slots $plans $round $pins] $round $history] $window "round $round of the tables at slew $slew ns from the $history history"]
        }
        lappend runs [slowest_history $histories]
    }
    puts [dict get $session log] "# $rounds table rounds at slew $slew ns: [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]] s"
    return [slowest_round $plans $runs]
}

# The histories that the evaluate arcs run from, both where a domino cell
# is among the plans.
proc char::histories {plans} {
    foreach plan $plans {
        if {[dict get $plan kind] eq "domino"} {
            return {late low}
        }
    }
    return {late}
}

# Answers the figures of each job from the runs of the histories, each
# delay, slew and energy of an arc the greatest of the runs, and the
# rest from the first run.
proc char::slowest_history {runs} {
    set merged {}
    set first [lindex $runs 0]
    for {set job 0} {$job < [llength $first]} {incr job} {
        set figures [lindex $first $job]
        foreach run [lrange $runs 1 end] {
            if {[llength $run] != [llength $first]} {
                error "char: a history ran [llength $run] jobs, not [llength $first]"
            }
            set other [lindex $run $job]
            dict for {arc measured} [dict get $figures arcs] {
                if {![dict exists $other arcs $arc]} {
                    error "char: a history has no figures of arc $arc"
                }
                foreach key {delay slew energy} {
                    set value [dict get $other arcs $arc $key]
                    if {$value > [dict get $measured $key]} {
                        dict set measured $key $value
                    }
                }
                dict set figures arcs $arc $measured
            }
        }
        lappend merged $figures
    }
    return $merged
}

# Answers the side state of each arc, its only candidate or the one of
# the largest delay, from the delays of the fastest slew and the lightest
# load, where the cell's own delay dominates.  The pulse search takes its
# enabling evaluate from it.  A tie goes to the first, so a shorter list
# that keeps the order of a longer one resolves it the same way.
proc char::pick_sides {arcs delays} {
    set chosen {}
    for {set arc 0} {$arc < [llength $arcs]} {incr arc} {
        set sides [dict get [lindex $arcs $arc] sides]
        if {[llength $sides] == 0} {
            error "char: arc $arc has no side state"
        }
        if {[llength $sides] == 1} {
            dict set chosen $arc [lindex $sides 0]
            continue
        }
        if {![dict exists $delays $arc]} {
            error "char: arc $arc has no pick delays for its [llength $sides] side states"
        }
        set values [dict get $delays $arc]
        if {[llength $values] != [llength $sides]} {
            error "char: arc $arc has [llength $values] pick delays for [llength $sides] side states"
        }
        dict set chosen $arc [lindex $sides [slowest $values]]
    }
    return $chosen
}

# Runs one transient of timelines built by a command prefix, which is
# called with the window and answers the jobs.  When a measure fails or an
# output has not settled, the window doubles, at most retries times.
proc char::settled_run {sessionName layout vdd build window what} {
    upvar $sessionName session
    variable retries
    for {set attempt 0} {$attempt <= $retries} {incr attempt} {
        set jobs [{*}$build $window]
        set results [transient session $layout $vdd $jobs]
        set problems {}
        set all {}
        foreach job $jobs values $results {
            set figures [figures [dict get $job timeline] $values $vdd]
            foreach key {failed unsettled} {
                foreach problem [dict get $figures $key] {
                    lappend problems "[dict get $job name] copy [dict get $job copy]: $key $problem"
                }
            }
            lappend all $figures
        }
        if {[llength $problems] == 0} {
            return $all
        }
        set window [expr {2.0 * $window}]
    }
    error "char: $what did not settle after $retries longer windows:\n  [join [lrange $problems 0 9] "\n  "]"
}

# pulse-width search
#
# Each step tries count widths inside the bracket at once, and the bracket
# narrows to the two neighbours where the verdict turns from wrong to
# right.  The first step includes the upper end itself, which must be
# right.

proc char::search_widths {low high count first} {
    set widths {}
    set parts [expr {$first ? $count : $count + 1}]
    for {set index 1} {$index < $parts} {incr index} {
        lappend widths [expr {$low + ($high - $low) * $index / double($parts)}]
    }
    if {$first} {
        lappend widths $high
    }
    return $widths
}

proc char::search_step {low high widths verdicts first {what width}} {
    set turn -1
    for {set index 0} {$index < [llength $verdicts]} {incr index} {
        set verdict [lindex $verdicts $index]
        if {$verdict ni {0 1}} {
            error "char: undecided verdict '$verdict' at $what [lindex $widths $index] ns"
        }
        if {$verdict && $turn < 0} {
            set turn $index
        } elseif {!$verdict && $turn >= 0} {
            error "char: the verdict is wrong at [lindex $widths $index] ns after right at [lindex $widths $turn] ns, so the $what has no single minimum"
        }
    }
    if {$turn < 0} {
        if {$first} {
            error "char: no $what up to [lindex $widths end] ns gives a right evaluate"
        }
        return [list [lindex $widths end] $high]
    }
    if {$turn > 0} {
        set low [lindex $widths [expr {$turn - 1}]]
    }
    return [list $low [lindex $widths $turn]]
}

# Answers the least right width that the search finds, for a judge command
# that answers a verdict for each of a list of widths.
proc char::pulse_search {judge low high count steps} {
    for {set step 0} {$step < $steps} {incr step} {
        set first [expr {$step == 0}]
        set widths [search_widths $low $high $count $first]
        lassign [search_step $low $high $widths [{*}$judge $widths] $first] low high
    }
    return $high
}

# Liberty rounding of every time: the simulated value plus 1 ps, rounded
# up to a whole picosecond (design review DR-6).  The small allowance
# keeps a value that is already whole from moving up by a float's error.
proc char::liberty_time {ns} {
    if {![string is double -strict $ns]} {
        error "char: '$ns' is not a time"
    }
    return [expr {ceil($ns * 1000.0 + 1.0 - 1e-6) / 1000.0}]
}

# one corner

# Writes one corner's deck with every copy of every cell into folder and
# answers its session, with the layout and the copy counts that the jobs
# of its transients name.
proc char::open_corner {corner plans folder extracted} {
    variable copies
    file mkdir $folder
    set counts {}
    set layout {}
    set index 0
    foreach plan $plans {
        dict set counts [dict get $plan name] $copies
        dict set layout $index [list $copies [dict get $plan pins]]
        incr index
    }

    set channel [open [file join $folder .spiceinit] w]
    foreach line [split [string trim $::char::spiceinit] \n] {
        puts $channel [string trim $line]
    }
    close $channel
    set deck [file join $folder characterise.sp]
    write_deck $deck $corner $plans $counts $extracted
    set session [open_session $deck $folder [file join $folder ngspice.log]]
    return [dict create session $session layout $layout counts $counts]
}

proc char::run_corner {corner plans folder extracted} {
    variable slews
    variable first_window
    variable pulse_slews
    variable pulse_steps
    variable pulse_longest
    variable setup_steps
    variable drop_rounds
    set vdd [dict get $corner vdd]
    set opened [open_corner $corner $plans $folder $extracted]
    set session [dict get $opened session]
    set layout [dict get $opened layout]
    set counts [dict get $opened counts]

    set window $first_window
    set pins 0
    foreach plan $plans {
        set pins [expr {max($pins, [llength [dict get $plan inputs]])}]
    }
    set results [dict create corner $corner cells {}]

    # leakage states, each copy holding one
    set states {}
    set index 0
    foreach plan $plans {
        dict set states $index [leakage_states $plan]
        incr index
    }
    set powers [leakage session $layout $vdd $states]
    set index 0
    foreach plan $plans {
        foreach state [dict get $states $index] power [dict get $powers $index] {
            dict set results cells [dict get $plan name] leakage [when $state] $power
        }
        incr index
    }
    foreach plan $plans {
        set name [dict get $plan name]
        set values [dict values [dict get $results cells $name leakage]]
        dict set results cells $name leakage_mean [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
    }

    # tables, slowest slew first, each window sized from the slower slew
    for {set slewIndex [expr {[llength $slews] - 1}]} {$slewIndex >= 0} {incr slewIndex -1} {
        set slew [lindex $slews $slewIndex]
        set slowest [table_slew session $layout $vdd $plans $slew $pins $window]
        set all [dict get $slowest figures]
        if {$slewIndex == 0} {
            foreach plan $plans {
                set name [dict get $plan name]
                set measured {}
                if {[dict exists $slowest candidates $name]} {
                    set measured [dict get $slowest candidates $name]
                }
                dict set results cells $name sides [pick_sides [dict get $plan arcs] $measured]
            }
        }
        set window 0.0
        set position 0
        set index 0
        foreach plan $plans {
            set name [dict get $plan name]
            set arcs [dict get $plan arcs]
            for {set copy 0} {$copy < [llength [dict get $plan loads]]} {incr copy} {
                set figures [lindex $all $position]
                incr position
                set load [lindex [dict get $plan loads] $copy]
                for {set arc 0} {$arc < [llength $arcs]} {incr arc} {
                    set measured [dict get $figures arcs $arc]
                    set energy [InternalEnergy [dict get $measured energy] [dict get [lindex $arcs $arc] edge] \
                        [dict get [lindex $arcs $arc] role] $load $vdd [dict get $results cells $name leakage_mean] [dict get $measured duration]]
                    foreach key {delay slew} {
                        dict set results cells $name tables $arc $key $slewIndex $copy [dict get $measured $key]
                    }
                    dict set results cells $name tables $arc energy $slewIndex $copy $energy
                    set window [expr {max($window, 1.5 * ([dict get $measured delay] + [dict get $measured slew] / 0.6) + 0.2)}]
                }
                if {$copy == 0 && [dict exists $figures pins]} {
                    dict for {pin edges} [dict get $figures pins] {
                        dict for {edge figure} $edges {
                            set energy [expr {[dict get $figure energy] - [dict get $results cells $name leakage_mean] * [dict get $figure duration] * 1e-6}]
                            dict set results cells $name pins $pin $edge energy $slewIndex $energy
                            dict set results cells $name pins $pin $edge capacitance $slewIndex [dict get $figure capacitance]
                        }
                    }
                }
            }
            incr index
        }
    }

    # setup of each falling data pin, every side state and slew pair side
    # by side in each copy
    set brackets {}
    set index 0
    foreach plan $plans {
        if {[dict get $plan kind] eq "domino"} {
            dict for {pin sides} [dict get $plan setups] {
                for {set side 0} {$side < [llength $sides]} {incr side} {
                    foreach data_slew $pulse_slews {
                        foreach clock_slew $pulse_slews {
                            dict set brackets [list $index $pin $side $data_slew $clock_slew] [setup_bracket $data_slew $clock_slew]
                        }
                    }
                }
            }
        }
        incr index
    }
    # Try a lead of 0 first, the points spread over the copies.  A point
    # right at 0 is written as 0 and searched no further.  The others try
    # the top of their bracket, which must be right, and then search.
    set zero [dict map {key bracket} $brackets {list 0.0}]
    set found {}
    set searched {}
    dict for {key verdicts} [setup_trials session $layout $vdd $plans $zero "the setup at a lead of 0"] {
        if {[lindex $verdicts 0]} {
            dict set found $key 0.0
        } else {
            dict set searched $key [dict get $brackets $key]
        }
    }
    if {[dict size $searched] > 0} {
        set top [dict map {key bracket} $searched {lrange $bracket 1 1}]
        dict for {key verdicts} [setup_trials session $layout $vdd $plans $top "the setup at the top of its bracket"] {
            if {![lindex $verdicts 0]} {
                error "char: [dict get [lindex $plans [lindex $key 0]] name], [lrange $key 1 end]: no lead up to [lindex [dict get $brackets $key] 1] ns gives a right evaluate"
            }
        }
    }
    for {set step 0} {$step < $setup_steps && [dict size $searched] > 0} {incr step} {
        set all [settled_run session $layout $vdd [list ::char::SetupJobs $plans [CopyTrials $searched 0]] $window "the setup search"]
        set judged [search_round $plans $searched $all 0 [list ::char::SetupVerdict $vdd] lead]
        set searched [dict get $judged brackets]
    }
    dict for {key bracket} $searched {
        dict set found $key [lindex $bracket 1]
    }
    dict for {key list} [pin_leads $plans $found] {
        lassign $key index pin data_slew clock_slew
        set name [dict get [lindex $plans $index] name]
        set values [lmap entry $list {lindex $entry 0}]
        set side [setup_pick $values]
        set row [lsearch -exact -real $pulse_slews $data_slew]
        set column [lsearch -exact -real $pulse_slews $clock_slew]
        dict set results cells $name setup $pin $row $column [lindex $values $side]
        dict set results cells $name setup_side $pin $row $column [lindex $list $side 1]
    }

    # minimum precharge pulse width of each domino cell, the three slews
    # side by side in each copy, after the setups that its late falls take
    set brackets {}
    set index 0
    foreach plan $plans {
        if {[dict get $plan kind] eq "domino"} {
            foreach slew $pulse_slews {
                if {[lsearch -exact -real $slews $slew] < 0} {
                    error "char: pulse slew $slew ns is not a point of the slew index"
                }
                dict set brackets [list $index $slew] [list 0.0 $pulse_longest]
            }
        }
        incr index
    }
    lassign [width_search session $layout $vdd $plans $results $brackets {} $window] widths wrong

    # the dropped evaluates, swept at the width until every one is right
    set open [dict keys $widths]
    for {set round 0} {[llength $open] > 0} {incr round} {
        set probes {}
        foreach key $open {
            dict set probes $key [drop_grid [lindex $plans [lindex $key 0]] $results $key [dict get $widths $key]]
        }
        set margins [drop_margins session $layout $vdd $plans $results $widths $probes $window]
        set probes [dict map {key list} $margins {drop_around [lindex $plans [lindex $key 0]] $results $key [dict get $widths $key] $list}]
        set margins [merge_margins $margins [drop_margins session $layout $vdd $plans $results $widths $probes $window]]
        set candidates [dict filter [dict map {key list} $margins {drop_wrong $list}] script {key list} {llength $list}]
        if {[dict size $candidates] == 0} break
        if {$round + 1 >= $drop_rounds} {
            set lines [lmap {key list} $candidates {format "%s at CLK slew %s ns: stack %s, %s ns" \
                [dict get [lindex $plans [lindex $key 0]] name] [lindex $key 1] {*}[lrange [lindex $list 0] 0 1]}]
            error "char: dropped evaluates are still wrong at the width after $drop_rounds sweeps: [join $lines {; }]"
        }
        set brackets [dict map {key list} $candidates {list [dict get $widths $key] $pulse_longest}]
        lassign [width_search session $layout $vdd $plans $results $brackets $candidates $window] found more
        set widths [dict merge $widths $found]
        set wrong [dict merge $wrong $more]
        set open [dict keys $candidates]
    }
    dict for {key width} $widths {
        lassign $key index slew
        set name [dict get [lindex $plans $index] name]
        dict set results cells $name pulse [lsearch -exact -real $slews $slew] $width
        if {[dict exists $wrong $key]} {
            dict set results cells $name pulse_wrong [lsearch -exact -real $slews $slew] [dict get $wrong $key]
        }
    }

    close_session session
    return $results
}

# Runs the steps of the width search over brackets, keyed by {cell
# slew}, and answers the widths found and the evaluates wrong at the last
# wrong trial.  Each CLK slew runs in a transient of its own, which keeps
# each waveform within the line that ngspice reads.  drops holds by key
# the {stack delay} pairs of the only evaluates to run, the dropped ones
# that a sweep found wrong, or is empty for every other evaluate.
proc char::width_search {sessionName layout vdd plans results brackets drops window} {
    upvar $sessionName session
    variable pulse_steps
    variable pulse_slews
    set wrong {}
    for {set step 0} {$step < $pulse_steps && [dict size $brackets] > 0} {incr step} {
        set first [expr {$step == 0}]
        set narrowed {}
        foreach slew $pulse_slews {
            set part [dict filter $brackets script {key bracket} {expr {[lindex $key 1] == $slew}}]
            if {[dict size $part] == 0} continue
            set all [settled_run session $layout $vdd [list ::char::PulseJobs $plans $results $part $first $drops] $window "the pulse search"]
            set judged [search_round $plans $part $all $first [list ::char::PulseVerdict $pulse_slews] width]
            set narrowed [dict merge $narrowed [dict get $judged brackets]]
            set wrong [dict merge $wrong [dict get $judged wrong]]
        }
        set brackets $narrowed
    }
    return [list [dict map {key bracket} $brackets {lindex $bracket 1}] $wrong]
}

# Answers the latest delay after CLK's 50% fall that changes a dropped
# evaluate at a width, the one at which every input falls at its setup
# with the fastest data slew.
proc char::drop_last {plan results key width} {
    variable pulse_slews
    set column [lsearch -exact -real $pulse_slews [lindex $key 1]]
    set setups [dict get $results cells [dict get $plan name] setup]
    set least ""
    foreach pin [dict get $plan inputs] {
        if {![dict exists $setups $pin 0 $column]} {
            error "char: no setup of $pin at data slew [lindex $pulse_slews 0] ns and CLK slew [lindex $key 1] ns for the dropped evaluate"
        }
        set setup [setup_value [dict get $setups $pin 0 $column]]
        if {$least eq "" || $setup < $least} {
            set least $setup
        }
    }
    return [expr {$width - $least}]
}

# Answers the {stack delay} pairs of the first sweep: each stack that
# raises an input, numbered from 0 in the plan's order, at every multiple
# of drop_step before the last delay and at the last delay.
proc char::drop_grid {plan results key width} {
    variable drop_step
    set last [drop_last $plan $results $key $width]
    set pairs {}
    set number -1
    foreach stack [dict get $plan stacks] {
        incr number
        if {[lsearch -exact [dict values $stack] 1] < 0} continue
        for {set count 1} {$count * $drop_step < $last - 1e-9} {incr count} {
            lappend pairs [list $number [format %.4f [expr {$count * $drop_step}]]]
        }
        if {$last > 0} {
            lappend pairs [list $number [format %.4f $last]]
        }
    }
    return $pairs
}

# Answers the {stack delay} pairs drop_fine apart around the drop_finer
# least margins of a sweep, up to the neighbours drop_step away, that the
# sweep has not run.
proc char::drop_around {plan results key width margins} {
    variable drop_step
    variable drop_fine
    variable drop_finer
    set last [drop_last $plan $results $key $width]
    set done {}
    foreach entry $margins {
        dict set done [lindex $entry 0],[format %.4f [lindex $entry 1]] 1
    }
    set pairs {}
    set reach [expr {int(round($drop_step / $drop_fine)) - 1}]
    foreach entry [lrange [lsort -real -index 2 $margins] 0 [expr {$drop_finer - 1}]] {
        lassign $entry stack delay
        for {set count -$reach} {$count <= $reach} {incr count} {
            set at [format %.4f [expr {$delay + $count * $drop_fine}]]
            if {$at <= 0 || $at > $last + 1e-9 || [dict exists $done $stack,$at]} continue
            dict set done $stack,$at 1
            lappend pairs [list $stack $at]
        }
    }
    return $pairs
}

# Answers by key the {stack delay margin} entries of both sweeps.
proc char::merge_margins {first second} {
    dict for {key list} $second {
        dict lappend first $key {*}$list
    }
    return $first
}

# Answers the entries whose margin is not above 0, the least first, at
# most drop_worst of them.
proc char::drop_wrong {margins} {
    variable drop_worst
    set wrong [lsort -real -index 2 [lmap entry $margins {
        if {[lindex $entry 2] > 0} continue
        set entry
    }]]
    return [lrange $wrong 0 [expr {$drop_worst - 1}]]
}

# Runs the dropped evaluates of probes, by key the {stack delay} pairs to
# try at the key's width, and answers by key a {stack delay margin} entry
# for each.  The pairs of a cell are dealt over its copies, at most
# drop_slots to a copy in each transient.
proc char::drop_margins {sessionName layout vdd plans results widths probes window} {
    upvar $sessionName session
    variable copies
    variable pulse_slews
    variable drop_slots
    set found {}
    foreach slew $pulse_slews {
        set dealt {}
        set most 0
        dict for {key pairs} $probes {
            if {[lindex $key 1] != $slew} continue
            set number 0
            foreach pair $pairs {
                set place [lindex $key 0],[expr {$number % $copies}]
                dict lappend dealt $place [list $key {*}$pair]
                set most [expr {max($most, [llength [dict get $dealt $place]])}]
                incr number
            }
        }
        for {set start 0} {$start < $most} {incr start $drop_slots} {
            set chunk {}
            dict for {place list} $dealt {
                set part [lrange $list $start [expr {$start + $drop_slots - 1}]]
                if {[llength $part] > 0} {
                    dict set chunk $place $part
                }
            }
            set all [settled_run session $layout $vdd [list ::char::SweepJobs $plans $results $widths $chunk] $window "the sweep of the dropped evaluates"]
            if {[llength $all] != [dict size $chunk]} {
                error "char: the sweep has [llength $all] results for [dict size $chunk] copies"
            }
            foreach figures $all {place list} $chunk {
                set number 0
                foreach probe $list {
                    set kind p[incr number]
                    if {![dict exists $figures margins 0 $kind]} {
                        error "char: no margin of the dropped evaluate $kind of [lindex $probe 0]"
                    }
                    lassign $probe key stack delay
                    dict lappend found $key [list $stack $delay [dict get $figures margins 0 $kind]]
                }
            }
        }
    }
    return $found
}

# chunk holds by {cell,copy} the {key stack delay} probes of one copy,
# each a dropped evaluate at the key's width that measures its margin.
proc char::SweepJobs {plans results widths chunk window} {
    set jobs {}
    dict for {place list} $chunk {
        lassign [split $place ,] index copy
        set plan [lindex $plans $index]
        set key [lindex $list 0 0]
        set width [dict get $widths $key]
        set number 0
        set evaluates [lmap probe $list {
            lassign $probe key stack delay
            dict create kind p[incr number] vector [lindex [dict get $plan stacks] $stack] drop $delay margin 1
        }]
        set trial [dict create slew [lindex $key 1] width $width longest $width]
        lappend jobs [dict create name [dict get $plan name] cell $index copy $copy load [lindex [dict get $plan loads] end] \
            timeline [pulse_timeline $plan [list $trial] $evaluates [dict get $results cells [dict get $plan name] setup]]]
    }
    return $jobs
}

proc char::Fixed {jobs window} {
    return $jobs
}

proc char::Timeline_of {plan slew window sides pins {quiet 1} {history late}} {
    if {[dict get $plan kind] eq "buffer"} {
        return [buffer_timeline $plan $slew $window $sides $pins]
    }
    return [domino_timeline $plan $slew $window $sides $pins $quiet $history]
}

# A later round holds quiet the copies of cells that it does not measure.
proc char::TableJobs {plans slew pins round history window} {
    set jobs {}
    set index 0
    foreach plan $plans {
        if {$round > 0 && [llength [round_arcs $plan $round]] == 0} {
            incr index
            continue
        }
        set name [dict get $plan name]
        set sides [round_sides $plan $round]
        set copy 0
        foreach load [dict get $plan loads] {
            lappend jobs [dict create name $name cell $index copy $copy load $load \
                timeline [Timeline_of $plan $slew $window $sides $pins [expr {$round == 0}] $history]]
            incr copy
        }
        incr index
    }
    return $jobs
}

# Answers the trials of each copy of each cell, in the order of the
# bracket keys, the copy taking the trial of its own number in each.
proc char::CopyTrials {brackets first} {
    variable copies
    set trials {}
    dict for {key bracket} $brackets {
        lassign $bracket low high
        set copy 0
        foreach value [search_widths $low $high $copies $first] {
            dict lappend trials [lindex $key 0],$copy [list $key $value]
            incr copy
        }
    }
    return $trials
}

# The enabling evaluate takes the slowest state of the CLK arc, and each
# stack of the cell follows with the inputs falling at CLK's fall.  Each
# setup side state then follows with the inputs that it drops falling at
# their setups.  A side state with every input high in precharge runs at
# each data slew.  Any other holds some input low in precharge for the
# charge sharing of the stack that it raises, and runs at the fastest
# data slew alone, whose fall leaves the pin high longest; the setup
# search has tried it at every data slew after a full precharge.  Where
# drops holds a cell's key, its dropped evaluates at those {stack delay}
# pairs run instead, the stacks numbered from 0.
proc char::PulseJobs {plans results brackets first drops window} {
    variable copies
    set trials [CopyTrials $brackets $first]
    set jobs {}
    set index 0
    foreach plan $plans {
        if {[dict get $plan kind] eq "domino" && [dict exists $trials $index,0]} {
            set name [dict get $plan name]
            set key [lindex [dict get $trials $index,0] 0 0]
            if {[dict exists $drops $key]} {
                set evaluates [lmap pair [dict get $drops $key] {
                    lassign $pair stack delay
                    dict create kind dropped[expr {$stack + 1}]_$delay vector [lindex [dict get $plan stacks] $stack] drop $delay
                }]
            } else {
                set evaluates [pulse_evaluates $plan $results]
            }
            set setups [dict get $results cells $name setup]
            for {set copy 0} {$copy < $copies} {incr copy} {
                set list [lmap trial [dict get $trials $index,$copy] {
                    set key [lindex $trial 0]
                    dict create slew [lindex $key 1] width [lindex $trial 1] \
                        longest [lindex [search_widths {*}[dict get $brackets $key] $copies $first] end]
                }]
                lappend jobs [dict create name $name cell $index copy $copy load [lindex [dict get $plan loads] end] \
                    timeline [pulse_timeline $plan $list $evaluates $setups]]
            }
        }
        incr index
    }
    return $jobs
}

proc char::pulse_evaluates {plan results} {
    variable pulse_slews
    set evaluates [list [dict create kind enabling vector [dict get $results cells [dict get $plan name] sides 0]]]
    set number 0
    foreach stack [dict get $plan stacks] {
        lappend evaluates [dict create kind stack[incr number] vector $stack]
    }
    dict for {pin sides} [dict get $plan setups] {
        set number 0
        foreach side $sides {
            incr number
            set rows 1
            if {[lsearch -exact [dict values [dict get $side before]] 0] < 0} {
                set rows [llength $pulse_slews]
            }
            for {set row 0} {$row < $rows} {incr row} {
                lappend evaluates [dict create kind late_${pin}_${number}_$row side $side row $row]
            }
        }
    }
    return $evaluates
}

# The setup runs at the lightest load, where X follows dyn most closely.
# trials holds by cell and copy a list of {key lead}; a copy without
# trials is held quiet.
proc char::SetupJobs {plans trials window} {
    variable copies
    set jobs {}
    set index 0
    foreach plan $plans {
        if {[dict get $plan kind] eq "domino"} {
            for {set copy 0} {$copy < $copies} {incr copy} {
                if {![dict exists $trials $index,$copy]} continue
                set list [lmap trial [dict get $trials $index,$copy] {
                    lassign [lindex $trial 0] cell pin side data_slew clock_slew
                    dict create pin $pin side [lindex [dict get $plan setups $pin] $side] \
                        data_slew $data_slew clock_slew $clock_slew lead [lindex $trial 1]
                }]
                lappend jobs [dict create name [dict get $plan name] cell $index copy $copy load [lindex [dict get $plan loads] 0] \
                    timeline [setup_timeline $plan $list]]
            }
        }
        incr index
    }
    return $jobs
}

# Answers the verdicts of one copy's slots and the kinds that were wrong.
proc char::PulseVerdict {slews figures slots} {
    set verdicts {}
    set kinds {}
    for {set slot 0} {$slot < $slots} {incr slot} {
        if {![dict exists $figures checks $slot]} {
            error "char: no verdict of the pulse trial in slot $slot"
        }
        set wrong {}
        dict for {kind right} [dict get $figures checks $slot] {
            if {!$right} {
                lappend wrong $kind
            }
        }
        lappend verdicts [expr {[llength $wrong] == 0}]
        lappend kinds $wrong
    }
    return [list $verdicts $kinds]
}

# X must stay below VDD/4 through the evaluate.
proc char::SetupVerdict {vdd figures slots} {
    variable verdict_margin
    set verdicts {}
    for {set slot 0} {$slot < $slots} {incr slot} {
        if {![dict exists $figures peaks $slot]} {
            error "char: no peak of X in setup slot $slot"
        }
        set peak [dict get $figures peaks $slot]
        if {![string is double -strict $peak]} {
            error "char: the peak of X in setup slot $slot is '$peak'"
        }
        lappend verdicts [expr {$peak < (0.25 - $verdict_margin) * $vdd}]
    }
    return [list $verdicts [lrepeat $slots {}]]
}

# Answers the trials of a list of leads for each key, dealt over the
# copies of each cell in turn, and where each trial stands as {copy slot}.
proc char::spread_leads {leads} {
    variable copies
    set trials {}
    set places {}
    set dealt {}
    dict for {key list} $leads {
        set index [lindex $key 0]
        set spots {}
        foreach lead $list {
            set number [expr {[dict exists $dealt $index] ? [dict get $dealt $index] : 0}]
            dict set dealt $index [expr {$number + 1}]
            set copy [expr {$number % $copies}]
            set slot [expr {$number / $copies}]
            dict lappend trials $index,$copy [list $key $lead]
            lappend spots [list $copy $slot]
        }
        dict set places $key $spots
    }
    return [dict create trials $trials places $places]
}

# Answers by key the verdicts of the spread trials, in the order of its
# leads.
proc char::spread_verdicts {plans spread all judge} {
    variable copies
    set trials [dict get $spread trials]
    set verdicts {}
    set position 0
    set index 0
    foreach plan $plans {
        for {set copy 0} {$copy < $copies} {incr copy} {
            if {[dict exists $trials $index,$copy]} {
                set count [llength [dict get $trials $index,$copy]]
                dict set verdicts $index,$copy [lindex [{*}$judge [lindex $all $position] $count] 0]
                incr position
            }
        }
        incr index
    }
    if {$position != [llength $all]} {
        error "char: the setup has [llength $all] results for $position copies"
    }
    set result {}
    dict for {key spots} [dict get $spread places] {
        set index [lindex $key 0]
        set list {}
        foreach spot $spots {
            lassign $spot copy slot
            lappend list [lindex [dict get $verdicts $index,$copy] $slot]
        }
        dict set result $key $list
    }
    return $result
}

# Runs setup trials at the given leads by key and answers their verdicts.
proc char::setup_trials {sessionName layout vdd plans leads what} {
    upvar $sessionName session
    if {[dict size $leads] == 0} {
        return {}
    }
    set spread [spread_leads $leads]
    set all [settled_run session $layout $vdd [list ::char::SetupJobs $plans [dict get $spread trials]] 0.0 $what]
    return [spread_verdicts $plans $spread $all [list ::char::SetupVerdict $vdd]]
}

# One step of searches that run side by side: each copy of a cell holds
# one trial of every bracket of that cell, in the order of the keys.
# Answers the narrowed brackets and, for each, the kinds that were wrong
# at the largest wrong trial.
proc char::search_round {plans brackets all first judge what} {
    variable copies
    set counts {}
    dict for {key bracket} $brackets {
        dict incr counts [lindex $key 0]
    }
    set verdicts {}
    set position 0
    set index 0
    foreach plan $plans {
        if {[dict exists $counts $index]} {
            for {set copy 0} {$copy < $copies} {incr copy} {
                dict set verdicts $index,$copy [{*}$judge [lindex $all $position] [dict get $counts $index]]
                incr position
            }
        }
        incr index
    }
    if {$position != [llength $all]} {
        error "char: the search has [llength $all] results for $position copies"
    }
    set narrowed {}
    set wrong {}
    set slots {}
    dict for {key bracket} $brackets {
        set index [lindex $key 0]
        set slot [expr {[dict exists $slots $index] ? [dict get $slots $index] : 0}]
        dict set slots $index [expr {$slot + 1}]
        lassign $bracket low high
        set values [search_widths $low $high $copies $first]
        set list {}
        set kinds {}
        for {set copy 0} {$copy < $copies} {incr copy} {
            lassign [dict get $verdicts $index,$copy] copyVerdicts copyKinds
            lappend list [lindex $copyVerdicts $slot]
            lappend kinds [lindex $copyKinds $slot]
        }
        set name [dict get [lindex $plans $index] name]
        if {[catch {search_step $low $high $values $list $first $what} result]} {
            error "char: $name, [lrange $key 1 end]: $result"
        }
        dict set narrowed $key $result
        for {set copy [expr {$copies - 1}]} {$copy >= 0} {incr copy -1} {
            if {![lindex $list $copy]} {
                dict set wrong $key [list [lindex $values $copy] [lindex $kinds $copy]]
                break
            }
        }
    }
    return [dict create brackets $narrowed wrong $wrong]
}

# Answers by {cell pin data_slew clock_slew} the {lead side} pairs that
# bind each pin, from the leads found by {cell pin side data_slew
# clock_slew}.  A side state binds every pin that it drops.
proc char::pin_leads {plans found} {
    set leads {}
    dict for {key lead} $found {
        lassign $key index pin side data_slew clock_slew
        set chosen [lindex [dict get [lindex $plans $index] setups $pin] $side]
        if {$chosen eq ""} {
            error "char: [dict get [lindex $plans $index] name] has no side state $side of $pin"
        }
        foreach dropped [falling $chosen] {
            dict lappend leads [list $index $dropped $data_slew $clock_slew] [list $lead $chosen]
        }
    }
    return $leads
}

# Answers the index of the side state that needs the longest lead, the
# first of equals.
proc char::setup_pick {leads} {
    if {[llength $leads] == 0} {
        error "char: no setup to pick the longest from"
    }
    set best 0
    for {set index 0} {$index < [llength $leads]} {incr index} {
        if {![string is double -strict [lindex $leads $index]]} {
            error "char: '[lindex $leads $index]' is not a setup"
        }
        if {[lindex $leads $index] > [lindex $leads $best]} {
            set best $index
        }
    }
    return $best
}

# Liberty value of a setup: rounded as every time, and never below 0,
# because inputs may only rise during evaluate.
proc char::setup_value {ns} {
    if {[string is double -strict $ns] && $ns <= 0} {
        return 0.0
    }
    return [liberty_time $ns]
}

# Energy of an arc less leakage, and less the load's C V^2 where the
# supply charges it on a rising output.
proc char::InternalEnergy {energy edge role load vdd leakage duration} {
    set energy [expr {$energy - $leakage * $duration * 1e-6}]
    if {$edge eq "rise"} {
        set energy [expr {$energy - $load * $vdd * $vdd}]
    }
    return $energy
}
