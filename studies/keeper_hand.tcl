namespace eval ::otkeep::keeper_hand {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # The predicted droop must lie within these shares of the bench's, 25%
    # either way on a log scale, so that a factor of 2 in either current
    # lands outside.
    variable band {0.8 1.25}

    # the sweep of dyn, in steps of this share of VDD
    variable step 0.0005

    proc fail {message} {
        error "keeper hand: $message"
    }
}

uplevel #0 [list source [file join $::otkeep::keeper_hand::root studies keeper_faults.tcl]]

namespace eval ::otkeep::keeper_hand {
    source [file join $root common text_files.tcl]
    source [file join $root common commit.tcl]
    source [file join $root common options.tcl]
}

# netlist

# Answers the cell's subcircuit under the name CELL_hand, with dyn as a
# port and the keeper's and the pull-down's connections to dyn moved to
# ports of their own, kdyn and pdyn, so that a source between each of them
# and dyn reads its current.  The precharge device, the inverter's gates
# and every capacitance stay on dyn.
proc ::otkeep::keeper_hand::split_dyn {text cell path} {
    set lines [split [string map {"\r" ""} [regsub -all {\n\+} $text " "]] \n]
    set first [lsearch -regexp -nocase $lines "^\\.subckt\\s+${cell}(\\s|\$)"]
    if {$first < 0} {
        fail "$path has no subcircuit $cell"
    }
    set last [lsearch -start $first -regexp -nocase $lines {^\.ends\M}]
    if {$last < 0} {
        fail "$path: the subcircuit $cell has no .ends"
    }
    set ports [lrange [regexp -inline -all {\S+} [lindex $lines $first]] 2 end]
    set body [lrange $lines [expr {$first + 1}] [expr {$last - 1}]]
    set found [dict create keeper 0 pulldown 0]
    set lines [list ".subckt ${cell}_hand [join $ports] dyn kdyn pdyn"]
    foreach line $body {
        set words [regexp -inline -all {\S+} $line]
        if {![string match -nocase x* [lindex $words 0]]} {
            lappend lines $line
            continue
        }
        if {[llength $words] < 6} {
            fail "$path: unreadable device line '$line'"
        }
        lassign $words name drain gate source bulk model
        if {"dyn" ni [list $drain $source]} {
            lappend lines $line
            continue
        }
        if {[string match *nfet* $model]} {
            set role pulldown
            set node pdyn
        } elseif {[string match *pfet* $model] && $gate eq "CLK"} {
            lappend lines $line
            continue
        } elseif {[string match *pfet* $model]} {
            set role keeper
            set node kdyn
        } else {
            fail "$path: device $name on dyn is neither an nfet nor a pfet: $model"
        }
        dict incr found $role
        foreach index {1 3} {
            if {[lindex $words $index] eq "dyn"} {
                lset words $index $node
            }
        }
        lappend lines [join $words]
    }
    dict for {role count} $found {
        if {$count == 0} {
            fail "$path: $cell has no $role device on dyn"
        }
    }
    lappend lines ".ends ${cell}_hand"
    return [dict create ports $ports text [join $lines \n]\n]
}

# The DC sweep of dyn with CLK at VDD, every data input at VDD/4 and X left
# to the inverter, writing dyn and the keeper's and the pull-down's
# currents to sweep.txt.
proc ::otkeep::keeper_hand::deck {cell ports conditions} {
    variable step
    set vdd [dict get $conditions vdd]
    set connections {}
    foreach port $ports {
        switch -- $port {
            CLK - VPWR - VPB { lappend connections vpwr }
            VGND - VNB { lappend connections 0 }
            X { lappend connections x }
            default { lappend connections noise }
        }
    }
    return [join [list "* keeper against pull-down of $cell, every input at VDD/4" \
        {*}[::char::models_section [dict get $conditions process]] $::otkeep::keeper_faults::options \
        ".temp [dict get $conditions temp]" ".include cell.spice" \
        "vpwr vpwr 0 $vdd" "vnoise noise 0 [expr {$vdd / 4.0}]" "vdyn dyn 0 $vdd" \
        "vkeeper kdyn dyn 0" "vpulldown dyn pdyn 0" \
        "xhand [join $connections] dyn kdyn pdyn ${cell}_hand" \
        ".control" "set wr_singlescale" "set wr_vecnames" \
        "dc vdyn 0 $vdd [format %g [expr {$vdd * $step}]]" \
        "wrdata sweep.txt v(dyn) i(vkeeper) i(vpulldown)" ".endc" ".end"] \n]\n
}

