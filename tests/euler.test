package require tcltest
namespace import tcltest::*

# Keep every variable inside procs: tests/all.tcl sources this file at
# global level, where a test body's variables would reach its own.
namespace eval ::otkeep::euler_test {
    namespace import ::tcltest::*

    variable root [file dirname [file dirname [file normalize [info script]]]]
    foreach part {rules catalogue circuit euler} {
        uplevel #0 [list source [file join $root tcl $part.tcl]]
    }

    proc refusal {args} {
        if {![catch {uplevel 1 $args} message]} {
            return "accepted: $message"
        }
        if {[llength [split $message \n]] != 1} {
            return "more than one line: $message"
        }
        return $message
    }

    proc summary {text {orient best} {fingers 1}} {
        set cover [otkeep::pulldown_cover $text $orient $fingers]
        return [list [dict get $cover breaks] [dict get $cover dyn] [dict get $cover foot] \
            [otkeep::strip_text [dict get $cover strips]]]
    }

    # Answer what is wrong with a cover of the given edges: an edge used
    # twice or never, a step along no edge, a strip without a transistor.
    proc cover_faults {edges strips} {
        set faults {}
        set unused [dict create]
        foreach edge $edges {
            lassign $edge input top bottom
            dict set unused $input [lsort [list $top $bottom]]
        }
        foreach strip $strips {
            if {[llength $strip] < 3} {
                lappend faults "strip without a transistor: $strip"
            }
            foreach {from input} [lrange $strip 0 end-1] to [lmap {vertex input} [lrange $strip 2 end] {set vertex}] {
                if {![dict exists $unused $input]} {
                    lappend faults "$input used twice or unknown"
                    continue
                }
                if {[dict get $unused $input] ne [lsort [list $from $to]]} {
                    lappend faults "$input drawn between $from and $to"
                }
                dict unset unused $input
            }
        }
        foreach input [dict keys $unused] {
            lappend faults "$input never drawn"
        }
        return $faults
    }

    # Answer, over every variant and every cover, the fewest trails, the
    # trail counts found and the faults of any cover.
    proc all_covers {text} {
        set counts {}
        set faults {}
        set fewest {}
        foreach edges [otkeep::pulldown_graphs $text] {
            lappend fewest [otkeep::fewest_trails $edges]
            foreach strips [otkeep::trail_covers $edges] {
                lappend counts [llength $strips]
                lappend faults {*}[cover_faults $edges $strips]
            }
        }
        return [list [lsort -unique $fewest] [lsort -unique $counts] [lsort -unique $faults]]
    }

    proc odd_vertices {text} {
        set edges [lindex [otkeep::pulldown_graphs $text] 0]
        set degree [dict create]
        foreach edge $edges {
            lassign $edge input top bottom
            dict incr degree $top
            dict incr degree $bottom
        }
        set odd 0
        dict for {vertex count} $degree {
            incr odd [expr {$count % 2}]
        }
        return $odd
    }

    proc winner {orient args} {
        return [otkeep::strip_text [dict get [otkeep::pick $args $orient] strips]]
    }

    # pulldown expressions of the catalogue and the odd-vertex cases

    variable four_odd {(A | B) & C & (D | E) | F}
    variable six_odd {(A | B) & C & (D | E) | F & (G | H) & I}

    test euler-series-pair {a series pair is one strip with dyn at one end and foot at the other} -body {
        summary {A & B}
    } -result {0 1 1 {dyn A n1 B foot}}

    test euler-four-parallel {four in parallel put foot at both ends and dyn in two regions} -body {
        summary {A | B | C | D}
    } -result {0 2 3 {foot A dyn B foot C dyn D foot}}

    test euler-dao21 {dao21 has one dyn region in the middle and foot at both ends} -body {
        summary {A1 & A2 | B1}
    } -result {0 1 2 {foot A1 n1 A2 dyn B1 foot}}

    test euler-dao22 {dao22 is one strip with one dyn region} -body {
        summary {A1 & A2 | B1 & B2}
    } -result {0 1 2 {foot A1 n1 A2 dyn B1 n2 B2 foot}}

    test euler-doa22 {doa22 is one strip with one dyn region between the two pairs} -body {
        summary {(A1 | A2) & (B1 | B2)}
    } -result {0 1 2 {foot A1 n1 B1 dyn B2 n1 A2 foot}}

    test euler-or8 {an 8-wide OR alternates foot and dyn with foot at both ends} -body {
        summary {A | B | C | D | E | F | G | H}
    } -result {0 4 5 {foot A dyn B foot C dyn D foot E dyn F foot G dyn H foot}}

    test euler-two-odd {a graph with two odd vertices is still one strip} -body {
        list [odd_vertices {(A | B) & C & (D | E)}] [lindex [summary {(A | B) & C & (D | E)}] 0]
    } -result {2 0}

    test euler-four-odd {a graph with four odd vertices needs two strips and one break} -body {
        variable four_odd
        list [odd_vertices $four_odd] [summary $four_odd]
    } -result {4 {1 2 2 {n1 A dyn B n1 C n2 D foot E n2 | dyn F foot}}}

