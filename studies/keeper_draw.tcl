source otkeep.tcl

# Each line of CANDIDATES is base, drive, keeper and study tag.
set out $env(OUT)
set status 0
foreach line [split [string trim $env(CANDIDATES)] \n] {
    lassign $line base drive keeper tag
    if {[catch {
        set name [otkeep::cell $base -drive $drive -keeper $keeper -study $tag]
        otkeep::views $name -out $out
    } message]} {
        puts stderr "keeper_draw: $line: $message"
        set status 1
    }
}
exit $status
