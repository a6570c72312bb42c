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

    # Answers the report as a dict of its cells, each a dict of its
    # orientations and its hand calculation.  A missing section or field, a
    # field twice or a line out of its place is an error.
    proc parse_report {text} {
        set lines [split [string trimright $text \n] \n]
        if {![regexp {^made by .+ at commit \S+} [lindex $lines 0]]} {
            error "the report does not begin with the command and commit that made it"
        }
        set sections [dict create]
        set cells {}
        set section ""
        foreach line [lrange $lines 1 end] {
            if {$line eq ""} continue
            if {[regexp {^(\S+) (chosen|flip) orientation$|^(\S+) (hand) calculation$|^junction (model)$} $line -> \
                    cell orientation owner hand model]} {
                set section [string trim "$cell$owner $orientation$hand$model"]
                if {[dict exists $sections $section]} {
                    error "the report has two '$line' sections"
                }
                dict set sections $section [dict create]
                if {$model eq "" && "$cell$owner" ni $cells} {
                    lappend cells $cell$owner
                }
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
        if {[llength $cells] == 0} {
            error "the report has no cell"
        }
        set report [dict create]
        foreach cell $cells {
            foreach part {chosen flip hand} {
                if {![dict exists $sections "$cell $part"]} {
                    error "the report has no $cell $part section"
                }
            }
            foreach orientation {chosen flip} {
                set fields [dict get $sections "$cell $orientation"]
                foreach key {cell strip {dyn regions} {C of dyn}} {
                    if {![dict exists $fields $key]} {
                        error "the report's $cell $orientation section has no '$key'"
                    }
                }
                if {![regexp {^[0-9]+$} [dict get $fields {dyn regions}]]} {
                    error "unreadable dyn regions '[dict get $fields {dyn regions}]'"
                }
                dict set report $cell $orientation [dict create cell [dict get $fields cell] strip [dict get $fields strip] \
                    regions [dict get $fields {dyn regions}] c [value [dict get $fields {C of dyn}] {NUMBER fF} "C of dyn"]]
            }
            if {[dict get $report $cell chosen cell] ne $cell} {
                error "the report's $cell chosen section names [dict get $report $cell chosen cell]"
            }
            set fields [dict get $sections "$cell hand"]
            foreach key {{hand difference} {simulated difference} ratio} {
                if {![dict exists $fields $key]} {
                    error "the report's $cell hand calculation has no '$key'"
                }
            }
            lassign [value [dict get $fields {hand difference}] {NUMBER fF, junctions NUMBER fF and wire NUMBER fF} "hand difference"] \
                total junctions wire
            lassign [value [dict get $fields ratio] {NUMBER, allowed NUMBER to NUMBER} ratio] ratio low high
            dict set report $cell hand [dict create total $total junctions $junctions wire $wire ratio $ratio low $low high $high \
                simulated [value [dict get $fields {simulated difference}] {NUMBER fF} "simulated difference"]]
        }
        return $report
    }

    proc report {path} {
        return [parse_report [read_text $path]]
    }

    # one cell of the study's report
    proc study {cell} {
        set report [report [path build study orientation.txt]]
        if {![dict exists $report $cell]} {
            error "the study's report has no $cell"
        }
        return [dict get $report $cell]
    }

    # Runs a check on one cell of the study's report, the count check
    # against reports/junctions.txt.
    proc study_verdict {check cell} {
        verdict {
            set arguments [list [study $cell]]
            if {$check eq "check_counts"} {
                lappend arguments [parse_junctions [read_text [path reports junctions.txt]]]
            }
            $check {*}$arguments
        }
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

    proc check_cells {report cells} {
        set problems {}
        foreach cell $cells {
            if {![dict exists $report $cell]} {
                lappend problems "the report has no $cell"
            }
        }
        foreach cell [dict keys $report] {
            if {$cell ni $cells} {
                lappend problems "the report has $cell, which the study does not cover"
            }
        }
        return $problems
    }

    proc check_smaller {study} {
        set chosen [dict get $study chosen c]
        set flip [dict get $study flip c]
        if {$chosen < $flip} {
            return {}
        }
        return [list "the chosen orientation has $chosen fF on dyn, not less than the flip's $flip fF"]
    }

    proc check_counts {study junctions} {
        set problems {}
        foreach orientation {chosen flip} orient {best flip} {
            set cell [dict get $study $orientation cell]
            if {![dict exists $junctions $cell]} {
                return [list "the junction report has no row for $cell"]
            }
            if {[dict get $junctions $cell orient] ne $orient} {
                lappend problems "$cell is the $orientation orientation in the study but [dict get $junctions $cell orient] in the junction report"
            }
            set regions($orientation) [dict get $junctions $cell dyn]
            foreach {key field} {regions dyn strip strip} {
                set stated [dict get $study $orientation $key]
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
        set smaller [expr {[dict get $study chosen c] < [dict get $study flip c] ? "chosen" : "flip"}]
        if {$fewer ne $smaller} {
            lappend problems "the $fewer orientation has fewer dyn regions but the $smaller orientation has the smaller C"
        }
        return $problems
    }

    # The printed figures are rounded to 0.1 aF, hence the small slack on
    # the sums.
    proc check_agreement {study} {
        variable tolerance
        set problems {}
        set hand [dict get $study hand]
        dict with hand {}
        if {abs($low - (1 - $tolerance)) > 1e-9 || abs($high - (1 + $tolerance)) > 1e-9} {
            lappend problems "the report allows $low to $high, the test [expr {1 - $tolerance}] to [expr {1 + $tolerance}]"
        }
        if {abs($junctions + $wire - $total) > 2e-4} {
            lappend problems "junctions $junctions fF and wire $wire fF do not add up to $total fF"
        }
        set difference [expr {[dict get $study flip c] - [dict get $study chosen c]}]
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

    variable cells {otkeep_dao21_1 otkeep_doa22_1}

    test orientation-cells {the study's report covers dao21_1 and doa22_1 and no other cell} -body {
        verdict {check_cells [report [path build study orientation.txt]] $cells}
    } -result pass

    foreach cell $cells {
        test orientation-chosen-smaller-$cell "the chosen orientation of $cell has the smaller C of dyn" -body \
            [list study_verdict check_smaller $cell] -result pass

        test orientation-junction-counts-$cell "the orientation of $cell with fewer dyn regions in reports/junctions.txt has the smaller C" \
            -body [list study_verdict check_counts $cell] -result pass

        test orientation-hand-agreement-$cell "the simulated C(flip) - C(chosen) of $cell is within 10% of the hand calculation" \
            -body [list study_verdict check_agreement $cell] -result pass
    }
    unset cell

    test orientation-committed-current {reports/orientation.txt holds the figures of the study's run within 0.5%} -body {
        verdict {
            report [path reports orientation.txt]
            check_current [read_text [path build study orientation.txt]] [read_text [path reports orientation.txt]]
        }
    } -result pass

    # the study script's bench and log readers

    # The script defines its procedures globally, so they run in an
    # interpreter of their own.
    variable script [interp create]
    $script eval [list source [path studies orientation.tcl]]

    proc in_script {command args} {
        variable script
        return [verdict {$script eval [list $command {*}$args]}]
    }

    proc instance {node cell} {
        return "xdoa22_flip low low low low clk 0 0 vpwr vpwr x $node $cell"
    }

    proc on_bench {cell node} {
        return [in_script bench_instance [read_text [path benches orientation.sp]] $cell $node]
    }

    # the measures that the script reads from a log, or its error
    proc measures {text names} {
        variable script
        if {[catch {$script eval [list read_log $text orientation_run.log $names]} result]} {
            return "fail: $result"
        }
        return [dict get $result measures]
    }

    test orientation-bench-instances {the bench puts each studied cell on its own dyn node} -body {
        list [on_bench otkeep_dao21_1 dyn_dao21_chosen] [on_bench otkeep_dao21_1_flip dyn_dao21_flip] \
            [on_bench otkeep_doa22_1 dyn_doa22_chosen] [on_bench otkeep_doa22_1_flip dyn_doa22_flip]
    } -result {pass pass pass pass}

    test orientation-bench-other-cell {an instance of dao21_1 on the doa22_1 flip's node fails} -body {
        in_script bench_instance [instance dyn_doa22_flip otkeep_dao21_1_flip] otkeep_doa22_1_flip dyn_doa22_flip
    } -result {fail: orientation: benches/orientation.sp puts otkeep_dao21_1_flip on dyn_doa22_flip, not otkeep_doa22_1_flip}

    test orientation-bench-no-instance {a bench whose only instance is on a longer node name fails} -body {
        in_script bench_instance [instance dyn_doa22_flip2 otkeep_doa22_1_flip] otkeep_doa22_1_flip dyn_doa22_flip
    } -result {fail: orientation: benches/orientation.sp has 0 instances on dyn_doa22_flip, the study takes one}

    test orientation-bench-two-instances {two instances on one node fail} -body {
        in_script bench_instance [instance dyn_doa22_flip otkeep_doa22_1_flip]\n[instance dyn_doa22_flip otkeep_doa22_1_flip] \
            otkeep_doa22_1_flip dyn_doa22_flip
    } -result {fail: orientation: benches/orientation.sp has 2 instances on dyn_doa22_flip, the study takes one}

    test orientation-log-long-name {a measure name that fills ngspice's column is read} -body {
        measures [case orientation_run.log] {c_dyn_doa22_chosen_ff c_dyn_doa22_flip_ff}
    } -result {t10_doa22_chosen 8.00000e-10 t90_doa22_chosen 6.80000e-09 c_dyn_doa22_chosen_ff 4.20000e+00 c_dyn_doa22_flip_ff 4.70000e+00}

    test orientation-log-missing-measure {a measure missing from the log fails} -body {
        measures [case orientation_run.log] {c_dyn_doa22_chosen_ff c_dyn_dao21_flip_ff}
    } -result {fail: orientation: measure c_dyn_dao21_flip_ff is missing from orientation_run.log}

    test orientation-log-garbled-measure {a garbled value of a long measure name fails} -body {
        measures [string map {4.20000e+00 4.2.0000e+00} [case orientation_run.log]] c_dyn_doa22_chosen_ff
    } -result {fail: orientation: measure c_dyn_doa22_chosen_ff 4.2.0000e+00 in orientation_run.log}

    # the checks on made-up reports

    # the three checks of one cell of a report against a made-up junction
    # report
    proc checks {name cell {junctions orientation_junctions.txt}} {
        set study [dict get [parse_report [case $name]] $cell]
        set junctions [parse_junctions [case $junctions]]
        return [list [verdict {check_smaller $study}] [verdict {check_counts $study $junctions}] [verdict {check_agreement $study}]]
    }

    # the three checks of each of the study's cells
    proc every_check {name} {
        variable cells
        return [lmap cell $cells {checks $name $cell}]
    }

    test orientation-case-good {a consistent report passes every check} -body {
        list [verdict {check_cells [parse_report [case orientation_good.txt]] $cells}] {*}[every_check orientation_good.txt]
    } -result {pass {pass pass pass} {pass pass pass}}

    test orientation-case-flip-first {flip sections before the chosen ones pass every check} -body {
        every_check orientation_flip_first.txt
    } -result {{pass pass pass} {pass pass pass}}

    test orientation-case-cells-reversed {doa22_1 before dao21_1 passes every check} -body {
        list [verdict {check_cells [parse_report [case orientation_cells_reversed.txt]] $cells}] {*}[every_check orientation_cells_reversed.txt]
    } -result {pass {pass pass pass} {pass pass pass}}

    test orientation-case-swapped {a doa22_1 chosen orientation with the larger C fails the order and count checks, and dao21_1 still passes} -body {
        list [checks orientation_swapped.txt otkeep_dao21_1] {*}[lrange [checks orientation_swapped.txt otkeep_doa22_1] 0 1]
    } -result {{pass pass pass} {fail: the chosen orientation has 4.7000 fF on dyn, not less than the flip's 4.2000 fF} {fail: the chosen orientation has fewer dyn regions but the flip orientation has the smaller C}}

    test orientation-case-equal {a doa22_1 chosen orientation with the flip's C fails the order and count checks} -body {
        lrange [checks orientation_equal.txt otkeep_doa22_1] 0 1
    } -result {{fail: the chosen orientation has 4.7000 fF on dyn, not less than the flip's 4.7000 fF} {fail: the chosen orientation has fewer dyn regions but the flip orientation has the smaller C}}

    test orientation-case-counts-reversed {a junction report that gives each flip fewer dyn regions fails the count check of both cells} -body {
        list [lindex [checks orientation_good.txt otkeep_dao21_1 orientation_junctions_reversed.txt] 1] \
            [lindex [checks orientation_good.txt otkeep_doa22_1 orientation_junctions_reversed.txt] 1]
    } -match glob -result {{fail: *the flip orientation has fewer dyn regions but the chosen orientation has the smaller C} {fail: *the flip orientation has fewer dyn regions but the chosen orientation has the smaller C}}

    test orientation-case-counts-equal {a junction report that gives both doa22_1 orientations one dyn region fails its count check} -body {
        list [lindex [checks orientation_good.txt otkeep_dao21_1 orientation_junctions_equal.txt] 1] \
            [lindex [checks orientation_good.txt otkeep_doa22_1 orientation_junctions_equal.txt] 1]
    } -result {pass {fail: otkeep_doa22_1_flip has regions '2' in the study but '1' in the junction report; both orientations have 1 dyn regions}}

    test orientation-case-flip-named-best {a doa22_1 flip section that names the chosen cell fails the count check} -body {
        lindex [checks orientation_flip_named_best.txt otkeep_doa22_1] 1
    } -match glob -result {fail: otkeep_doa22_1 is the flip orientation in the study but best in the junction report*}

    test orientation-case-ratio-high {a doa22_1 ratio of 1.1006 fails} -body {
        verdict {check_agreement [dict get [parse_report [case orientation_ratio_high.txt]] otkeep_doa22_1]}
    } -match glob -result {fail: *1.1006 times the hand calculation*}

    test orientation-case-ratio-low {a doa22_1 ratio of 0.8994 fails} -body {
        verdict {check_agreement [dict get [parse_report [case orientation_ratio_low.txt]] otkeep_doa22_1]}
    } -match glob -result {fail: *0.8994 times the hand calculation*}

    test orientation-case-ratio-inside {doa22_1 ratios of 1.0994 and 0.9006 pass} -body {
        list [verdict {check_agreement [dict get [parse_report [case orientation_ratio_inside_high.txt]] otkeep_doa22_1]}] \
            [verdict {check_agreement [dict get [parse_report [case orientation_ratio_inside_low.txt]] otkeep_doa22_1]}]
    } -result {pass pass}

    test orientation-case-loose-tolerance {a report that allows dao21_1 0.70 to 1.30 fails} -body {
        verdict {check_agreement [dict get [parse_report [case orientation_loose_tolerance.txt]] otkeep_dao21_1]}
    } -match glob -result {fail: the report allows 0.70 to 1.30, the test 0.9 to 1.1}

    test orientation-case-missing-section {a report without the doa22_1 flip section fails to read} -body {
        verdict {parse_report [case orientation_missing_flip.txt]}
    } -result {fail: the report has no otkeep_doa22_1 flip section}

    test orientation-case-missing-cell {a report without doa22_1 fails the cell check} -body {
        verdict {check_cells [parse_report [case orientation_missing_cell.txt]] $cells}
    } -result {fail: the report has no otkeep_doa22_1}

    test orientation-case-extra-cell {a report with a third cell fails the cell check} -body {
        verdict {check_cells [parse_report [case orientation_extra_cell.txt]] $cells}
    } -result {fail: the report has otkeep_dao22_1, which the study does not cover}

    test orientation-case-wrong-cell {a doa22_1 chosen section that names dao21_1 fails to read} -body {
        verdict {parse_report [case orientation_wrong_cell.txt]}
    } -result {fail: the report's otkeep_doa22_1 chosen section names otkeep_dao21_1}

    test orientation-case-garbled-number {a garbled C of dyn fails to read} -body {
        verdict {parse_report [case orientation_garbled_number.txt]}
    } -result {fail: unreadable C of dyn '4.20.0 fF'}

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
        verdict {check_current [case orientation_cells_reversed.txt] [case orientation_good.txt]}
    } -match glob -result {fail: *differs from the committed*}

    interp delete $script
}

cleanupTests
