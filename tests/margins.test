package require tcltest
namespace import tcltest::*

# Keep every variable inside procs: tests/all.tcl sources this file at
# global level, where a test body's variables would reach its own.
namespace eval ::otkeep::margins_test {
    namespace import ::tcltest::*

    variable root [file dirname [file dirname [file normalize [info script]]]]
    uplevel #0 [list source [file join $root char models.tcl]]
    source [file join $root benches margins_post.tcl]
    source [file join $root checks fault_matrix.tcl]

    proc path {name} {
        variable root
        return [file join $root tests cases $name]
    }

    proc attempt {script} {
        if {[catch {uplevel 1 $script} result]} {
            return "fail: $result"
        }
        return $result
    }

    proc delay {lib slew load {cell otkeep_dand2_1} {pin CLK}} {
        attempt {
            set library [::otkeep::margins_post::read_liberty [path $lib]]
            ::otkeep::margins_post::liberty_delay $library [path $lib] $cell $slew $load $pin
        }
    }

    proc figures {log {vdd 1.6} {deck margins_deck.sp} {lib margins_small.lib} {key lines}} {
        attempt {dict get [::otkeep::margins_post::figures [path $deck] [path $log] [path $lib] $vdd] $key}
    }

    # deck

    proc sets {cell} {
        set sets [::otkeep::margins::vectors $cell]
        set answer {}
        foreach kind {paths stacks} {
            lappend answer [lmap vector [dict get $sets $kind] {
                join [lmap pin [dict keys $vector] {expr {[dict get $vector $pin] ? $pin : [continue]}}] ""
            }]
        }
        return $answer
    }

    test margins-vectors-and {dand4_1 has one path and four stacks, each leaving one input low} -body {
        sets otkeep_dand4_1
    } -result {ABCD {BCD ACD ABD ABC}}

    test margins-vectors-or {dor4_1 has four single-input paths and one stack with every input low} -body {
        sets otkeep_dor4_1
    } -result {{D C B A} {{}}}

    test margins-vectors-or8 {dor8_2 has eight single-input paths and one stack with every input low} -body {
        sets otkeep_dor8_2
    } -result {{H G F E D C B A} {{}}}

    test margins-vectors-drive {dand4_2 has the vectors of dand4_1, as drive leaves the function alone} -body {
        sets otkeep_dand4_2
    } -result {ABCD {BCD ACD ABD ABC}}

    test margins-vectors-ao {dao21_1 has the paths B1 and A1 A2, and the stacks A2 and A1} -body {
        sets otkeep_dao21_1
    } -result {{B1 A1A2} {A2 A1}}

    test margins-vectors-buffer {a cell without a pull-down fails} -body {
        attempt {::otkeep::margins::vectors otkeep_ckdrv_4}
    } -result {fail: margins: otkeep_ckdrv_4 is not a domino cell}

    # Run main in a folder of its own, whose deck holds one line.
    proc main_in_copy {cells} {
        variable root
        set folder [file join $root build tests margins_main]
        file delete -force $folder
        file mkdir [file join $folder benches]
        set path [file join $folder benches margins.sp]
        set channel [open $path w]
        puts $channel "* the deck before"
        close $channel
        set saved $::otkeep::margins::root
        set ::otkeep::margins::root $folder
        set failed [catch {::otkeep::margins::main [list --cells $cells]} message]
        set ::otkeep::margins::root $saved
        set channel [open $path]
        set text [read $channel]
        close $channel
        return [list $failed $text]
    }

    test margins-main-unknown {a deck that fails for an unknown cell leaves the file as it was} -body {
        main_in_copy otkeep_nokit_1
    } -result {1 {* the deck before
}}

    test margins-main-written {a deck that succeeds replaces the file} -body {
        lassign [main_in_copy otkeep_dand2_1] failed text
        list $failed [expr {$text eq [::otkeep::margins::deck otkeep_dand2_1]}]
    } -result {0 1}

