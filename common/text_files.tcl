# Reading and writing whole files, sourced into the namespace of a check,
# whose fail procedure reports a missing file.

proc read_text {path} {
    if {![file exists $path]} {
        fail "$path is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Answers {number line} for each line of a file that is neither blank nor a
# comment, trimmed, with its line number from 1.
proc read_lines {path} {
    set lines {}
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        lappend lines [list $number $line]
    }
    return $lines
}

# Answers the lines of a netlist's subcircuit cell, from its .subckt line
# to the first .ends after it, or fails when the netlist has none.
proc subcircuit_lines {text cell path} {
    set found {}
    set inside 0
    foreach line [split $text \n] {
        if {!$inside} {
            if {[regexp -nocase "^\\.subckt\\s+${cell}(?:\\s|\$)" $line]} {
                set inside 1
                lappend found $line
            }
            continue
        }
        lappend found $line
        if {[regexp -nocase {^\.ends\M} $line]} {
            return $found
        }
    }
    fail "$path has no subcircuit $cell"
}
