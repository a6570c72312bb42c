namespace eval ::otkeep::margins_post {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable value {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}

    proc fail {message} {
        error "margins: $message"
    }
}

namespace eval ::otkeep::margins_post {
    source [file join $root common text_files.tcl]
    source [file join $root common liberty_reader.tcl]
    source [file join $root benches margins.tcl]
}

# Answers, for each cell of the deck, the names of its contention delays
# and of its charge-sharing peaks, from the deck's measures.
proc ::otkeep::margins_post::expected {deck path} {
    set cells [dict create]
    foreach {match kind short} [regexp -all -inline -line {^\.meas tran (contention_delay|glitch_peak)_([a-z0-9]+_[0-9]+)_[0-9]+ } $deck] {
        if {![dict exists $cells $short]} {
            dict set cells $short [dict create contention_delay {} glitch_peak {}]
        }
        set name [lindex [split [string trim $match] " "] 2]
        dict with cells $short {
            lappend $kind $name
        }
    }
    if {[dict size $cells] == 0} {
        fail "$path holds no contention or charge-sharing measure"
    }
    dict for {short names} $cells {
        foreach kind {contention_delay glitch_peak} {
            if {[llength [dict get $names $kind]] == 0} {
                fail "$path has no $kind measure for $short"
            }
        }
    }
    return $cells
}

# Answers the name of the measure that a line of ngspice's log reports
# failed, as in ".meas tran NAME ... failed!", and "" for any other line.
proc ::otkeep::margins_post::failed_name {line} {
    if {[regexp {^\s*\.meas\S*\s+\S+\s+([A-Za-z0-9_]+)\s.*\sfailed!\s*$} $line -> name]} {
        return $name
    }
    return ""
}

# Answers the values that the run printed under the given names.  A name
# printed twice, with a value that is not a number, or not at all fails.
# Given failedName, the names that ngspice reported as failed, because a
# signal never crossed, go into that variable rather than failing.
proc ::otkeep::margins_post::measures {text path names {failedName ""}} {
    variable value
    set found [dict create]
    set failed {}
    foreach line [split $text \n] {
        if {$failedName ne "" && [set name [failed_name $line]] ne ""} {
            if {$name ni $names} continue
            if {[dict exists $found $name] || $name in $failed} {
                fail "$path prints $name twice"
            }
            lappend failed $name
            continue
        }
        if {![regexp {^\s*([A-Za-z0-9_]+)\s*=\s*(\S*)} $line -> name number]} continue
        if {$name ni $names} continue
        if {[dict exists $found $name] || $name in $failed} {
            fail "$path prints $name twice"
        }
        if {![regexp "^$value\$" $number]} {
            fail "$path prints $name as '$number', not a number"
        }
        dict set found $name $number
    }
    foreach name $names {
        if {![dict exists $found $name] && $name ni $failed} {
            fail "measure $name is missing from $path"
        }
    }
    if {$failedName ne ""} {
        upvar $failedName reported
        set reported $failed
    }
    return $found
}

proc ::otkeep::margins_post::greatest {values} {
    if {[llength $values] == 0} {
        fail "no value to take the greatest of"
    }
    set greatest [lindex $values 0]
    foreach number $values {
        if {$number > $greatest} {
            set greatest $number
        }
    }
    return $greatest
}

proc ::otkeep::margins_post::position {values wanted where {tolerance 1e-6}} {
    set index 0
    foreach number $values {
        if {abs($number - $wanted) <= $tolerance * abs($wanted)} {
            return $index
        }
        incr index
    }
    fail "$where: $wanted is not a point of the table's index ([join $values {, }])"
}

# The rise delay of X from a rising CLK or data pin of the cell at a grid
# point of its table, in ns, at full precision.
proc ::otkeep::margins_post::liberty_delay {library path cell slew load {pin CLK}} {
    set table [clock_table $library $path $cell cell_rise $pin]
    set where [dict get $table where]
    set row [lindex [dict get $table rows] [position [dict get $table slews] $slew "$where, index_1"]]
    set loads [dict get $table loads]
    set delay [lindex $row [position $loads $load "$where, index_2"]]
    if {$delay <= 0} {
        fail "$where gives $delay ns, which is not a delay"
    }
    return $delay
}

# Answers the figures of one run as a dict.  Its lines, "name = value",
# give each cell's contention ratio, the greatest over its contention
# cases of the delay over the Liberty's of the same arc and point, the
# Liberty delay of that case, and its charge-sharing peak in % of VDD.
# Where a measure failed, because the output never crossed in that case,
# the cell's figures of that kind are left out of the lines and its
# failed key names the measures, so that the rows read no value.
proc ::otkeep::margins_post::figures {deck_path log_path library_path vdd} {
    variable value
    if {![regexp "^$value\$" $vdd] || $vdd <= 0} {
        fail "VDD '$vdd' is not a positive number"
    }
    set cells [expected [read_text $deck_path] $deck_path]
    set names {}
    dict for {short kinds} $cells {
        lappend names {*}[dict get $kinds contention_delay] {*}[dict get $kinds glitch_peak]
    }
    set found [measures [read_text $log_path] $log_path $names failed]
    set library [read_liberty $library_path]
    check_units $library $library_path

    set lines {}
    dict for {short kinds} $cells {
        set cell otkeep_$short
        set load [dict get [::otkeep::margins::vectors $cell] load]
        set contentions [::otkeep::margins::contentions $cell]
        set delays [dict get $kinds contention_delay]
        if {[llength $delays] != [llength $contentions]} {
            fail "$deck_path has [llength $delays] contention measures for $short, not the [llength $contentions] of benches/margins.tcl"
        }
        set ratios {}
        set liberties {}
        set index 0
        foreach contention $contentions {
            incr index
            set name contention_delay_${short}_$index
            if {$name ni $delays} {
                fail "$deck_path has no measure $name"
            }
            set liberty [liberty_delay $library $library_path $cell [dict get $contention slew] $load [dict get $contention pin]]
            if {$name in $failed} continue
            lappend ratios [expr {[dict get $found $name] * 1e9 / $liberty}]
            lappend liberties $liberty
        }
        if {[llength $ratios] == [llength $contentions]} {
            set worst [greatest $ratios]
            lappend lines [format "contention_liberty_ns_%s = %.7g" $short [lindex $liberties [lsearch -exact $ratios $worst]]]
            lappend lines [format "contention_ratio_%s = %.6f" $short $worst]
        }

        set peaks [dict get $kinds glitch_peak]
        if {![llength [lmap name $peaks {expr {$name in $failed ? $name : [continue]}}]]} {
            set peak [greatest [lmap name $peaks {dict get $found $name}]]
            lappend lines [format "glitch_pct_%s = %.6g" $short [expr {100.0 * $peak / $vdd}]]
        }
    }
    return [dict create lines $lines failed $failed]
}

proc ::otkeep::margins_post::main {} {
    variable root
    foreach name {SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_VDD} {
        if {![info exists ::env($name)]} {
            fail "$name is not set; signoff runs this script after each run of benches/margins.sp"
        }
    }
    set library [file join $root lib otkeep__$::env(SIGNOFF_CORNER).lib]
    set figures [figures [file join $root benches margins.sp] [file join $::env(SIGNOFF_DIR) run.log] $library $::env(SIGNOFF_VDD)]
    foreach name [dict get $figures failed] {
        puts stderr "margins: measure $name failed, so its cell's figures of that kind are left out"
    }
    puts [join [dict get $figures lines] \n]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::otkeep::margins_post::main} message]} {
        puts stderr $message
        exit 1
    }
}
