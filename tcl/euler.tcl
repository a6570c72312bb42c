namespace eval otkeep {}

# pull-down graph
#
# The pull-down network is a multigraph whose vertices are the diffusion
# nodes dyn, foot and the internal nodes, and whose edges are the
# transistors.  Each series stack may be drawn as written or reversed, so
# every combination of reversals is a variant with its own graph.

proc otkeep::stack_variants {tree} {
    set kind [lindex $tree 0]
    if {$kind eq "input"} {
        return [list $tree]
    }
    set variants [list [list $kind]]
    foreach branch [lrange $tree 1 end] {
        set next {}
        foreach partial $variants {
            foreach choice [stack_variants $branch] {
                lappend next [linsert $partial end $choice]
            }
        }
        set variants $next
    }
    if {$kind eq "and"} {
        foreach variant $variants {
            lappend variants [list and {*}[lreverse [lrange $variant 1 end]]]
        }
    }
    return $variants
}

proc otkeep::pulldown_graphs {text} {
    set tree [parse_expression $text]
    set seen {}
    foreach input [expression_inputs $tree] {
        if {$input in $seen} {
            error "otkeep: malformed expression '$text': input $input appears twice, and each input drives one transistor"
        }
        lappend seen $input
    }
    set graphs {}
    foreach variant [stack_variants $tree] {
        lappend graphs [network $variant dyn foot]
    }
    return $graphs
}

# trail covers
#
# Parallel edges between the same two nodes are one class with a count,
# so that covers differing only in which of them is used first are found
# once.  Names are given to a class's edges in name order as the strips
# are read from left to right.

proc otkeep::edge_classes {edges} {
    set classes [dict create]
    foreach edge $edges {
        lassign $edge name top bottom
        if {$top eq $bottom} {
            error "otkeep: transistor $name joins $top to itself"
        }
        set key [lsort [list $top $bottom]]
        dict lappend classes $key $name
    }
    dict for {key names} $classes {
        dict set classes $key [lsort -dictionary $names]
    }
    return $classes
}

# Answers the fewest trails that cover the remaining edges when the
# trail being drawn may go on from the open vertex, not counting that
# trail.  A virtual edge from a new vertex to the open vertex stands for
# the trail so far; each connected part then needs half its odd
# vertices, and at least one.
proc otkeep::trails_needed {counts open} {
    variable needed_cache

    # memo of one trail_covers call, whose counts keep their key order
    set memo [list $open {*}[dict values $counts]]
    if {[info exists needed_cache] && [dict exists $needed_cache $memo]} {
        return [dict get $needed_cache $memo]
    }
    set degree [dict create]
    set parent [dict create]
    dict for {key count} $counts {
        if {$count == 0} continue
        lassign $key u v
        dict incr degree $u $count
        dict incr degree $v $count
        foreach vertex $key {
            if {![dict exists $parent $vertex]} {
                dict set parent $vertex $vertex
            }
        }
        dict set parent [FindRoot $parent $u] [FindRoot $parent $v]
    }
    set odd [dict create]
    dict for {vertex value} $degree {
        set root [FindRoot $parent $vertex]
        dict incr odd $root 0
        if {$value % 2} {
            dict incr odd $root
        }
    }
    set needed 0
    set open_root ""
    if {$open ne "" && [dict exists $degree $open]} {
        set open_root [FindRoot $parent $open]
        dict incr odd $open_root [expr {[dict get $degree $open] % 2 ? -1 : 1}]
        dict incr odd $open_root
    }
    dict for {root count} $odd {
        set trails [expr {max(1, $count / 2)}]
        if {$root eq $open_root} {
            incr trails -1
        }
        incr needed $trails
    }
    if {[info exists needed_cache]} {
        dict set needed_cache $memo $needed
    }
    return $needed
}

proc otkeep::FindRoot {parent vertex} {
    while {[dict get $parent $vertex] ne $vertex} {
        set vertex [dict get $parent $vertex]
    }
    return $vertex
}

proc otkeep::fewest_trails {edges} {
    set counts [dict create]
    dict for {key names} [edge_classes $edges] {
        dict set counts $key [llength $names]
    }
    return [trails_needed $counts ""]
}

