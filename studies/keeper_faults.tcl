namespace eval ::otkeep::keeper_faults {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # each test with the bench and the name of its figure before the cell
    variable tests {
        keeper_hold {margins droop_pct}
        contention {margins contention_ratio}
        charge_sharing {margins glitch_pct}
        noise_droop {noise droop_pct}
        noise_xpeak {noise xpeak_pct}
    }

    # ngspice start-up and deck options as signoff gives them to a bench
    variable startup {
        "set num_threads=1" "set ng_nomodcheck" "set norefvalue" "set numdgt=10" "set ngbehavior=hsa"
    }
    variable options ".option seed=1"

    variable tools {make magic patch signoff ngspice tar}

    proc fail {message} {
        error "keeper faults: $message"
    }
}

uplevel #0 [list source [file join $::otkeep::keeper_faults::root checks fault_matrix.tcl]]

namespace eval ::otkeep::keeper_faults {
    source [file join $root common text_files.tcl]
    source [file join $root common commit.tcl]
    source [file join $root common sessions.tcl]
    source [file join $root common pool.tcl]
    source [file join $root common options.tcl]
}

# Sources the noise deck and the measure reader, which the tool needs only
# when it runs the noise bench.
proc ::otkeep::keeper_faults::require_noise {} {
    variable root
    foreach {name procedure} {benches/noise.tcl ::otkeep::noise::deck common/measures.tcl ::otkeep::measures::read_log} {
        if {[info commands $procedure] ne ""} continue
        set path [file join $root $name]
        if {![file exists $path]} {
            fail "$path is missing; the noise bench needs $procedure"
        }
        uplevel #0 [list source $path]
        if {[info commands $procedure] eq ""} {
            fail "$path defines no $procedure"
        }
    }
}

# trees

# Copies the sources of the tree at source, without build/ and .git, into
# a tree of its own, and applies the patch there.  A patch applies only
# where every hunk's context matches, so a stale hunk fails rather than
# landing elsewhere.
proc ::otkeep::keeper_faults::prepare {source tree patch} {
    if {$patch ne "" && ![file exists $patch]} {
        fail "the patch $patch is missing"
    }
    file delete -force $tree
    file mkdir [file join $tree build]
    if {[catch {exec tar -C $source --exclude=./build --exclude=./.git -cf - . | tar -C $tree -xf -} message]} {
        fail "copying $source to $tree failed: $message"
    }
    if {$patch eq ""} return
    set log [file join $tree build patch.log]
    if {[catch {exec patch -p1 --batch --forward --fuzz=0 -d $tree -i $patch >& $log}]} {
        fail "the patch $patch does not apply to the sources; see $log"
    }
}

# Answers the shell command that draws the cells in a tree and extracts
# them, as make rebuild and make extract do in the project's root.  signoff
# extract refuses a layout that differs from the committed schematic, and
# a patch changes the circuit that both are drawn from, so the rebuilt
# schematics replace the committed ones in the tree, as make cells would.
proc ::otkeep::keeper_faults::build_command {cells} {
    set drawn {}
    set schematics {}
    foreach cell $cells {
        if {![regexp {^otkeep_([a-z0-9]+)_([0-9]+)$} $cell -> base drive]} {
            fail "$cell is not an otkeep cell name"
        }
        lappend drawn $base:$drive
        lappend schematics build/cells/$cell.spice
    }
    return "make --no-print-directory rebuild CELLS='[join $drawn]' && cp [join $schematics] cells/ && signoff extract signoff/otkeep.toml [join $cells]"
}

proc ::otkeep::keeper_faults::netlist {tree cells} {
    set parts {}
    foreach cell $cells {
        lappend parts [read_text [file join $tree build extracted $cell.spice]]
    }
    return [join $parts \n]
}

# decks

# Answers a bench deck ready to run at a corner, as signoff runs it: the
# corner's model section, the seed, the temperature and vdd, then the
# cells and the body of the deck without its title and end.
proc ::otkeep::keeper_faults::deck {title body conditions} {
    variable options
    set lines [list "* $title" {*}[::char::models_section [dict get $conditions process]] $options \
        ".temp [dict get $conditions temp]" ".param vdd=[dict get $conditions vdd]" ".include cells.spice"]
    foreach line [lrange [split [string trimright $body \n] \n] 1 end] {
        if {[string tolower [string trim $line]] eq ".end"} continue
        lappend lines $line
    }
    lappend lines ".param vdd=[dict get $conditions vdd]" ".end"
    return [join $lines \n]\n
}

