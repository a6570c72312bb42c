namespace eval ::otkeep::measures {
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}

    proc fail {message} {
        error "measures: $message"
    }

    source [file join [file dirname [file normalize [info script]]] text_files.tcl]
}

# Answers name -> value for the named measures of an ngspice log, from the
# lines "name = value" that .meas prints.  ngspice prints a failed measure
# as "failed", or leaves out one that a failed measure feeds.
proc ::otkeep::measures::read_log {path names} {
    variable number
    if {[llength $names] == 0} {
        fail "no measure named to read from $path"
    }
    set text [read_text $path]
    set found [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*([A-Za-z0-9_]+)\s*=\s*(\S*)} $line -> name value]} continue
        if {$name ni $names} continue
        if {[dict exists $found $name]} {
            fail "$path prints $name twice"
        }
        if {$value eq "failed"} {
            fail "measure $name failed in $path"
        }
        if {![regexp "^$number\$" $value]} {
            fail "$path prints $name as '$value', not a number"
        }
        dict set found $name $value
    }

    set values [dict create]
    foreach name $names {
        if {![dict exists $found $name]} {
            fail "measure $name is missing from $path"
        }
        dict set values $name [dict get $found $name]
    }
    return $values
}