    test margins-held-and {an AND stack holds every input below its top device} -body {
        list [::otkeep::margins::held otkeep_dand2_1] [::otkeep::margins::held otkeep_dand4_1] [::otkeep::margins::held otkeep_dand4_2]
    } -result {B {{B C D}} {{B C D}}}

    test margins-held-or {an OR holds each input alone in turn, fingers counted once} -body {
        list [::otkeep::margins::held otkeep_dor4_1] [::otkeep::margins::held otkeep_dor8_2]
    } -result {{A B C D} {A B C D E F G H}}

    test margins-held-mixed {a pull-down with a stack holds the inputs below its tops, also beside a single device} -body {
        list [::otkeep::margins::held otkeep_dao21_1] [::otkeep::margins::held otkeep_dao22_1] [::otkeep::margins::held otkeep_doa22_1]
    } -result {A1 {{A1 B2}} {{A1 A2}}}

    test margins-held-buffer {a cell without a pull-down fails} -body {
        attempt {::otkeep::margins::held otkeep_ckdrv_4}
    } -result {fail: margins: otkeep_ckdrv_4 is not a domino cell}

    test margins-held-name {a name that is not an otkeep cell fails} -body {
        attempt {::otkeep::margins::held nokit_dand2_1}
    } -result {fail: margins: nokit_dand2_1 is not an otkeep cell name}

    test margins-hold-input {a held input that the cell lacks fails} -body {
        attempt {::otkeep::margins::hold dand2_1_1 otkeep_dand2_1 {A B} {C} 0.0005}
    } -result {fail: margins: otkeep_dand2_1 has no input C to hold}

    test margins-extreme {one measure stands alone, and more nest in the function} -body {
        list [::otkeep::margins::extreme max {a}] [::otkeep::margins::extreme min {a b c}]
    } -result {a min(min(a,b),c)}

    proc wider {cell} {
        set sets [::otkeep::margins::vectors $cell]
        set answer {}
        dict for {vector pins} [::otkeep::margins::wider [dict get $sets tree] [dict get $sets inputs] [dict get $sets singles]] {
            lappend answer [join [lmap pin [dict keys $vector] {expr {[dict get $vector $pin] ? $pin : [continue]}}] ""] $pins
        }
        return $answer
    }

    proc arcs {cell vector} {
        lsort -unique [lmap case [::otkeep::margins::contentions $cell] {
            expr {[::otkeep::margins::bits [dict keys [dict get $case vector]] [dict get $case vector]] eq $vector ? [dict get $case pin] : [continue]}
        }]
    }

    test margins-wider-and {an AND's only state with every input high is its single path} -body {
        list [wider otkeep_dand4_1] [wider otkeep_dand2_1]
    } -result {{} {}}

    test margins-wider-or {an OR adds CLK with every input high, where no input decides} -body {
        list [wider otkeep_dor8_2] [arcs otkeep_dor8_2 11111111] [arcs otkeep_dor8_2 00000001]
    } -result {{ABCDEFGH CLK} CLK {CLK H}}

    test margins-wider-oa {an OR-AND adds CLK with every input high and each input deciding beside both inputs of the other pair} -body {
        list [wider otkeep_doa22_1] [arcs otkeep_doa22_1 1011] [arcs otkeep_doa22_1 1010]
    } -result {{A1A2B1B2 CLK A1B1B2 A1 A2B1B2 A2 A1A2B1 B1 A1A2B2 B2} A1 {A1 B1 CLK}}

    test margins-wider-after {the single paths keep their cases and numbers, and each added state takes six cycles of an instance of its own} -body {
        set cases [::otkeep::margins::contentions otkeep_doa22_1]
        set added [lrange $cases 72 end]
        list [llength $cases] [lsort -unique -integer [lmap case [lrange $cases 0 71] {dict get $case instance}]] \
            [lsort -unique -integer [lmap case $added {dict get $case instance}]] [lsort -unique -integer [lmap case $added {dict get $case cycle}]] \
            [dict get [lindex $cases 0] pin] [dict get [lindex $cases 0] instance] [dict get [lindex $cases 0] cycle]
    } -result {102 {1 2 3 4 5 6 7 8 9 10 11 12} {13 14 15 16 17} {1 2 3 4 5 6} CLK 1 1}