# Every cover of the edges by the fewest trails, each trail a list of
# vertices and edge names from left to right.  Both directions and every
# order of the trails are listed, since each is a different drawing.
proc otkeep::trail_covers {edges} {
    if {[llength $edges] == 0} {
        error "otkeep: the pull-down has no transistor"
    }
    set classes [edge_classes $edges]
    if {[dict size $classes] > 10} {
        error "otkeep: the pull-down has [dict size $classes] edge classes, each the parallel transistors between two nodes; the trail cover is enumerated and takes at most 10"
    }
    set counts [dict create]
    set incident [dict create]
    dict for {key names} $classes {
        dict set counts $key [llength $names]
        lassign $key u v
        dict lappend incident $u [list $key $v]
        dict lappend incident $v [list $key $u]
    }
    variable needed_cache [dict create]
    try {
        set fewest [trails_needed $counts ""]
        set found {}
        foreach start [lsort [dict keys $incident]] {
            CoverFrom $fewest $incident $counts {} [list $start] found
        }
    } finally {
        unset needed_cache
    }
    set covers {}
    foreach cover $found {
        lappend covers [NameEdges $cover $classes]
    }
    return $covers
}

proc otkeep::CoverFrom {fewest incident counts done trail foundName} {
    upvar $foundName found
    set here [lindex $trail end]
    set left 0
    dict for {key count} $counts {
        incr left $count
    }
    if {$left == 0} {
        if {[llength $done] + 1 == $fewest} {
            lappend found [linsert $done end $trail]
        }
        return
    }

    # go on along each class at this vertex
    foreach step [dict get $incident $here] {
        lassign $step key next
        if {[dict get $counts $key] == 0} continue
        dict incr counts $key -1
        if {[llength $done] + 1 + [trails_needed $counts $next] <= $fewest} {
            CoverFrom $fewest $incident $counts $done [concat $trail [list $key $next]] found
        }
        dict incr counts $key
    }

    # or end this trail and start the next anywhere
    if {[llength $trail] == 1} return
    set ended [linsert $done end $trail]
    if {[llength $ended] + [trails_needed $counts ""] > $fewest} return
    foreach start [lsort [dict keys $incident]] {
        set free 0
        foreach step [dict get $incident $start] {
            incr free [dict get $counts [lindex $step 0]]
        }
        if {$free == 0} continue
        if {[llength $ended] + 1 + [trails_needed $counts $start] <= $fewest} {
            CoverFrom $fewest $incident $counts $ended [list $start] found
        }
    }
}

proc otkeep::NameEdges {cover classes} {
    set named {}
    foreach trail $cover {
        set strip [list [lindex $trail 0]]
        foreach {key vertex} [lrange $trail 1 end] {
            set names [dict get $classes $key]
            dict set classes $key [lrange $names 1 end]
            lappend strip [lindex $names 0] $vertex
        }
        lappend named $strip
    }
    return $named
}

# choice of cover
#
# A candidate is one drawing of one variant: its strips from left to
# right, with the internal nodes renamed n1, n2 and so on in the order in
# which they first appear, and its edges as {input top bottom}.

proc otkeep::candidate {strips edges} {
    set names [dict create]
    set count 0
    set renamed {}
    foreach strip $strips {
        set new {}
        foreach {vertex input} $strip {
            if {$vertex ni {dyn foot} && ![dict exists $names $vertex]} {
                dict set names $vertex n[incr count]
            }
            lappend new [expr {[dict exists $names $vertex] ? [dict get $names $vertex] : $vertex}]
            if {$input ne ""} {
                lappend new $input
            }
        }
        lappend renamed $new
    }
    set order {}
    foreach edge $edges {
        lassign $edge input top bottom
        foreach node {top bottom} {
            if {[dict exists $names [set $node]]} {
                set $node [dict get $names [set $node]]
            }
        }
        lappend order [list $input $top $bottom]
    }
    set regions [concat {*}[lmap strip $renamed {lmap {vertex input} $strip {set vertex}}]]
    set inputs [concat {*}[lmap strip $renamed {lmap {vertex input} $strip {if {$input eq ""} continue; set input}}]]
    return [dict create strips $renamed edges [lsort -dictionary -index 0 $order] \
        breaks [expr {[llength $renamed] - 1}] \
        dyn [llength [lsearch -all $regions dyn]] foot [llength [lsearch -all $regions foot]] \
        foot_end [expr {[lindex $renamed end end] eq "foot"}] inputs $inputs]
}

