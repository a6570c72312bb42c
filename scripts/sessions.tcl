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
