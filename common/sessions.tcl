# Answers the worker count that a -j option gives, or nproc's when it is
# empty.
proc worker_count {value} {
    if {$value eq "" && [catch {exec nproc} value]} {
        fail "nproc failed ($value); give -j"
    }
    if {![string is integer -strict $value] || $value < 1} {
        fail "-j wants a positive count, not '$value'"
    }
    return $value
}

# Starts ngspice in batch on a deck in its folder and answers the pipe of
# its output.  SPICE_USERINIT_DIR points at the folder while it starts, so
# that the run reads the .spiceinit written there from startup and not the
# user's own.
proc start_ngspice {folder deck startup} {
    write_text [file join $folder .spiceinit] [join $startup \n]\n
    set saved [array get ::env SPICE_USERINIT_DIR]
    set ::env(SPICE_USERINIT_DIR) $folder
    set here [pwd]
    cd $folder
    set status [catch {open |[list ngspice -b $deck 2> [file join $folder stderr.log]] r} pipe]
    cd $here
    unset ::env(SPICE_USERINIT_DIR)
    array set ::env $saved
    if {$status} {
        fail "ngspice did not start in $folder: $pipe"
    }
    return $pipe
}

# Fails on the first of runs, {key folder} each in their order, that did
# not start, failed, wrote to its stderr.log or has none, from the results
# of run_jobs.  A run that did not start follows a failed one, so the
# failure is named first.
proc check_ngspice {runs results} {
    foreach run $runs {
        lassign $run key folder
        if {![dict exists $results $key]} {
            fail "run $key did not start, because an earlier run failed"
        }
        set errors [file join $folder stderr.log]
        if {[dict get $results $key status]} {
            # a run whose start failed may have no stderr.log
            set stderr ""
            if {[file exists $errors]} {
                set stderr [string trim [read_text $errors]]
            }
            fail "ngspice failed ([dict get $results $key message]) in $folder: [lindex [split $stderr \n] 0]"
        }
        set stderr [string trim [read_text $errors]]
        if {$stderr ne ""} {
            fail "ngspice wrote to stderr: [lindex [split $stderr \n] 0]; see $errors"
        }
    }
}

# the lines that signoff puts before a deck: models, seed, temperature,
# vdd and the netlists
proc deck_header {conditions netlists} {
    set lines [::char::models_section [dict get $conditions process]]
    lappend lines ".option seed=1" ".temp [dict get $conditions temp]" ".param vdd=[dict get $conditions vdd]"
    foreach path $netlists {
        lappend lines ".include $path"
    }
    return $lines
}

# A deck that signoff would run, with the header after its title line.
proc with_header {deck conditions netlists} {
    set lines [split $deck \n]
    return [join [linsert $lines 1 {*}[deck_header $conditions $netlists]] \n]
}