# Orders two candidates: fewer breaks, then fewer dyn regions (more for
# the flipped orientation), then a foot region at the right end, then the
# input names from left to right, then the whole drawing so that no two
# candidates tie.
proc otkeep::compare_candidates {orient a b} {
    set sign [expr {$orient eq "flip" ? -1 : 1}]
    foreach {key factor} [list breaks 1 dyn $sign foot_end -1] {
        set difference [expr {$factor * ([dict get $a $key] - [dict get $b $key])}]
        if {$difference != 0} {
            return [expr {$difference < 0 ? -1 : 1}]
        }
    }
    foreach key {inputs strips} {
        foreach x [concat {*}[dict get $a $key]] y [concat {*}[dict get $b $key]] {
            if {$x eq $y} continue
            if {$x eq ""} { return -1 }
            if {$y eq ""} { return 1 }
            return [expr {[lindex [lsort -dictionary [list $x $y]] 0] eq $x ? -1 : 1}]
        }
    }
    return 0
}

proc otkeep::pick {candidates {orient best}} {
    if {$orient ni {best flip}} {
        error "otkeep: unknown orientation '$orient'; use best or flip"
    }
    if {[llength $candidates] == 0} {
        error "otkeep: no candidate cover to pick from"
    }
    set winner [lindex $candidates 0]
    foreach candidate [lrange $candidates 1 end] {
        if {[compare_candidates $orient $candidate $winner] < 0} {
            set winner $candidate
        }
    }
    return $winner
}

# fingers
#
# A pull-down of several fingers is that many copies of the one-finger
# network in parallel between dyn and foot, each copy with internal nodes
# of its own.  Every copy keeps the stack order of the one-finger pick, so
# that the fingers of an input stand at one depth in their stacks, as in
# the drive-1 cell.  Edge A_2 is the second finger of input A.

proc otkeep::finger_edges {edges fingers} {
    set copies {}
    for {set finger 1} {$finger <= $fingers} {incr finger} {
        foreach edge $edges {
            lassign $edge input top bottom
            set copy [list ${input}_$finger]
            foreach node [list $top $bottom] {
                lappend copy [expr {$node in {dyn foot} ? $node : "${node}_$finger"}]
            }
            lappend copies $copy
        }
    }
    return $copies
}

proc otkeep::candidates {text {fingers 1}} {
    variable pulldown_fingers
    if {![string is integer -strict $fingers] || $fingers ni $pulldown_fingers} {
        error "otkeep: '$fingers' fingers for the pull-down '$text'; the catalogue allows [join $pulldown_fingers { or }]"
    }
    set candidates {}
    if {$fingers > 1} {
        set edges [finger_edges [dict get [pick [candidates $text] best] edges] $fingers]
        foreach strips [trail_covers $edges] {
            lappend candidates [candidate $strips $edges]
        }
        return $candidates
    }
    foreach edges [pulldown_graphs $text] {
        foreach strips [trail_covers $edges] {
            lappend candidates [candidate $strips $edges]
        }
    }
    return $candidates
}

# Answers the chosen cover of the pull-down expression, or with flip the
# rejected orientation, which must differ from the chosen one.
proc otkeep::pulldown_cover {text {orient best} {fingers 1}} {
    set candidates [candidates $text $fingers]
    set best [pick $candidates best]
    if {$orient eq "best"} {
        return $best
    }
    set flipped [pick $candidates $orient]
    if {[dict get $flipped dyn] == [dict get $best dyn]} {
        error "otkeep: the pull-down '$text' has no other orientation: every cover has [dict get $best dyn] dyn regions"
    }
    return $flipped
}

proc otkeep::strip_text {strips} {
    return [join [lmap strip $strips {join $strip}] " | "]
}
