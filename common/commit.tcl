# Answers the commit of the work tree, for the first line of a generated
# report, marked when the tree differs from it.
proc commit {root} {
    if {[catch {exec git -C $root rev-parse --short HEAD} commit]} {
        error "no git commit to name: $commit"
    }
    if {[exec git -C $root status --porcelain] ne ""} {
        append commit " plus uncommitted changes"
    }
    return $commit
}