# Writes a run's folder once its tree is built.
proc ::otkeep::keeper_faults::stage {folder tree cells title body conditions} {
    variable startup
    file delete -force $folder
    file mkdir $folder
    write_text [file join $folder .spiceinit] [join $startup \n]\n
    write_text [file join $folder cells.spice] [netlist $tree $cells]
    write_text [file join $folder deck.sp] [deck $title $body $conditions]
}

# A log whose run stopped on an error, or ran at another temperature,
# fails.
proc ::otkeep::keeper_faults::check_log {text path temp} {
    set temperatures {}
    foreach line [split $text \n] {
        if {[regexp {^Doing analysis at TEMP = (\S+) and TNOM} $line -> temperature]} {
            lappend temperatures $temperature
        }
        if {[regexp -nocase {^\s*(error|fatal)\M|simulation\(s\) aborted|timestep too small|no such command|unable to open} $line]} {
            fail "$path: ngspice says '[string trim $line]'"
        }
    }
    if {[llength $temperatures] == 0} {
        fail "$path shows no analysis"
    }
    foreach temperature $temperatures {
        if {![string is double -strict $temperature] || abs($temperature - $temp) > 0.01} {
            fail "$path ran at $temperature C, not $temp C"
        }
    }
}

# jobs

# Runs each job, a dict of name, folder, log, command and stage (a script
# that writes its folder first, or none), at most workers at a time in the
# order given, and answers each job's seconds.  After a failure no further
# job starts, and the tool fails once the running ones end.
proc ::otkeep::keeper_faults::run_commands {jobs workers} {
    set results [run_jobs [lmap job $jobs {
        dict create name [dict get $job name] log [file join [dict get $job folder] [dict get $job log]] \
            start [list start_command [dict get $job folder] [dict get $job command] [dict get $job stage]]
    }] $workers]
    set seconds [dict create]
    set failed {}
    foreach job $jobs {
        set name [dict get $job name]
        if {![dict exists $results $name]} continue
        set time [format %.1f [dict get $results $name seconds]]
        dict set seconds $name [dict get $results $name seconds]
        if {[dict get $results $name status]} {
            puts "$name: failed after $time s"
            lappend failed "$name failed ([dict get $results $name message]); see [file join [dict get $job folder] [dict get $job log]]"
        } else {
            puts "$name: $time s"
        }
    }
    if {[llength $failed] > 0} {
        fail [join $failed {; }]
    }
    return $seconds
}

proc ::otkeep::keeper_faults::start_command {folder command stage} {
    uplevel #0 $stage
    return [open |[list sh -c "cd '$folder' && ($command) 2>&1"] r]
}

# figures

# Answers each margin test's figure of each cell, from the text of a
# margins run's log and of its post script's lines.
proc ::otkeep::keeper_faults::margin_figures {text path cells} {
    return [bench_figures margins [::otkeep::margins_post::measures $text $path [names margins $cells]] $cells]
}

proc ::otkeep::keeper_faults::noise_figures {path cells} {
    return [bench_figures noise [::otkeep::measures::read_log $path [names noise $cells]] $cells]
}

proc ::otkeep::keeper_faults::names {bench cells} {
    variable tests
    set names {}
    foreach {test where} $tests {
        lassign $where from prefix
        if {$from ne $bench} continue
        foreach cell $cells {
            lappend names ${prefix}_[::otkeep::margins::short $cell]
        }
    }
    return $names
}

proc ::otkeep::keeper_faults::bench_figures {bench found cells} {
    variable tests
    set figures [dict create]
    foreach {test where} $tests {
        lassign $where from prefix
        if {$from ne $bench} continue
        foreach cell $cells {
            dict set figures $test $cell [dict get $found ${prefix}_[::otkeep::margins::short $cell]]
        }
    }
    return $figures
}

