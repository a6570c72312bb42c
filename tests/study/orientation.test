package require tcltest
namespace import tcltest::*

# Keep every variable inside procs: tests/all.tcl sources this file at
# global level, where a test body's variables would reach its own.
namespace eval ::otkeep::orientation_test {
    namespace import ::tcltest::*

    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

    # the hand calculation must agree within this share, and a fresh report
    # with the committed one within the drift
    variable tolerance 0.10
    variable drift 0.005
    variable number {-?[0-9]+(?:\.[0-9]+)?(?:[eE][-+]?[0-9]+)?}

    proc path {args} {
        variable root
        return [file join $root {*}$args]
    }

    proc read_text {path} {
        if {![file exists $path]} {
            error "[file tail $path] is missing at $path"
        }
        set channel [open $path]
        set text [read $channel]
        close $channel
        return $text
    }

    proc case {name} {
        return [read_text [path tests cases $name]]
    }

    # Runs a check and answers pass, or fail with its problems or error.
    proc verdict {script} {
        if {[catch {uplevel 1 $script} problems]} {
            return "fail: $problems"
        }
        if {[llength $problems] == 0} {
            return pass
        }
        return "fail: [join $problems {; }]"
    }

    # reading the report

    proc value {text pattern what} {
        variable number
        set pattern [string map [list NUMBER ($number)] $pattern]
        set values [lrange [regexp -inline -- "^$pattern\$" $text] 1 end]
        if {[llength $values] == 0} {
            error "unreadable $what '$text'"
        }
        foreach value $values {
            if {![string is double -strict $value]} {
                error "unreadable $what '$text'"
            }
        }
        return $values
    }

    # Answers the report as a dict of its orientations and its hand
    # calculation.  A missing section or field, a field twice or a line
    # out of its place is an error.
    proc parse_report {text} {
        set lines [split [string trimright $text \n] \n]
        if {![regexp {^made by .+ at commit \S+} [lindex $lines 0]]} {
            error "the report does not begin with the command and commit that made it"
        }
        set sections [dict create]
        set section ""
        foreach line [lrange $lines 1 end] {
            if {$line eq ""} continue
            if {[regexp {^(chosen|flip) orientation$|^(hand) calculation$} $line -> orientation hand]} {
                set section "$orientation$hand"
                if {[dict exists $sections $section]} {
                    error "the report has two '$line' sections"
                }
                dict set sections $section [dict create]
            } elseif {[regexp {^  (\S+(?: \S+)*)  +(\S.*)$} $line -> key text]} {
                if {$section eq ""} {
                    error "the report has a field before its first section: $line"
                }
                if {[dict exists $sections $section $key]} {
                    error "the report's $section section has '$key' twice"
                }
                dict set sections $section $key $text
            } elseif {$section ne "" || [string index $line 0] eq " "} {
                error "unparsed line in the report: $line"
            }
        }
        set report [dict create]
        foreach section {chosen flip hand} {
            if {![dict exists $sections $section]} {
                error "the report has no $section section"
            }
        }
        foreach orientation {chosen flip} {
            set fields [dict get $sections $orientation]
            foreach key {cell strip {dyn regions} {C of dyn}} {
                if {![dict exists $fields $key]} {
                    error "the report's $orientation section has no '$key'"
                }
            }
            if {![regexp {^[0-9]+$} [dict get $fields {dyn regions}]]} {
                error "unreadable dyn regions '[dict get $fields {dyn regions}]'"
            }
            dict set report $orientation [dict create cell [dict get $fields cell] strip [dict get $fields strip] \
                regions [dict get $fields {dyn regions}] c [value [dict get $fields {C of dyn}] {NUMBER fF} "C of dyn"]]
        }
        set fields [dict get $sections hand]
        foreach key {{hand difference} {simulated difference} ratio} {
            if {![dict exists $fields $key]} {
                error "the report's hand calculation has no '$key'"
            }
        }
        lassign [value [dict get $fields {hand difference}] {NUMBER fF, junctions NUMBER fF and wire NUMBER fF} "hand difference"] \
            total junctions wire
        lassign [value [dict get $fields ratio] {NUMBER, allowed NUMBER to NUMBER} ratio] ratio low high
        dict set report hand [dict create total $total junctions $junctions wire $wire ratio $ratio low $low high $high \
            simulated [value [dict get $fields {simulated difference}] {NUMBER fF} "simulated difference"]]
        return $report
    }

    proc report {path} {
        return [parse_report [read_text $path]]
    }