    test euler-six-odd {a graph with six odd vertices needs three strips and two breaks} -body {
        variable six_odd
        list [odd_vertices $six_odd] [summary $six_odd]
    } -result {6 {2 2 2 {n1 A dyn B n1 C n2 D foot E n2 | dyn F n3 G n4 H n3 | n4 I foot}}}

    # every cover found is a cover, with the fewest trails

    foreach {name text trails} [list series {A & B} 1 or8 {A | B | C | D | E | F | G | H} 1 \
            dao22 {A1 & A2 | B1 & B2} 1 doa22 {(A1 | A2) & (B1 | B2)} 1 four-odd $four_odd 2] {
        test euler-covers-$name "every cover of $name uses each transistor once with $trails trails" -body \
            [list all_covers $text] -result [list $trails $trails {}]
    }

    test euler-covers-six-odd {every cover of the six-odd graph uses each transistor once with three trails} -body {
        variable six_odd
        all_covers $six_odd
    } -result {3 3 {}}

    # the check of a cover itself

    test euler-cover-faults {the cover check finds a reused, a missing and a misplaced transistor} -body {
        list [cover_faults {{A dyn n1} {B n1 foot}} {{dyn A n1 B foot}}] \
            [cover_faults {{A dyn n1} {B n1 foot}} {{dyn A n1 A dyn}}] \
            [cover_faults {{A dyn n1} {B n1 foot}} {{dyn A n1} {foot B dyn}}]
    } -result {{} {{A used twice or unknown} {B never drawn}} {{B drawn between foot and dyn}}}

    # orientation and its ties

    # Answer the winner of the two candidates given in both orders.
    proc both_orders {orient edges one two} {
        set one [otkeep::candidate $one $edges]
        set two [otkeep::candidate $two $edges]
        return [list [winner $orient $one $two] [winner $orient $two $one]]
    }

    proc orientations {orient} {
        set best [otkeep::pulldown_cover {A1 & A2 | B1} best]
        set flip [otkeep::pulldown_cover {A1 & A2 | B1} flip]
        return [list [winner $orient $best $flip] [winner $orient $flip $best]]
    }

    test euler-dao21-flip {the rejected orientation of dao21 has dyn at both ends} -body {
        summary {A1 & A2 | B1} flip
    } -result {0 2 1 {dyn A1 n1 A2 foot B1 dyn}}

    test euler-two-orientations {two candidate orientations in either order pick the same winner} -body {
        list [orientations best] [orientations flip]
    } -result {{{foot A1 n1 A2 dyn B1 foot} {foot A1 n1 A2 dyn B1 foot}} {{dyn A1 n1 A2 foot B1 dyn} {dyn A1 n1 A2 foot B1 dyn}}}

    # Each pair below differs in one criterion, the earlier ones equal.

    test euler-pick-breaks {fewer breaks win in either order} -body {
        both_orders best {{A dyn n1} {B n1 foot}} {{dyn A n1 B foot}} {{dyn A n1} {n1 B foot}}
    } -result {{dyn A n1 B foot} {dyn A n1 B foot}}

    test euler-pick-dyn {fewer dyn regions win in either order} -body {
        both_orders best {{A dyn foot} {B dyn foot}} {{foot A dyn B foot}} {{dyn A foot B dyn}}
    } -result {{foot A dyn B foot} {foot A dyn B foot}}

    test euler-pick-foot-end {a foot region at the right end wins in either order} -body {
        both_orders best {{A dyn n1} {B n1 foot} {C dyn foot}} {{n1 A dyn C foot B n1}} {{foot B n1 A dyn C foot}}
    } -result {{foot B n1 A dyn C foot} {foot B n1 A dyn C foot}}

    test euler-pick-foot-end-strips {with two strips the one ending in foot goes last, in either order} -body {
        both_orders best {{A dyn n1} {B n1 foot} {C dyn foot}} {{n1 A dyn C foot} {n1 B foot}} {{foot B n1} {n1 A dyn C foot}}
    } -result {{n1 A dyn C foot | n1 B foot} {n1 A dyn C foot | n1 B foot}}

    test euler-pick-names {the input names in order break a tie in either order} -body {
        both_orders best {{A dyn foot} {B dyn foot}} {{foot A dyn B foot}} {{foot B dyn A foot}}
    } -result {{foot A dyn B foot} {foot A dyn B foot}}

    test euler-pick-names-dictionary {names are compared in dictionary order, A2 before A10} -body {
        both_orders best {{A2 dyn foot} {A10 dyn foot}} {{foot A2 dyn A10 foot}} {{foot A10 dyn A2 foot}}
    } -result {{foot A2 dyn A10 foot} {foot A2 dyn A10 foot}}

    test euler-pick-flip-dyn {the flipped orientation takes more dyn regions in either order} -body {
        both_orders flip {{A dyn foot} {B dyn foot}} {{foot A dyn B foot}} {{dyn A foot B dyn}}
    } -result {{dyn A foot B dyn} {dyn A foot B dyn}}