    test margins-deck-current {benches/margins.sp is the deck that benches/margins.tcl writes for the eight drawn domino cells} -body {
        variable root
        set channel [open [file join $root benches margins.sp]]
        set committed [read $channel]
        close $channel
        expr {$committed eq [::otkeep::margins::deck {otkeep_dand2_1 otkeep_dand4_1 otkeep_dor4_1 otkeep_dao21_1 otkeep_dand4_2 otkeep_dor8_2 otkeep_dao22_1 otkeep_doa22_1}]}
    } -result 1

    # Liberty lookup

    test margins-liberty-known {the delay at the slowest slew and the lightest load is read at full precision} -body {
        delay margins_small.lib 1.5 0.0005
    } -result 0.5000000

    test margins-liberty-inside {a slew 0.93 ppm off the index still names its point} -body {
        delay margins_small.lib 1.5000014 0.01
    } -result 0.6000000

    test margins-liberty-slew-off {a slew just off the table fails} -body {
        delay margins_small.lib 1.5000016 0.0005
    } -match glob -result {fail: margins: *cell otkeep_dand2_1, pin X, cell_rise, index_1: 1.5000016 is not a point of the table's index (0.0100000, 0.1224740, 1.5000000)}

    test margins-liberty-load-off {a load just off the table fails} -body {
        delay margins_small.lib 1.5 0.00050001
    } -match glob -result {fail: margins: *index_2: 0.00050001 is not a point of the table's index (0.0005000, 0.0100000)}

    test margins-liberty-data-pin {a data pin's delay is read from the timing group related to that pin} -body {
        list [delay margins_small.lib 0.122474 0.0005 otkeep_dand2_1 A] [delay margins_small.lib 0.01 0.0005 otkeep_dand2_1 B]
    } -result {0.3500000 0.1000000}

    test margins-liberty-no-cell {a cell missing from the Liberty fails} -body {
        delay margins_small.lib 1.5 0.0005 otkeep_dand4_1
    } -match glob -result {fail: margins: *margins_small.lib has no cell (otkeep_dand4_1)}

    test margins-liberty-no-arc {a cell without the CLK rise arc fails} -body {
        delay margins_no_arc.lib 1.5 0.0005
    } -match glob -result {fail: margins: *pin X has no timing group related to CLK with a cell_rise}

    test margins-liberty-garbled {a garbled number in the table fails} -body {
        delay margins_garbled.lib 1.5 0.0005
    } -match glob -result {fail: margins: *values holds '0.30.00000', not a number}

    test margins-liberty-truncated {a truncated Liberty fails} -body {
        delay margins_truncated.lib 1.5 0.0005
    } -match glob -result {fail: margins: *margins_truncated.lib ends in the middle of a statement at line 19; the file is truncated}

    # figures of a run

    # Over the Liberty delay of their own pin and slew at 0.0005 pF, the 18
    # cases of margins_run.log peak at B from 0.01 ns in the low history,
    # 0.098 / 0.1 ns = 0.98.  The largest delay, A's late one from 1.5 ns,
    # gives 0.52 / 0.55 ns = 0.945.  Dividing by CLK's arc would give 1.1
    # (A from 0.01 ns, 0.22 / 0.2 ns), and by the slowest slew 0.945.  The
    # highest peak, 0.016 V, is 1% of 1.6 V.
    test margins-figures-known {the ratio is the greatest of each case's delay over the Liberty delay of its own pin and slew} -body {
        figures margins_run.log
    } -result {{contention_liberty_ns_dand2_1 = 0.1} {contention_ratio_dand2_1 = 0.980000} {glitch_pct_dand2_1 = 1}}

    test margins-figures-swapped {the worst case and the highest peak are picked in either order} -body {
        figures margins_run_swapped.log
    } -result {{contention_liberty_ns_dand2_1 = 0.1} {contention_ratio_dand2_1 = 0.980000} {glitch_pct_dand2_1 = 1}}

    test margins-figures-past {a worst ratio of 1.000001 is printed apart from 1} -body {
        figures margins_run_past.log
    } -result {{contention_liberty_ns_dand2_1 = 0.1} {contention_ratio_dand2_1 = 1.000001} {glitch_pct_dand2_1 = 1}}

    test margins-figures-fewer {a deck with one contention measure fewer than the cases of benches/margins.tcl fails} -body {
        figures margins_run.log 1.6 margins_deck_short.sp
    } -match glob -result {fail: margins: *margins_deck_short.sp has 17 contention measures for dand2_1, not the 18 of benches/margins.tcl}

    test margins-figures-misnamed {a deck whose contention measures skip a case of benches/margins.tcl fails} -body {
        figures margins_run_misnamed.log 1.6 margins_deck_misnamed.sp
    } -match glob -result {fail: margins: *margins_deck_misnamed.sp has no measure contention_delay_dand2_1_18}

    test margins-figures-no-data-arc {a Liberty without the rise arc of a data pin fails} -body {
        figures margins_run.log 1.6 margins_deck.sp margins_no_b.lib
    } -match glob -result {fail: margins: *margins_no_b.lib, cell otkeep_dand2_1, pin X has no timing group related to B with a cell_rise}

    test margins-figures-missing {a measure missing from the run fails} -body {
        figures margins_run_missing.log
    } -match glob -result {fail: margins: measure glitch_peak_dand2_1_2 is missing from *margins_run_missing.log}

    test margins-figures-failed {a contention measure that ngspice reports failed leaves out the cell's contention figures and names the measure} -body {
        list [figures margins_run_failed.log] [figures margins_run_failed.log 1.6 margins_deck.sp margins_small.lib failed]
    } -result {{{glitch_pct_dand2_1 = 1}} contention_delay_dand2_1_3}

    test margins-figures-failed-peak {a charge-sharing measure that ngspice reports failed leaves out the cell's peak} -body {
        list [figures margins_run_failed_peak.log] [figures margins_run_failed_peak.log 1.6 margins_deck.sp margins_small.lib failed]
    } -result {{{contention_liberty_ns_dand2_1 = 0.1} {contention_ratio_dand2_1 = 0.980000}} glitch_peak_dand2_1_1}

    test margins-figures-failed-twice {a measure both printed and reported failed fails} -body {
        figures margins_run_failed_twice.log
    } -match glob -result {fail: margins: *margins_run_failed_twice.log prints contention_delay_dand2_1_3 twice}

    test margins-figures-twice {a measure printed twice fails} -body {
        figures margins_run_twice.log
    } -match glob -result {fail: margins: *margins_run_twice.log prints glitch_peak_dand2_1_2 twice}

    test margins-figures-garbled {a measure whose value is no number fails} -body {
        figures margins_run_garbled.log
    } -match glob -result {fail: margins: *prints contention_delay_dand2_1_2 as '1.8.0e-10', not a number}

    test margins-figures-vdd {a VDD that is missing or no number fails} -body {
        list [figures margins_run.log {}] [figures margins_run.log 1.6x]
    } -result {{fail: margins: VDD '' is not a positive number} {fail: margins: VDD '1.6x' is not a positive number}}

    test margins-figures-no-log {a run without its log fails} -body {
        figures margins_absent.log
    } -match glob -result {fail: margins: *margins_absent.log is missing}

    # fault matrix

    proc judged {row corners} {
        set values [dict create keeper_hold_dor4_1 [dict create tt_27 0.2 ff_125 10.001] \
            charge_sharing_dand4_1 [dict create ss_n40 3.0 ff_125 4.0]]
        ::otkeep::faults::judge $values $row [dict create max 10 corners $corners]
    }

    test margins-judge-past {a figure 0.001 over the limit fails at its worst corner} -body {
        judged keeper_hold_dor4_1 {tt_27 ff_125}
    } -result {10.001 ff_125 1 {}}

    test margins-judge-order {the worst corner is found in either order} -body {
        list [judged charge_sharing_dand4_1 {ss_n40 ff_125}] [judged charge_sharing_dand4_1 {ff_125 ss_n40}]
    } -result {{4.0 ff_125 0 {}} {4.0 ff_125 0 {}}}

    test margins-judge-corners {a row is judged only at its own corners} -body {
        judged keeper_hold_dor4_1 tt_27
    } -result {0.2 tt_27 0 {}}

    test margins-judge-negative {a negative figure fails, as signoff fails it} -body {
        ::otkeep::faults::judge [dict create r [dict create a -0.01]] r [dict create max 10 corners a]
    } -result {-0.01 a 1 a}

    proc negative_elsewhere {corners} {
        set values [dict create r [dict create a 0.5 b -1e-8 c -2e-8]]
        ::otkeep::faults::judge $values r [dict create max 10 corners $corners]
    }

    test margins-judge-negative-elsewhere {a figure negative at a corner other than the worst fails and names that corner, in either order} -body {
        list [negative_elsewhere {a b c}] [negative_elsewhere {c b a}]
    } -result {{0.5 a 1 {b c}} {0.5 a 1 {c b}}}

    test margins-verdict {the matrix entries of a clean design and of a fault, with a negative figure named} -body {
        list [::otkeep::faults::verdict clean {0.00086 ff_125 0 {}}] \
            [::otkeep::faults::verdict keeper_removed {3.528 ff_125 0 {}}] \
            [::otkeep::faults::verdict keeper_removed {10.2 ff_125 1 {}}] \
            [::otkeep::faults::verdict keeper_removed {0.0004625 ff_125 1 ss_125}] \
            [::otkeep::faults::verdict clean {-0.01 tt_27 1 tt_27}]
    } -result {{0.00086 at ff_125, passes} {3.528 at ff_125, not caught} {10.2 at ff_125, caught} {0.0004625 at ff_125, caught, negative at ss_125} {-0.01 at tt_27, fails, negative at tt_27}}

    proc unmeasured {corners} {
        set values [dict create r [dict create a 0.5 b unmeasured c 12]]
        ::otkeep::faults::judge $values r [dict create max 10 corners $corners]
    }

    test margins-judge-unmeasured {a figure whose measure failed is the worst and fails, in either order} -body {
        list [unmeasured {a b c}] [unmeasured {c b a}] [::otkeep::faults::verdict foot_removed [unmeasured {a b}]]
    } -result {{unmeasured b 1 {}} {unmeasured b 1 {}} {no value at b, caught}}

    test margins-judge-garbled {a figure that is neither a number nor unmeasured fails} -body {
        attempt {::otkeep::faults::judge [dict create r [dict create a 0.5x]] r [dict create max 10 corners a]}
    } -result {fail: faults: row r has '0.5x' at a, not a number}

    proc corner_figures {folder} {
        attempt {::otkeep::faults::corner_figures [dict create tt_27 [path $folder]] tt_27 otkeep_dand2_1}
    }

    test margins-corner-figures-unmeasured {a contention figure left out after its measure failed reads unmeasured} -body {
        corner_figures faults_unmeasured
    } -result {keeper_contention_dand2_1 {tt_27 unmeasured} keeper_hold_dand2_1 {tt_27 1.0e-01} precharge_dand2_1 {tt_27 9.99e+01} charge_sharing_dand2_1 {tt_27 1}}

    test margins-corner-figures-unexplained {a contention figure missing without a failed measure fails} -body {
        corner_figures faults_unexplained
    } -match glob -result {fail: margins: measure contention_ratio_dand2_1 is missing from *faults_unexplained}

    proc judged_min {corners} {
        set values [dict create precharge_dor8_2 [dict create tt_27 99.5 ss_n40 98.999 ff_125 99.8]]
        ::otkeep::faults::judge $values precharge_dor8_2 [dict create min 99 corners $corners]
    }

    test margins-judge-min {under a lone min the least figure is the worst, and 0.001 under the limit fails, in either order} -body {
        list [judged_min {tt_27 ss_n40 ff_125}] [judged_min {ff_125 ss_n40 tt_27}] [judged_min {tt_27 ff_125}]
    } -result {{98.999 ss_n40 1 {}} {98.999 ss_n40 1 {}} {99.5 tt_27 0 {}}}

    test margins-judge-min-negative {a negative figure under a lone min fails as under the min, and is not named negative} -body {
        ::otkeep::faults::judge [dict create r [dict create a -1]] r [dict create min 99 corners a]
    } -result {-1 a 1 {}}

    test margins-verdict-precharge {a keeper-hold entry names a failing precharge row, whether it passes or fails} -body {
        list [::otkeep::faults::verdict foot_removed {0.0003 ff_125 0 {}} 1] \
            [::otkeep::faults::verdict foot_removed {10.3 ff_125 1 {}} 1] \
            [::otkeep::faults::verdict foot_removed {0.0003 ff_125 0 {}} 0] \
            [::otkeep::faults::verdict foot_removed {10.3 ff_125 1 {}} 0]
    } -result {{0.0003 at ff_125, not caught, only the precharge row fails} {10.3 at ff_125, caught, and the precharge row fails} {0.0003 at ff_125, not caught} {10.3 at ff_125, caught}}

    test margins-limits-own {the library's own rows join the locked rows, each with its corners and bound} -body {
        set limits [::otkeep::faults::limits [path margins_limits.toml] [path margins_own_rows.toml]]
        list [dict get $limits corners] [dict get $limits rows]
    } -result {{tt_27 ff_125} {keeper_hold_dor8_2 {test keeper_hold corners ff_125 max 10} precharge_dor8_2 {test precharge corners {tt_27 ff_125} min 99}}}

    test margins-limits-bare {a margin row with neither max nor min fails} -body {
        attempt {::otkeep::faults::limits [path margins_limits.toml] [path margins_own_rows_bare.toml]}
    } -match glob -result {fail: faults: *margins_own_rows_bare.toml: row precharge_dor8_2 has no max or min}

    test margins-limit-words {a bound reads as words} -body {
        list [::otkeep::faults::limit_words {max 10}] [::otkeep::faults::limit_words {min 99}] [::otkeep::faults::limit_words {min 1 max 2}]
    } -result {{at most 10} {at least 99} {at least 1 and at most 2}}

    test margins-greatest-index {the place of the greatest, in either order, the first of equals} -body {
        list [::otkeep::faults::greatest_index {10.04 10.06}] [::otkeep::faults::greatest_index {10.06 10.04}] \
            [::otkeep::faults::greatest_index {1 2 2}] [attempt {::otkeep::faults::greatest_index {}}]
    } -result {2 1 2 {fail: faults: no value to take the greatest of}}

    test margins-spread {the greatest less the least, in either order} -body {
        list [format %.6g [::otkeep::faults::spread {4.96 4.958 4.959}]] [format %.6g [::otkeep::faults::spread {4.958 4.96}]] \
            [attempt {::otkeep::faults::spread {4.96}}]
    } -result {0.002 0.002 {fail: faults: a spread needs two values or more, not 1}}

    test margins-noise-deck {the noise histories hold the chosen input high until the gap before CLK rises, the others at VDD/4} -body {
        set deck [::otkeep::faults::noise_deck otkeep_dor8_2 A {process ff vdd 1.95 temp 125} cells.spice]
        list [lsearch -inline -all [split $deck \n] {xheld *}] [lsearch -inline -all [split $deck \n] {vheld *}] \
            [llength [lsearch -all [split $deck \n] {.meas tran droop_pct_*}]]
    } -result {{{xheld held quarter quarter clk_settled quarter quarter quarter quarter quarter 0 0 vpwr vpwr held_x otkeep_dor8_2}} {{vheld held 0 pwl(0 {vdd} 5.700000n {vdd} 5.716667n {vdd/4})}} 3}

    test margins-judge-missing {a corner without a value fails} -body {
        attempt {judged keeper_hold_dor4_1 ss_125}
    } -result {fail: faults: row keeper_hold_dor4_1 has no value at ss_125}

    test margins-flat {the cells whose only charge-sharing vector leaves every input low, in the order given} -body {
        list [::otkeep::faults::flat {otkeep_dand4_2 otkeep_dor8_2 otkeep_dao21_1 otkeep_dor4_1}] \
            [::otkeep::faults::flat {otkeep_dand2_1 otkeep_dand4_1}]
    } -result {{otkeep_dor8_2 otkeep_dor4_1} {}}

    test margins-sentence-list {cell names joined for a sentence} -body {
        list [::otkeep::faults::sentence_list a] [::otkeep::faults::sentence_list {a b}] [::otkeep::faults::sentence_list {a b c}]
    } -result {a {a and b} {a, b and c}}

    # hand check

    # 2 fF falling 0.1 V at a steady 1 nA takes 200 ns.  With 1 nA over the
    # first half and 1 to 2 nA over the second it takes 100 + 75 ns.
    test margins-fall-time {the hand calculation of a fall at known currents} -body {
        list [format %.4g [::otkeep::faults::fall_time {2.0 1.9} {1e-9 1e-9} 2e-15]] \
            [format %.4g [::otkeep::faults::fall_time {2.0 1.95 1.9} {1e-9 1e-9 2e-9} 2e-15]] \
            [format %.4g [::otkeep::faults::fall_time {2.0 1.95 1.9} {2e-9 1e-9 1e-9} 2e-15]]
    } -result {2e-07 1.75e-07 1.75e-07}

    test margins-fall-time-bad {a current that does not pull dyn down, or a missing current, fails} -body {
        list [attempt {::otkeep::faults::fall_time {2.0 1.9} {1e-9 0} 2e-15}] \
            [attempt {::otkeep::faults::fall_time {2.0 1.9} {1e-9} 2e-15}]
    } -result {{fail: faults: a leakage current of 1e-9 or 0 A does not pull dyn down} {fail: faults: the hand check needs two levels or more, each with its current}}

    test margins-with-dyn {dyn joins the ports of the cell's own subcircuit, its continued header joined, and the next subcircuit stays out} -body {
        set text ".subckt otkeep_dor8_2 A B\n+ X VPWR\nX1 dyn A foot VNB n\n.ends\n.subckt otkeep_dor8_2_other A\nX1 dyn A foot VNB n\n.ends\n"
        split [string trim [::otkeep::faults::with_dyn $text otkeep_dor8_2 t]] \n
    } -result {{.subckt otkeep_dor8_2_dyn A B X VPWR dyn} {X1 dyn A foot VNB n} .ends}

    test margins-with-dyn-absent {a netlist without the cell, or a cell without dyn, fails} -body {
        list [attempt {::otkeep::faults::with_dyn ".subckt other A\nX1 dyn A 0 0 n\n.ends\n" otkeep_dor8_2 t}] \
            [attempt {::otkeep::faults::with_dyn ".subckt otkeep_dor8_2 A\nX1 n1 A 0 0 n\n.ends\n" otkeep_dor8_2 t}]
    } -result {{fail: faults: t has no subcircuit otkeep_dor8_2} {fail: faults: t: otkeep_dor8_2 has no net dyn}}

    # bench folders of the signoff run

    # Build a signoff output folder under build/tests with a run.log at
    # each named place, and answer it.
    proc signoff_tree {name places} {
        variable root
        set folder [file join $root build tests faults_runs $name]
        file delete -force $folder
        foreach place $places {
            file mkdir [file join $folder $place]
            set channel [open [file join $folder $place run.log] w]
            puts $channel "droop_pct_dor8_2 = 1.0"
            close $channel
        }
        return $folder
    }

    proc relative {folder found} {
        set result {}
        dict for {corner path} $found {
            lappend result $corner [string range $path [string length $folder/] end]
        }
        return $result
    }

    test margins-folders-clean {the clean design reads signoff's own bench at each corner} -body {
        set folder [signoff_tree clean {spec/margins/tt_27 spec/margins/ff_125}]
        relative $folder [::otkeep::faults::bench_folders $folder clean {} {} {tt_27 ff_125}]
    } -result {tt_27 spec/margins/tt_27 ff_125 spec/margins/ff_125}

    test margins-folders-patch {a fault reads the first of its entries that ran each corner, in either order of the entries} -body {
        set folder [signoff_tree patch {faults/a_hold/run/spec/margins/ff_125 faults/a_sharing/run/spec/margins/ff_125 faults/a_sharing/run/spec/margins/tt_27}]
        list [relative $folder [::otkeep::faults::bench_folders $folder a a.patch {a_hold a_sharing} {tt_27 ff_125}]] \
            [relative $folder [::otkeep::faults::bench_folders $folder a a.patch {a_sharing a_hold} {tt_27 ff_125}]]
    } -result {{tt_27 faults/a_sharing/run/spec/margins/tt_27 ff_125 faults/a_hold/run/spec/margins/ff_125} {tt_27 faults/a_sharing/run/spec/margins/tt_27 ff_125 faults/a_sharing/run/spec/margins/ff_125}}

    test margins-folders-missing {a corner that no entry of the fault ran fails} -body {
        set folder [signoff_tree missing {faults/a_hold/run/spec/margins/ff_125}]
        catch {::otkeep::faults::bench_folders $folder a a.patch {a_hold} {tt_27 ff_125}} message
        string map [list $folder FOLDER] $message
    } -result {faults: no signoff run of a (a.patch) holds the margins bench at tt_27 under FOLDER}

    proc report_folder {name text} {
        variable root
        set folder [file join $root build tests faults_runs $name]
        file delete -force $folder
        file mkdir $folder
        if {$text ne ""} {
            set channel [open [file join $folder report.json] w]
            puts $channel $text
            close $channel
        }
        return $folder
    }

    test margins-signoff-whole {a whole signoff run is taken, one that left out the faults or has no list, or none at all, fails} -body {
        set results {}
        foreach {name text} {
            whole {{"verdict": "open", "not_run": []}}
            partial {{"verdict": "partial", "not_run": ["faults", "routed"]}}
            garbled {{"verdict": "open"}}
            none {}
        } {
            set folder [report_folder $name $text]
            if {[catch {::otkeep::faults::signoff_folder $folder} message]} {
                lappend results [string map [list $folder FOLDER] $message]
            } else {
                lappend results [expr {$message eq $folder}]
            }
        }
        join $results \n
    } -result [join {
        1
        {faults: the signoff run of FOLDER/report.json did not run faults; run the whole signoff run signoff/otkeep.toml first}
        {faults: FOLDER/report.json has no list of checks not run}
        {faults: FOLDER/report.json is missing; run signoff run signoff/otkeep.toml first}
    } \n]
    test margins-faults-entries {the fault matrix takes the entries of the margin rows and leaves the noise-hold entries out} -body {
        ::otkeep::faults::entries [path margins_faults.toml]
    } -result {keeper_removed {keeper_hold_dor8_2 keeper_removed_keeper_hold} keeper_halved {charge_sharing_dand4_1 keeper_halved_charge_sharing}}

}

cleanupTests
