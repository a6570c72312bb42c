namespace eval char {}

# Answers the lines of one process section of the kit's combined model
# library, with its includes made absolute.  ngspice reads every section
# of a file named by .lib, about 8 s a session, so the decks take the
# corner's own section instead; the models are the same files.
proc char::models_section {process} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "char: PDK_ROOT is not set"
    }
    set library [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file exists $library]} {
        error "char: the kit's model library $library is missing"
    }
    set channel [open $library]
    set text [read $channel]
    close $channel
    set folder [file dirname $library]
    set lines {}
    set inside 0
    set closed 0
    foreach line [split $text \n] {
        set words [regexp -inline -all {\S+} $line]
        if {!$inside} {
            if {[string tolower [lindex $words 0]] eq ".lib" && [llength $words] == 2 && [lindex $words 1] eq $process} {
                set inside 1
            }
            continue
        }
        if {[string tolower [lindex $words 0]] eq ".endl"} {
            set closed 1
            break
        }
        switch -- [string tolower [lindex $words 0]] {
            .include {
                if {[llength $words] != 2} {
                    error "char: unreadable include in section $process of $library: $line"
                }
                set path [string trim [lindex $words 1] {"'}]
                lappend lines ".include [file join $folder $path]"
            }
            .lib {
                error "char: section $process of $library calls another section, which the decks do not follow: $line"
            }
            default {
                lappend lines $line
            }
        }
    }
    if {!$inside} {
        error "char: $library has no section $process"
    }
    if {!$closed} {
        error "char: section $process of $library has no .endl"
    }
    return $lines
}
