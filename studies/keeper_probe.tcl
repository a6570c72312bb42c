# Answers the ports and the device lines of a subcircuit in a flat netlist.
proc read_subckt {text path name} {
    set ports ""
    set body {}
    set inside 0
    set closed 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set card [string tolower [lindex $words 0]]
        if {$card eq "" || [string index $card 0] eq "*"} continue
        if {[string index $card 0] eq "+"} {
            fail "$path continues a line, which this reader does not take: $line"
        }
        if {$card eq ".subckt"} {
            if {[lindex $words 1] ne $name} {
                fail "$path holds subcircuit [lindex $words 1], not $name"
            }
            set ports [lrange $words 2 end]
            set inside 1
        } elseif {$card eq ".ends"} {
            set closed $inside
            set inside 0
        } elseif {$inside} {
            lappend body $words
        } else {
            fail "$path has a line outside its subcircuit: $line"
        }
    }
    if {$ports eq "" || !$closed} {
        fail "$path has no whole subcircuit $name"
    }
    foreach port {dyn kdyn} {
        if {$port in $ports} {
            fail "$path already has $port as a port of $name"
        }
    }
    return [dict create ports $ports body $body]
}

# Answers the index in the body of the keeper's device gated by X, the one
# pfet whose gate is X and which has a terminal on dyn.
proc keeper_device {subckt path} {
    set found {}
    set index 0
    foreach words [dict get $subckt body] {
        lassign $words name drain gate source bulk model
        if {[string match -nocase x* $name] && [llength $words] >= 6 && [string match *pfet* $model]
                && $gate eq "X" && "dyn" in [list $drain $source]} {
            lappend found $index
        }
        incr index
    }
    if {[llength $found] != 1} {
        fail "$path has [llength $found] pfets gated by X with a terminal on dyn, the keeper has one"
    }
    return [lindex $found 0]
}

# Answers two copies of a candidate's extracted subcircuit.  NAME_probe
# brings out dyn, and the keeper's terminal on dyn as kdyn, so that a
# source on kdyn carries the keeper's own current.  NAME_tied has the
# keeper's X-gated device's gate on VPWR.
proc rewritten {text path name} {
    set subckt [read_subckt $text $path $name]
    set index [keeper_device $subckt $path]
    set body [dict get $subckt body]
    set device [lindex $body $index]
    set terminal [expr {[lindex $device 1] eq "dyn" ? 1 : 3}]
    set probe [lreplace $body $index $index [lreplace $device $terminal $terminal kdyn]]
    set tied [lreplace $body $index $index [lreplace $device 2 2 VPWR]]
    set ports [dict get $subckt ports]
    set lines [list "* copies of $name from $path, written by studies/keeper_probe.tcl"]
    lappend lines ".subckt ${name}_probe [join $ports] dyn kdyn" {*}[lmap words $probe {join $words}] ".ends ${name}_probe"
    lappend lines ".subckt ${name}_tied [join $ports]" {*}[lmap words $tied {join $words}] ".ends ${name}_tied"
    return [dict create ports $ports text [join $lines \n]\n]
}
