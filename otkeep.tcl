namespace eval otkeep {
    variable root [file dirname [file normalize [info script]]]
}

foreach part {rules catalogue circuit euler place route template views} {
    source [file join $otkeep::root tcl $part.tcl]
}
