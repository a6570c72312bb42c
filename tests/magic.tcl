namespace eval ::otkeep::test {}

# Runs the script in Magic with the kit's rc file, after sourcing
# otkeep.tcl from the given tree, and answers the values that it printed
# on lines starting "otkeep-test: ", so that Magic's own chatter stays out
# of the result.  The script's error comes back as a value "error ...".
proc ::otkeep::test::run_magic {tree work name body {limit 60}} {
    file mkdir $work
    set path [file join $work $name.tcl]
    set channel [open $path w]
    set body "[list source [file join $tree otkeep.tcl]]\n$body"
    puts $channel "if {\[catch [list $body] message\]} {"
    puts $channel {    puts "otkeep-test: [list error $message]"}
    puts $channel "}"
    puts $channel "quit -noprompt"
    close $channel

    set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    if {![file exists $rcfile]} {
        error "no Magic rc file at $rcfile"
    }
    set output [exec timeout $limit magic -dnull -noconsole -rcfile $rcfile $path </dev/null 2>@1]
    set values {}
    foreach line [split $output \n] {
        if {[regexp {^otkeep-test: (.*)$} $line -> value]} {
            lappend values $value
        }
    }
    if {[llength $values] == 0} {
        error "Magic printed no result:\n[join [lrange [split $output \n] end-10 end] \n]"
    }
    return $values
}

# Copies otkeep.tcl and tcl/ of the project into a folder of its own, and
# applies the named patch of tests/cases to the copy.
proc ::otkeep::test::tree {root folder {patch ""}} {
    file delete -force $folder
    file mkdir $folder
    file copy [file join $root otkeep.tcl] [file join $root tcl] $folder
    if {$patch ne ""} {
        exec patch -s -p1 -d $folder -i [file join $root tests cases $patch]
    }
    return $folder
}

# Answers a GDS file's bytes with the dates of the library and of every
# structure set to zero, so that two writes of one layout compare equal.
proc ::otkeep::test::gds_without_dates {path} {
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    set position 0
    set size [string length $data]
    while {$position < $size} {
        if {[binary scan $data @${position}Sucu length type] != 2} {
            error "$path: a record header is cut short at byte $position"
        }
        if {$length == 0} {
            break
        }
        if {$length < 4 || $position + $length > $size} {
            error "$path: a record of $length bytes at byte $position runs past the end"
        }
        # BGNLIB and BGNSTR hold two dates of six integers each
        if {$type in {1 5} && $length == 28} {
            set data [string replace $data [expr {$position + 4}] [expr {$position + 27}] [binary format x24]]
        }
        incr position $length
    }
    return $data
}
