source otkeep.tcl

set out [expr {[info exists env(OUT)] ? $env(OUT) : "."}]
set status 0
foreach spec $env(CELLS) {
    lassign [split $spec :] base drive orient
    set options [list -drive $drive]
    if {$orient ne ""} {
        lappend options -orient $orient
    }
    if {[catch {
        set name [otkeep::cell $base {*}$options]
        otkeep::views $name -out $out
    } message]} {
        puts stderr "build_cells: $spec: $message"
        set status 1
    }
}
exit $status