    # Answers {cell {orient dyn strip}} for each row of reports/junctions.txt.
    proc parse_junctions {text} {
        set rows [dict create]
        set header 0
        foreach line [split $text \n] {
            if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
            if {[regexp -all -inline {\S+} $line] eq {cell orient breaks dyn foot strip}} {
                set header 1
            } elseif {$header && [regexp {^(\S+) +(best|flip) +[0-9]+ +([0-9]+) +[0-9]+  (\S.*)$} $line -> cell orient dyn strip]} {
                dict set rows $cell [dict create orient $orient dyn $dyn strip $strip]
            } else {
                error "unreadable line in the junction report: $line"
            }
        }
        if {[dict size $rows] == 0} {
            error "the junction report has no rows"
        }
        return $rows
    }

    # checks, each answering its problems

    proc check_smaller {report} {
        set chosen [dict get $report chosen c]
        set flip [dict get $report flip c]
        if {$chosen < $flip} {
            return {}
        }
        return [list "the chosen orientation has $chosen fF on dyn, not less than the flip's $flip fF"]
    }

    proc check_counts {report junctions} {
        set problems {}
        foreach orientation {chosen flip} {
            set cell [dict get $report $orientation cell]
            if {![dict exists $junctions $cell]} {
                return [list "the junction report has no row for $cell"]
            }
            set regions($orientation) [dict get $junctions $cell dyn]
            foreach {key field} {regions dyn strip strip} {
                set stated [dict get $report $orientation $key]
                if {$stated ne [dict get $junctions $cell $field]} {
                    lappend problems "$cell has $key '$stated' in the study but '[dict get $junctions $cell $field]' in the junction report"
                }
            }
        }
        if {$regions(chosen) == $regions(flip)} {
            lappend problems "both orientations have $regions(chosen) dyn regions"
            return $problems
        }
        set fewer [expr {$regions(chosen) < $regions(flip) ? "chosen" : "flip"}]
        set smaller [expr {[dict get $report chosen c] < [dict get $report flip c] ? "chosen" : "flip"}]
        if {$fewer ne $smaller} {
            lappend problems "the $fewer orientation has fewer dyn regions but the $smaller orientation has the smaller C"
        }
        return $problems
    }

    # The printed figures are rounded to 0.1 aF, hence the small slack on
    # the sums.
    proc check_agreement {report} {
        variable tolerance
        set problems {}
        set hand [dict get $report hand]
        dict with hand {}
        if {abs($low - (1 - $tolerance)) > 1e-9 || abs($high - (1 + $tolerance)) > 1e-9} {
            lappend problems "the report allows $low to $high, the test [expr {1 - $tolerance}] to [expr {1 + $tolerance}]"
        }
        if {abs($junctions + $wire - $total) > 2e-4} {
            lappend problems "junctions $junctions fF and wire $wire fF do not add up to $total fF"
        }
        set difference [expr {[dict get $report flip c] - [dict get $report chosen c]}]
        if {abs($difference - $simulated) > 2e-4} {
            lappend problems "the simulated difference is $simulated fF, but the C of dyn differ by $difference fF"
        }
        if {$total <= 0} {
            lappend problems "the hand difference $total fF is not positive"
            return $problems
        }
        set recomputed [expr {$difference / $total}]
        if {abs($recomputed - $ratio) > 2e-3} {
            lappend problems "the ratio is printed as $ratio but is [format %.4f $recomputed]"
        }
        if {abs($recomputed - 1) > $tolerance} {
            lappend problems [format "the simulated difference %.4f fF is %.4f times the hand calculation %.4f fF, outside %.2f to %.2f" \
                $difference $recomputed $total [expr {1 - $tolerance}] [expr {1 + $tolerance}]]
        }
        return $problems
    }

