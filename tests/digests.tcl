package require sha256
source [file join [file dirname [file normalize [info script]]] magic.tcl]

# Prints the SHA-256 of each named cell's GDS under the folder with its
# dates zeroed, as tests/feedback.test compares them.
proc usage {} {
    puts stderr "usage: tclsh tests/digests.tcl GDS_FOLDER CELL ..."
    exit 2
}

if {$argc < 2} usage
set folder [lindex $argv 0]
foreach name [lrange $argv 1 end] {
    set path [file join $folder $name.gds]
    if {![file exists $path]} {
        puts stderr "digests: $path is missing"
        exit 1
    }
    puts "$name [sha2::sha256 -hex [::otkeep::test::gds_without_dates $path]]"
}