# Answers the output lines "TEST PATCH CELL CORNER VALUE" of figures given
# by variant, corner, test and cell, in the order of the tests.
proc ::otkeep::keeper_faults::lines {figures} {
    variable tests
    set lines {}
    foreach test [dict keys $tests] {
        dict for {variant corners} $figures {
            dict for {corner found} $corners {
                if {![dict exists $found $test]} continue
                dict for {cell value} [dict get $found $test] {
                    lappend lines [format "%s %s %s %s %.6g" $test $variant $cell $corner $value]
                }
            }
        }
    }
    return $lines
}

# the tool

proc ::otkeep::keeper_faults::usage {} {
    fail "usage: tclsh studies/keeper_faults.tcl ?-j N? ?--out FILE?"
}

proc ::otkeep::keeper_faults::main {arguments} {
    variable root
    variable tools
    set options [read_options $arguments [dict create -j "" --out [file join $root build keeper faults.txt]]]
    set workers [worker_count [dict get $options -j]]
    set out [file normalize [dict get $options --out]]
    foreach tool $tools {
        if {[auto_execok $tool] eq ""} {
            fail "$tool is not on the PATH"
        }
    }
    cd $root
    set begun [clock milliseconds]
    require_noise
    set commit [commit $root]
    set limits_path [file join $root signoff otkeep.limits.toml]
    set corners [dict get [::otkeep::faults::limits $limits_path] corners]
    set cells [::otkeep::faults::cell_names [file join $root signoff otkeep.toml]]
    set conditions [dict create]
    foreach corner $corners {
        dict set conditions $corner [::otkeep::faults::corner_of $limits_path $corner]
    }
    set bodies [dict create margins [read_text [file join $root benches margins.sp]] noise [::otkeep::noise::deck $cells]]

    # copies, each patched before anything is built
    set work [file join $root build keeper faults]
    set trees [dict create]
    foreach {variant patch} $::otkeep::faults::variants {
        set tree [file join $work $variant]
        prepare $root $tree [expr {$patch eq "" ? "" : [file join $root $patch]}]
        dict set trees $variant $tree
    }

    # Every tree is built before any run starts, so that a build that fails
    # stops the tool within seconds.  The longer margins runs go first.
    set jobs {}
    dict for {variant tree} $trees {
        lappend jobs [dict create name "$variant build" folder $tree log build/build.log stage "" \
            command [build_command $cells]]
    }
    set seconds [run_commands $jobs $workers]
    set jobs {}
    foreach bench {margins noise} {
        dict for {variant tree} $trees {
            foreach corner $corners {
                set folder [file join $tree build runs $bench $corner]
                lappend jobs [dict create name "$variant $bench $corner" folder $folder log run.log \
                    command "ngspice -b deck.sp" \
                    stage [list ::otkeep::keeper_faults::stage $folder $tree $cells "$bench at $corner of $variant" \
                        [dict get $bodies $bench] [dict get $conditions $corner]]]
            }
        }
    }
    set seconds [dict merge $seconds [run_commands $jobs $workers]]

    # figures
    set figures [dict create]
    dict for {variant tree} $trees {
        foreach corner $corners {
            set temp [dict get $conditions $corner temp]
            set folder [file join $tree build runs margins $corner]
            set log [file join $folder run.log]
            set text [read_text $log]
            check_log $text $log $temp
            set post [dict get [::otkeep::margins_post::figures [file join $root benches margins.sp] $log \
                [file join $root lib otkeep__$corner.lib] [dict get $conditions $corner vdd]] lines]
            write_text [file join $folder post.log] [join $post \n]\n
            dict set figures $variant $corner [margin_figures "$text\n[join $post \n]" $log $cells]

            set log [file join $tree build runs noise $corner run.log]
            check_log [read_text $log] $log $temp
            dict set figures $variant $corner [dict merge [dict get $figures $variant $corner] [noise_figures $log $cells]]
        }
    }
    set header "# generated by tclsh studies/keeper_faults.tcl at commit $commit; do not edit"
    write_text $out [join [list $header {*}[lines $figures]] \n]\n

    set simulated 0.0
    dict for {name time} $seconds {
        set simulated [expr {$simulated + $time}]
    }
    puts [format "wrote %s in %.0f s with %d workers, %.0f s of jobs" $out \
        [expr {([clock milliseconds] - $begun) / 1000.0}] $workers $simulated]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::otkeep::keeper_faults::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