# balance

# Answers the rows {dyn keeper pulldown} of the sweep, in volts and amperes.
proc ::otkeep::keeper_hand::read_sweep {path} {
    set lines [split [string trim [read_text $path]] \n]
    set header [regexp -inline -all {\S+} [lindex $lines 0]]
    if {[llength $header] != 4 || [lindex $header 1] ne "v(dyn)" || [lindex $header 2] ne "i(vkeeper)" || [lindex $header 3] ne "i(vpulldown)"} {
        fail "$path does not begin with the columns of dyn, the keeper and the pull-down: '[lindex $lines 0]'"
    }
    set rows {}
    foreach line [lrange $lines 1 end] {
        set words [regexp -inline -all {\S+} $line]
        if {[llength $words] != 4} {
            fail "$path: unreadable row '$line'"
        }
        foreach word $words {
            if {![string is double -strict $word]} {
                fail "$path: '$word' in '$line' is not a number"
            }
        }
        lappend rows [lrange $words 1 3]
    }
    if {[llength $rows] < 2} {
        fail "$path holds [llength $rows] rows, too few for a balance"
    }
    return $rows
}

# Answers dyn and both currents where the keeper's current first matches
# the pull-down's, going down from the highest dyn of the sweep: the
# balance that holds dyn after a droop.  Where none is found the keeper
# does not hold dyn, which fails.
proc ::otkeep::keeper_hand::balance {rows path} {
    set rows [lsort -real -decreasing -index 0 $rows]
    lassign [lindex $rows 0] top keeper pulldown
    if {$keeper >= $pulldown} {
        fail "$path: at the top of the sweep, [format %.4g $top] V, the keeper's current already matches the pull-down's, so no droop is predicted"
    }
    set above [lindex $rows 0]
    foreach row [lrange $rows 1 end] {
        lassign $above high high_keeper high_pulldown
        lassign $row low low_keeper low_pulldown
        set upper [expr {$high_keeper - $high_pulldown}]
        set lower [expr {$low_keeper - $low_pulldown}]
        if {$lower >= 0} {
            set share [expr {$upper / ($upper - $lower)}]
            return [dict create dyn [expr {$high + ($low - $high) * $share}] \
                keeper [expr {$high_keeper + ($low_keeper - $high_keeper) * $share}] \
                pulldown [expr {$high_pulldown + ($low_pulldown - $high_pulldown) * $share}]]
        }
        set above $row
    }
    fail "$path: the keeper's current never matches the pull-down's, so the keeper does not hold dyn"
}

# Answers the ratio of the predicted droop to the bench's and whether it
# lies within the band, edges included.
proc ::otkeep::keeper_hand::decide {predicted bench band} {
    foreach {name value} [list "predicted droop" $predicted "bench droop" $bench] {
        if {![string is double -strict $value]} {
            fail "the $name '$value' is not a number"
        }
    }
    if {$bench <= 0} {
        fail "the bench droop is $bench%, so no ratio can be judged"
    }
    lassign $band low high
    set ratio [expr {$predicted / $bench}]
    return [dict create ratio $ratio pass [expr {$ratio >= $low && $ratio <= $high}]]
}

# the tool

proc ::otkeep::keeper_hand::run {folder log} {
    if {[catch {exec sh -c "cd '$folder' && ngspice -b deck.sp > '$log' 2>&1"}]} {
        fail "ngspice failed in $folder; see [file join $folder $log]"
    }
}

