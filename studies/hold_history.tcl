namespace eval ::otkeep::history {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # the keeper-hold row's corner
    variable corner ff_125

    variable startup {"set num_threads=1" "set ng_nomodcheck" "set norefvalue" "set numdgt=10" "set ngbehavior=hsa"}

    proc fail {message} {
        error "history: $message"
    }
}

source [file join $::otkeep::history::root benches margins_post.tcl]
source [file join $::otkeep::history::root char models.tcl]

namespace eval ::otkeep::history {
    source [file join $root common text_files.tcl]
    source [file join $root common liberty_reader.tcl]
    source [file join $root common toml_reader.tcl]
    source [file join $root common sessions.tcl]
    source [file join $root common pool.tcl]
    source [file join $root common options.tcl]
    source [file join $root common commit.tcl]
}

# Answers the held subsets of the sweep: every single input, every input
# but one, and the bench's own subsets where they are neither.
proc ::otkeep::history::subsets {cell} {
    set chosen [::otkeep::margins::held $cell]
    regexp {^otkeep_([a-z0-9]+)_} $cell -> base
    set inputs [dict get [::otkeep::entry $base] inputs]
    set found {}
    foreach input $inputs {
        lappend found [list $input]
    }
    foreach input $inputs {
        lappend found [lmap other $inputs {expr {$other eq $input ? [continue] : $other}}]
    }
    lappend found {*}$chosen
    set unique {}
    foreach subset $found {
        if {$subset ni $unique} {
            lappend unique $subset
        }
    }
    return $unique
}

# Answers the cell's subcircuit from an extracted netlist as CELL_tied,
# with the gate of every device that X drives, the keeper's, on VPWR, so
# that the keeper is off and its junctions stay.
proc ::otkeep::history::tied {text cell path} {
    set lines {}
    set count 0
    foreach line [subcircuit_lines $text $cell $path] {
        if {[regexp {^(X\S+\s+\S+\s+)X(\s.*)$} $line -> before after]} {
            set line "${before}VPWR$after"
            incr count
        }
        lappend lines $line
    }
    if {$count == 0} {
        fail "$path: no device of $cell has its gate on X, so it has no keeper to tie off"
    }
    set lines [lreplace $lines 0 0 [regsub -nocase "^\\.subckt\\s+$cell\\M" [lindex $lines 0] ".subckt ${cell}_tied"]]
    return [join $lines \n]\n
}

# One deck a cell, every subset on an instance of its own, first as drawn
# and then with the keeper tied off.
proc ::otkeep::history::deck {cell subsets conditions netlists} {
    set short [::otkeep::margins::short $cell]
    set sets [::otkeep::margins::vectors $cell]
    set lines [list "* keeper hold of $cell from each held subset" {*}[deck_header $conditions $netlists] \
        $::otkeep::margins::options "vpwr vpwr 0 {vdd}" {*}[::otkeep::margins::hold_sources]]
    set measures {}
    foreach {variant subckt} [list drawn $cell tied ${cell}_tied] {
        set index 0
        foreach subset $subsets {
            incr index
            lassign [::otkeep::margins::hold ${short}_${variant}_$index $subckt [dict get $sets inputs] $subset [dict get $sets load]] instance hold
            lappend lines "* $variant, held [join $subset { }]" {*}$instance
            lappend measures {*}$hold
        }
    }
    set stop [expr {$::otkeep::margins::fall + $::otkeep::margins::gap + $::otkeep::margins::fast + $::otkeep::margins::hold + 1.0}]
    lappend lines ".tran 10p [::otkeep::margins::ns $stop] 0 1n" {*}$measures .end
    return [join $lines \n]\n
}

# Answers for each variant a row {subset droop precharge} a subset, from
# the log of the cell's run.
proc ::otkeep::history::figures {text path cell subsets} {
    set short [::otkeep::margins::short $cell]
    set names {}
    foreach variant {drawn tied} {
        for {set index 1} {$index <= [llength $subsets]} {incr index} {
            lappend names droop_pct_${short}_${variant}_$index precharge_pct_${short}_${variant}_$index
        }
    }
    set found [::otkeep::margins_post::measures $text $path $names]
    set figures [dict create]
    foreach variant {drawn tied} {
        set rows {}
        set index 0
        foreach subset $subsets {
            incr index
            lappend rows [list $subset [dict get $found droop_pct_${short}_${variant}_$index] \
                [dict get $found precharge_pct_${short}_${variant}_$index]]
        }
        dict set figures $variant $rows
    }
    return $figures
}