    # refusals

    test euler-malformed {empty and malformed expressions fail with a clear error} -body {
        join [lmap text {{} {A &} {(A | B} {A & A}} {refusal otkeep::pulldown_cover $text}] \n
    } -result [join {
        {otkeep: malformed expression '': it is empty}
        {otkeep: malformed expression 'A &': it ends too soon}
        {otkeep: malformed expression '(A | B': missing ')'}
        {otkeep: malformed expression 'A & A': input A appears twice, and each input drives one transistor}
    } \n]

    test euler-ten-classes {ten edge classes are enumerated and eleven refused, while parallel transistors count once} -body {
        list [lindex [summary {A & B & C & D & E & F & G & H & I & J}] 1] \
            [refusal otkeep::pulldown_cover {A & B & C & D & E & F & G & H & I & J & K}] \
            [lrange [summary {A | B | C | D | E | F | G | H | I | J | K}] 0 2]
    } -result {1 {otkeep: the pull-down has 11 edge classes, each the parallel transistors between two nodes; the trail cover is enumerated and takes at most 10} {0 6 6}}

    # fingers

    proc fingered {text fingers} {
        set result {}
        foreach orient {best flip} {
            set cover [otkeep::pulldown_cover $text $orient $fingers]
            lappend result $orient [dict get $cover breaks] [dict get $cover dyn] \
                [llength [dict get $cover edges]] [cover_faults [dict get $cover edges] [dict get $cover strips]]
        }
        return $result
    }

    test euler-fingers-dand4 {dand4_2 shares one dyn region between both A fingers, and the flip has two} -body {
        list [summary {A & B & C & D} best 2] [summary {A & B & C & D} flip 2]
    } -result {{0 1 2 {foot D_1 n1 C_1 n2 B_1 n3 A_1 dyn A_2 n4 B_2 n5 C_2 n6 D_2 foot}} {0 2 1 {dyn A_1 n1 B_1 n2 C_1 n3 D_1 foot D_2 n4 C_2 n5 B_2 n6 A_2 dyn}}}

    test euler-fingers-five-stack {a two-finger five-stack, ten classes, is one strip with one dyn region, two flipped} -body {
        fingered {A & B & C & D & E} 2
    } -result {best 0 1 10 {} flip 0 2 10 {}}

    test euler-fingers-sixteen {the sixteen fingers of an eight-input OR are one class, with eight dyn regions and nine flipped} -body {
        list [fingered {A | B | C | D | E | F | G | H} 2] \
            [dict size [otkeep::edge_classes [otkeep::finger_edges [dict get [otkeep::pulldown_cover {A | B | C | D | E | F | G | H}] edges] 2]]]
    } -result {{best 0 8 16 {} flip 0 9 16 {}} 1}

    test euler-fingers-copies {each copy keeps the stack order of the one-finger pick, with nodes of its own} -body {
        otkeep::finger_edges {{A dyn n1} {B n1 foot}} 2
    } -result {{A_1 dyn n1_1} {B_1 n1_1 foot} {A_2 dyn n1_2} {B_2 n1_2 foot}}

    test euler-fingers-refused {a finger count that the catalogue does not allow is refused} -body {
        join [lmap count {0 3 two} {refusal otkeep::pulldown_cover {A & B} best $count}] \n
    } -result [join {
        {otkeep: '0' fingers for the pull-down 'A & B'; the catalogue allows 1 or 2}
        {otkeep: '3' fingers for the pull-down 'A & B'; the catalogue allows 1 or 2}
        {otkeep: 'two' fingers for the pull-down 'A & B'; the catalogue allows 1 or 2}
    } \n]

    test euler-pick-refusals {an empty candidate list and an unknown orientation are refused} -body {
        list [refusal otkeep::pick {}] [refusal otkeep::pick [list [otkeep::pulldown_cover {A & B}]] sideways]
    } -result {{otkeep: no candidate cover to pick from} {otkeep: unknown orientation 'sideways'; use best or flip}}

    test euler-no-edges {a graph without transistors is refused} -body {
        refusal otkeep::trail_covers {}
    } -result {otkeep: the pull-down has no transistor}

    # the committed report

    proc report_body {path} {
        set channel [open $path]
        set lines [lrange [split [read $channel] \n] 1 end]
        close $channel
        return [join $lines \n]
    }

    proc junctions_current {} {
        variable root
        set committed [file join $root reports junctions.txt]
        if {![file exists $committed]} {
            return "reports/junctions.txt is missing"
        }
        set fresh [file join $root build tests junctions.txt]
        file mkdir [file dirname $fresh]
        exec tclsh [file join $root scripts junctions.tcl] $fresh
        return [expr {[report_body $committed] eq [report_body $fresh] ? "current" : "stale"}]
    }

    test euler-junctions-report {reports/junctions.txt is what scripts/junctions.tcl writes now} -body {
        junctions_current
    } -result current
}

cleanupTests