proc ::otkeep::keeper_hand::usage {} {
    fail "usage: tclsh studies/keeper_hand.tcl ?--cell CELL? ?--corner CORNER? ?--out FILE?"
}

proc ::otkeep::keeper_hand::main {arguments} {
    variable root
    variable band
    set options [read_options $arguments [dict create --cell otkeep_dor4_1 --corner ff_125 --out [file join $root build keeper hand.txt]]]
    set cell [dict get $options --cell]
    set corner [dict get $options --corner]
    set out [file normalize [dict get $options --out]]
    foreach tool $::otkeep::keeper_faults::tools {
        if {[auto_execok $tool] eq ""} {
            fail "$tool is not on the PATH"
        }
    }
    cd $root
    ::otkeep::keeper_faults::require_noise
    set commit [commit $root]
    set limits_path [file join $root signoff otkeep.limits.toml]
    set conditions [::otkeep::faults::corner_of $limits_path $corner]
    if {$cell ni [::otkeep::faults::cell_names [file join $root signoff otkeep.toml]]} {
        fail "$cell is not a domino cell of signoff/otkeep.toml"
    }
    set short [::otkeep::margins::short $cell]

    # the cell drawn and extracted in a copy of the sources
    set work [file join $root build keeper hand]
    set tree [file join $work tree]
    ::otkeep::keeper_faults::prepare $root $tree ""
    set log [file join $tree build build.log]
    if {[catch {exec sh -c "cd '$tree' && ([::otkeep::keeper_faults::build_command [list $cell]]) > '$log' 2>&1"}]} {
        fail "drawing or extracting $cell failed; see $log"
    }
    set path [file join $tree build extracted $cell.spice]
    set split [split_dyn [read_text $path] $cell $path]

    # the balance from the sweep
    set folder [file join $work dc]
    file delete -force $folder
    file mkdir $folder
    write_text [file join $folder .spiceinit] [join $::otkeep::keeper_faults::startup \n]\n
    write_text [file join $folder cell.spice] [dict get $split text]
    write_text [file join $folder deck.sp] [deck $cell [dict get $split ports] $conditions]
    run $folder run.log
    ::otkeep::keeper_faults::check_log [read_text [file join $folder run.log]] [file join $folder run.log] [dict get $conditions temp]
    set held [balance [read_sweep [file join $folder sweep.txt]] [file join $folder sweep.txt]]
    set vdd [dict get $conditions vdd]
    set predicted [expr {100.0 * ($vdd - [dict get $held dyn]) / $vdd}]

    # the noise bench on the same netlist
    set folder [file join $work noise]
    ::otkeep::keeper_faults::stage $folder $tree [list $cell] "noise at $corner" [::otkeep::noise::deck [list $cell]] $conditions
    run $folder run.log
    set log [file join $folder run.log]
    ::otkeep::keeper_faults::check_log [read_text $log] $log [dict get $conditions temp]
    set bench [dict get [::otkeep::measures::read_log $log [list droop_pct_$short]] droop_pct_$short]

    set decision [decide $predicted $bench $band]
    lassign $band low high
    set lines [list "# generated by tclsh studies/keeper_hand.tcl at commit $commit; do not edit" \
        "cell $cell" "corner $corner" \
        [format "predicted_droop_pct %.6g" $predicted] [format "bench_droop_pct %.6g" $bench] \
        [format "ratio %.6g" [dict get $decision ratio]] "band_low $low" "band_high $high" \
        [format "keeper_current_ua %.6g" [expr {[dict get $held keeper] * 1e6}]] \
        [format "pulldown_current_ua %.6g" [expr {[dict get $held pulldown] * 1e6}]] \
        [format "dyn_v %.6g" [dict get $held dyn]]]
    write_text $out [join $lines \n]\n
    puts "wrote $out"
    if {![dict get $decision pass]} {
        fail [format "the predicted droop of %s at %s, %.4g%%, is %.4g of the bench's %.4g%%, outside %g to %g" \
            $cell $corner $predicted [dict get $decision ratio] $bench $low $high]
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::otkeep::keeper_hand::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