proc ::otkeep::history::read_run {folder cell} {
    set log [file join $folder run.log]
    return [figures [read_text $log] $log $cell [subsets $cell]]
}

# Fails unless one of the chosen subsets droops at least as far as every
# other subset.
proc ::otkeep::history::confirm {cell rows chosen} {
    set droop ""
    foreach subset $chosen {
        set picked [lsearch -inline -exact -index 0 $rows $subset]
        if {$picked eq ""} {
            fail "$cell: the sweep has no run of the chosen subset [join $subset { }]"
        }
        if {$droop eq "" || [lindex $picked 1] > $droop} {
            set droop [lindex $picked 1]
        }
    }
    if {$droop eq ""} {
        fail "$cell: no subset is chosen"
    }
    set beaten {}
    foreach row $rows {
        lassign $row subset other
        if {$other > $droop} {
            lappend beaten "[join $subset { }] with [format %.7g $other] %"
        }
    }
    if {[llength $beaten] > 0} {
        fail "$cell: the chosen history droops [format %.7g $droop] % of VDD, less than [join $beaten {, }]"
    }
}

proc ::otkeep::history::report {results conditions corner commit} {
    set lines [list "generated by tclsh studies/hold_history.tcl at commit $commit; do not edit" "" \
        "Keeper hold of each drawn domino cell at $corner, [dict get $conditions vdd] V and [dict get $conditions temp] C, on its extracted" \
        "netlist as drawn and with the keeper's gate tied to VPWR, from a DC precharge with the held" \
        "inputs high, falling [format %g $::otkeep::margins::gap] ns before CLK rises.  droop is the fall of dyn below VDD over" \
        "the 1 us hold and precharge is dyn as CLK starts to rise, both in % of VDD.  The bench" \
        "holds the subsets marked chosen."]
    dict for {cell figures} $results {
        set chosen [::otkeep::margins::held $cell]
        lappend lines "" $cell [format "  %-16s %10s %10s %10s %10s" held droop precharge {tied droop} {tied prech}]
        foreach drawn [dict get $figures drawn] tied [dict get $figures tied] {
            lassign $drawn subset droop precharge
            lappend lines [string trimright [format "  %-16s %10.4g %10.5g %10.4g %10.5g  %s" [join $subset " "] $droop $precharge \
                [lindex $tied 1] [lindex $tied 2] [expr {$subset in $chosen ? "chosen" : ""}]]]
        }
    }
    return [join $lines \n]
}

proc ::otkeep::history::usage {} {
    fail "usage: tclsh studies/hold_history.tcl ?-j N? ?--out FILE?"
}

proc ::otkeep::history::main {arguments} {
    variable root
    variable corner
    variable startup
    set options [read_options $arguments [dict create -j "" --out [file join $root build history sweep.txt]]]
    set workers [worker_count [dict get $options -j]]
    set conditions [corner_of [file join $root signoff otkeep.limits.toml] $corner]
    set cells {}
    foreach values [toml_array [read_toml [file join $root signoff otkeep.toml]] cell] {
        if {[dict exists $values precharge]} {
            lappend cells [dict get $values name]
        }
    }
    if {[llength $cells] == 0} {
        fail "signoff/otkeep.toml lists no domino cell"
    }
    if {[auto_execok ngspice] eq ""} {
        fail "ngspice is not on PATH"
    }

    set runs {}
    set jobs {}
    foreach cell $cells {
        set netlist [file join $root build extracted $cell.spice]
        if {![file exists $netlist]} {
            fail "$netlist is missing; run make extract first"
        }
        set folder [file join $root build history $cell]
        file delete -force $folder
        file mkdir $folder
        set copy [file join $folder tied.spice]
        write_text $copy [tied [read_text $netlist] $cell $netlist]
        write_text [file join $folder main.sp] [deck $cell [subsets $cell] $conditions [list $netlist $copy]]
        lappend runs [list $cell $folder]
        lappend jobs [dict create name $cell log [file join $folder run.log] start [list start_ngspice $folder main.sp $startup]]
    }
    check_ngspice $runs [run_jobs $jobs $workers]

    set results [dict create]
    foreach run $runs {
        lassign $run cell folder
        dict set results $cell [read_run $folder $cell]
    }
    set out [file normalize [dict get $options --out]]
    file mkdir [file dirname $out]
    write_text $out [report $results $conditions $corner [commit $root]]\n
    puts "wrote $out"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::otkeep::history::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
