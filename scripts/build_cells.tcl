# Run by Magic from the project root: draws the cells named in CELLS
# (base:drive pairs) and writes their views under OUT.
source otkeep.tcl

set out [expr {[info exists env(OUT)] ? $env(OUT) : "."}]
set status 0
foreach spec $env(CELLS) {
    lassign [split $spec :] base drive
    if {[catch {
        set name [otkeep::cell $base -drive $drive]
        otkeep::views $name -out $out
    } message]} {
        puts stderr "build_cells: $spec: $message"
        set status 1
    }
}
exit $status