    # Compares two reports past their first line: the words must match and
    # every number within the drift.
    proc check_current {fresh committed} {
        variable number
        variable drift
        set fresh [lrange [split [string trimright $fresh \n] \n] 1 end]
        set committed [lrange [split [string trimright $committed \n] \n] 1 end]
        if {[llength $fresh] != [llength $committed]} {
            return [list "the fresh report has [llength $fresh] lines after its first, the committed one [llength $committed]"]
        }
        set problems {}
        foreach new $fresh old $committed {
            if {[regsub -all -- $number $new #] ne [regsub -all -- $number $old #]} {
                lappend problems "'$new' differs from the committed '$old'"
                continue
            }
            foreach a [regexp -all -inline -- $number $new] b [regexp -all -inline -- $number $old] {
                if {abs($a - $b) > $drift * max(abs($a), abs($b))} {
                    lappend problems "'$new' differs from the committed '$old' by more than [expr {$drift * 100}]%"
                    break
                }
            }
        }
        return $problems
    }

    # the study's report

    test orientation-chosen-smaller {the chosen orientation of dao21_1 has the smaller C of dyn} -body {
        verdict {check_smaller [report [path build study orientation.txt]]}
    } -result pass

    test orientation-junction-counts {the orientation with fewer dyn regions in reports/junctions.txt has the smaller C} -body {
        verdict {check_counts [report [path build study orientation.txt]] [parse_junctions [read_text [path reports junctions.txt]]]}
    } -result pass

    test orientation-hand-agreement {the simulated C(flip) - C(chosen) is within 10% of the hand calculation} -body {
        verdict {check_agreement [report [path build study orientation.txt]]}
    } -result pass

    test orientation-committed-current {reports/orientation.txt holds the figures of the study's run within 0.5%} -body {
        verdict {
            report [path reports orientation.txt]
            check_current [read_text [path build study orientation.txt]] [read_text [path reports orientation.txt]]
        }
    } -result pass

    # the checks on made-up reports

    # the three checks of one report against the made-up junction report
    proc every_check {name} {
        set report [parse_report [case $name]]
        set junctions [parse_junctions [case orientation_junctions.txt]]
        return [list [verdict {check_smaller $report}] [verdict {check_counts $report $junctions}] [verdict {check_agreement $report}]]
    }

    test orientation-case-good {a consistent report passes every check} -body {
        every_check orientation_good.txt
    } -result {pass pass pass}

    test orientation-case-flip-first {the flip section before the chosen one passes every check} -body {
        every_check orientation_flip_first.txt
    } -result {pass pass pass}

    test orientation-case-swapped {a chosen orientation with the larger C fails the order and count checks} -body {
        lrange [every_check orientation_swapped.txt] 0 1
    } -result {{fail: the chosen orientation has 4.5000 fF on dyn, not less than the flip's 4.0000 fF} {fail: the chosen orientation has fewer dyn regions but the flip orientation has the smaller C}}

    test orientation-case-counts-reversed {a junction report that gives the flip fewer dyn regions fails the count check} -body {
        verdict {check_counts [parse_report [case orientation_good.txt]] [parse_junctions [case orientation_junctions_reversed.txt]]}
    } -match glob -result {fail: *the flip orientation has fewer dyn regions but the chosen orientation has the smaller C}

    test orientation-case-ratio-high {a ratio of 1.1006 fails} -body {
        verdict {check_agreement [parse_report [case orientation_ratio_high.txt]]}
    } -match glob -result {fail: *1.1006 times the hand calculation*}

    test orientation-case-ratio-low {a ratio of 0.8994 fails} -body {
        verdict {check_agreement [parse_report [case orientation_ratio_low.txt]]}
    } -match glob -result {fail: *0.8994 times the hand calculation*}

    test orientation-case-ratio-inside {ratios of 1.0994 and 0.9006 pass} -body {
        list [verdict {check_agreement [parse_report [case orientation_ratio_inside_high.txt]]}] \
            [verdict {check_agreement [parse_report [case orientation_ratio_inside_low.txt]]}]
    } -result {pass pass}

    test orientation-case-loose-tolerance {a report that allows 0.70 to 1.30 fails} -body {
        verdict {check_agreement [parse_report [case orientation_loose_tolerance.txt]]}
    } -match glob -result {fail: the report allows 0.70 to 1.30, the test 0.9 to 1.1}

    test orientation-case-missing-section {a report without its flip section fails to read} -body {
        verdict {parse_report [case orientation_missing_flip.txt]}
    } -result {fail: the report has no flip section}

    test orientation-case-garbled-number {a garbled C of dyn fails to read} -body {
        verdict {parse_report [case orientation_garbled_number.txt]}
    } -result {fail: unreadable C of dyn '4.00.0 fF'}

    test orientation-case-missing-report {a missing report fails} -body {
        verdict {report [path tests cases orientation_absent.txt]}
    } -match glob -result {fail: orientation_absent.txt is missing at *}

    test orientation-case-drift-high {a number 0.51% above the committed one fails} -body {
        verdict {check_current [case orientation_drift_high.txt] [case orientation_good.txt]}
    } -match glob -result {fail: '  C of dyn              4.0204 fF' differs from the committed *by more than 0.5%}

    test orientation-case-drift-low {a number 0.51% below the committed one fails} -body {
        verdict {check_current [case orientation_drift_low.txt] [case orientation_good.txt]}
    } -match glob -result {fail: '  C of dyn              4.4770 fF' differs from the committed *by more than 0.5%}

    test orientation-case-drift-within {numbers within 0.49% and another commit line pass} -body {
        verdict {check_current [case orientation_drift_within.txt] [case orientation_good.txt]}
    } -result pass

    test orientation-case-drift-order {the same figures in another order fail the comparison} -body {
        verdict {check_current [case orientation_flip_first.txt] [case orientation_good.txt]}
    } -match glob -result {fail: *differs from the committed*}
}

cleanupTests
