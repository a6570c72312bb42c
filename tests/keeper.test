package require tcltest
namespace import tcltest::*

# Keep every variable inside procs: tests/all.tcl sources this file at
# global level, where a test body's variables would reach its own.
namespace eval ::otkeep::keeper_test {
    namespace import ::tcltest::*

    variable root [file dirname [file dirname [file normalize [info script]]]]
    source [file join $root studies keeper.tcl]

    # the corners and rows of the choice cases
    variable corners {tt_27 ss_n40}
    variable rows {hold {max 10 corners ss_n40} sharing {max 25 corners {tt_27 ss_n40}}}

    proc path {name} {
        variable root
        return [file join $root tests cases $name]
    }

    proc attempt {script} {
        if {[catch {uplevel 1 $script} result]} {
            return "fail: [string map [list [path ""]/ CASES/] $result]"
        }
        return $result
    }

    proc chosen {name} {
        variable corners
        variable rows
        attempt {
            set results [::otkeep::keeper::read_results [path $name] $corners]
            dict get [::otkeep::keeper::choose $results dand4_1 $corners $rows] chosen
        }
    }

    proc objections {name candidate} {
        variable corners
        variable rows
        set results [::otkeep::keeper::read_results [path $name] $corners]
        dict get [::otkeep::keeper::choose $results dand4_1 $corners $rows] objections $candidate
    }

    # choice rule

    test keeper-choose-order {the least penalty at tt_27 is taken in either order of the results} -body {
        list [chosen keeper_order_ab.txt] [chosen keeper_order_ba.txt]
    } -result {otkeep_dand4_1_split_084_065 otkeep_dand4_1_split_084_065}

    test keeper-choose-tie {a tie at tt_27 is broken by the lesser penalty at ss_n40} -body {
        chosen keeper_tie.txt
    } -result otkeep_dand4_1_split_084_065

    test keeper-choose-droop {a droop of 10.001 % under noise at one corner makes a candidate inadmissible} -body {
        list [chosen keeper_droop_past.txt] [objections keeper_droop_past.txt otkeep_dand4_1_split_084_065]
    } -result {otkeep_dand4_1_single_084_065 {{dyn droops 10.001% of VDD under noise at ss_n40}}}

    test keeper-choose-xpeak {an X peak of 25.001 % under noise makes a candidate inadmissible} -body {
        list [chosen keeper_xpeak_past.txt] [objections keeper_xpeak_past.txt otkeep_dand4_1_split_084_065]
    } -result {otkeep_dand4_1_single_084_065 {{X peaks at 25.001% of VDD under noise at tt_27}}}

    test keeper-choose-hold {a keeper-hold droop just past the row's max at its corner makes a candidate inadmissible} -body {
        list [chosen keeper_hold_past.txt] [objections keeper_hold_past.txt otkeep_dand4_1_split_084_065]
    } -result {otkeep_dand4_1_single_084_065 {{the keeper-hold droop is 10.001% of VDD at ss_n40 against 10%}}}

    test keeper-choose-sharing {a charge-sharing peak just past the row's max makes a candidate inadmissible} -body {
        list [chosen keeper_sharing_past.txt] [objections keeper_sharing_past.txt otkeep_dand4_1_split_084_065]
    } -result {otkeep_dand4_1_single_084_065 {{the charge-sharing peak is 25.001% of VDD at tt_27 against 25%}}}

    test keeper-choose-narrow {a keeper narrower than 0.84 um is not taken, however small its penalty} -body {
        list [chosen keeper_narrow.txt] [objections keeper_narrow.txt otkeep_dand4_1_single_042_065]
    } -result {otkeep_dand4_1_single_084_065 {{it is narrower than 0.84 um}}}

    test keeper-choose-site-short {a site that buys 9.9 % of delay is not spent, though its penalty is less} -body {
        chosen keeper_site_short.txt
    } -result otkeep_dand4_1_split_084_065

    test keeper-choose-site-worth {a site that buys 10.1 % of delay is spent} -body {
        chosen keeper_site_worth.txt
    } -result otkeep_dand4_1_split_100_065

    test keeper-choose-none {no admissible candidate fails and names each objection} -body {
        chosen keeper_none.txt
    } -result {fail: keeper: no candidate of otkeep_dand4_1 is admissible: otkeep_dand4_1_single_042_065 (it is narrower than 0.84 um), otkeep_dand4_1_split_084_065 (dyn droops 12.5% of VDD under noise at ss_n40)}

    test keeper-choose-other-cell {results without a candidate of the cell fail} -body {
        variable corners
        variable rows
        attempt {
            ::otkeep::keeper::choose [::otkeep::keeper::read_results [path keeper_order_ab.txt] $corners] dor4_1 $corners $rows
        }
    } -result {fail: keeper: the results hold no candidate of otkeep_dor4_1}

    # results

    test keeper-results-garbled {a results line whose value is no number fails} -body {
        chosen keeper_garbled.txt
    } -result {fail: keeper: CASES/keeper_garbled.txt line 26 is unreadable: otkeep_dand4_1_split_084_065 tt_27 penalty 0.2x}

    test keeper-results-missing {a figure missing from the results fails} -body {
        chosen keeper_missing.txt
    } -result {fail: keeper: the results give no penalty of otkeep_dand4_1_split_084_065 at ss_n40}

    test keeper-results-doubled {a figure given twice fails} -body {
        chosen keeper_doubled.txt
    } -result {fail: keeper: CASES/keeper_doubled.txt line 34 gives penalty of otkeep_dand4_1_split_084_065 at tt_27 a second time}

    test keeper-results-absent {a missing results file fails} -body {
        chosen keeper_absent.txt
    } -result {fail: keeper: CASES/keeper_absent.txt is missing}

    test keeper-results-corner {a figure at a corner that the run does not have fails} -body {
        variable rows
        attempt {::otkeep::keeper::read_results [path keeper_order_ab.txt] tt_27}
    } -result {fail: keeper: CASES/keeper_order_ab.txt line 11 is unreadable: otkeep_dand4_1_single_084_065 ss_n40 noise_droop_pct 2.0}

    test keeper-candidate-name {a candidate's name gives its cell, form and size, and any other name fails} -body {
        list [::otkeep::keeper::candidate_of otkeep_dor8_2_split_100_130] \
            [attempt {::otkeep::keeper::candidate_of otkeep_dor8_2_wide_100_130}] \
            [::otkeep::keeper::tag split 1.0 1.3] [::otkeep::keeper::tag single 0.84 0.65]
    } -result {{dor8_2 split 1.0 1.3} {fail: keeper: otkeep_dor8_2_wide_100_130 is not the name of a keeper candidate} split_100_130 single_084_065}

    # current against length (DR-4)

    proc currents {values} {
        set results [dict create]
        set candidates {}
        foreach length {0.65 0.8 1.0 1.3} value $values {
            set name otkeep_dor4_1_[::otkeep::keeper::tag single 0.84 $length]
            lappend candidates [dict create cell dor4_1 form single width 0.84 length $length name $name]
            dict set results $name tt_27 current_90_ua $value
            dict set results $name tt_27 current_50_ua [expr {2 * $value}]
        }
        attempt {
            ::otkeep::keeper::check_currents $results $candidates tt_27
            string cat falls
        }
    }

    test keeper-currents-fall {a current that falls with L passes} -body {
        currents {10 8 6.5 5}
    } -result falls

    test keeper-currents-rise {a current that rises between two lengths fails, named} -body {
        currents {10 8 8.001 5}
    } -result {fail: keeper: the keeper current of otkeep_dor4_1_single_084_080 is 8 uA and of otkeep_dor4_1_single_084_100 8.001 uA at tt_27 with dyn at 0.9 VDD; it does not fall with L (DR-4)}

    # netlists

    proc rewrite {name subckt} {
        attempt {
            set path [path $name]
            set channel [open $path]
            set text [read $channel]
            close $channel
            set copy [::otkeep::keeper::rewritten $text $path $subckt]
            set lines [split [dict get $copy text] \n]
            list [lsearch -inline -glob $lines ".subckt *_probe *"] [lsearch -inline -all -regexp $lines {^X\S+ \S+ (X|VPWR) (dyn|kdyn) }] \
                [lsearch -inline -all -regexp $lines { kdyn | VPWR dyn VPB }]
        }
    }

    test keeper-rewrite-single {the single keeper's dyn terminal becomes kdyn in the probe copy and its gate VPWR in the tied copy} -body {
        rewrite keeper_netlist_single.spice otkeep_dand2_1_single_084_065
    } -result {{.subckt otkeep_dand2_1_single_084_065_probe A B CLK VGND VNB VPB VPWR X dyn kdyn} {{X2 VPWR X kdyn VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1765 pd=1.365 as=0.1912 ps=1.55 w=0.84 l=0.65} {X2 VPWR VPWR dyn VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1765 pd=1.365 as=0.1912 ps=1.55 w=0.84 l=0.65}} {{X2 VPWR X kdyn VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1765 pd=1.365 as=0.1912 ps=1.55 w=0.84 l=0.65} {X2 VPWR VPWR dyn VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1765 pd=1.365 as=0.1912 ps=1.55 w=0.84 l=0.65}}}

    test keeper-rewrite-split {the split keeper's X-gated device is found by its gate and its terminal on dyn, and the long device is left alone} -body {
        rewrite keeper_netlist_split.spice otkeep_dand2_1_split_084_065
    } -result {{.subckt otkeep_dand2_1_split_084_065_probe A B CLK VGND VNB VPB VPWR X dyn kdyn} {{X2 keep X kdyn VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1 pd=1.1 as=0.1912 ps=1.55 w=0.84 l=0.15} {X2 keep VPWR dyn VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1 pd=1.1 as=0.1912 ps=1.55 w=0.84 l=0.15}} {{X2 keep X kdyn VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1 pd=1.1 as=0.1912 ps=1.55 w=0.84 l=0.15} {X2 keep VPWR dyn VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1 pd=1.1 as=0.1912 ps=1.55 w=0.84 l=0.15}}}

    test keeper-rewrite-two {two pfets gated by X on dyn fail} -body {
        rewrite keeper_netlist_two.spice otkeep_dand2_1_single_084_065
    } -result {fail: keeper: CASES/keeper_netlist_two.spice has 2 pfets gated by X with a terminal on dyn, the keeper has one}

    test keeper-rewrite-none {a netlist without a keeper fails} -body {
        rewrite keeper_netlist_none.spice otkeep_dand2_1_single_084_065
    } -result {fail: keeper: CASES/keeper_netlist_none.spice has 0 pfets gated by X with a terminal on dyn, the keeper has one}

    test keeper-rewrite-name {a netlist of another subcircuit fails} -body {
        rewrite keeper_netlist_single.spice otkeep_dand2_1_split_084_065
    } -result {fail: keeper: CASES/keeper_netlist_single.spice holds subcircuit otkeep_dand2_1_single_084_065, not otkeep_dand2_1_split_084_065}

    # session logs

    # Splits a copy of a case under build/tests, where the parts are written.
    proc split {name parts} {
        variable root
        set folder [file join $root build tests keeper]
        file delete -force $folder
        file mkdir $folder
        file copy [path $name] [file join $folder run.log]
        attempt {
            set paths [::otkeep::keeper::split_log [file join $folder run.log] $parts]
            lmap part $parts {
                dict get [::otkeep::measures::read_log [dict get $paths $part] [list droop_pct_dand2_1_single_084_065]] droop_pct_dand2_1_single_084_065
            }
        }
    }

    test keeper-session-split {a session log splits at its markers, so that a name printed by two benches is read once from each} -body {
        split keeper_session_good.log {noise margins}
    } -result {1.207600e-02 4.100000e-03}

    test keeper-session-error {an error anywhere in a session log fails} -body {
        variable root
        string map [list [file join $root build tests keeper] FOLDER] [split keeper_session_error.log {noise margins}]
    } -result {fail: keeper: FOLDER/run.log: Error: no such vector v(xnoise_dand2_1_single_084_065.dyn)}

    test keeper-session-lacking {a session log without one of its parts fails} -body {
        variable root
        string map [list [file join $root build tests keeper] FOLDER] [split keeper_session_lacking.log {noise margins}]
    } -result {fail: keeper: FOLDER/run.log has no part margins}

    # fault matrix and hand check

    test keeper-matrix-good {the fault matrix is read by test, cell and corner, with a figure for every patch} -body {
        dict get [::otkeep::keeper::read_faults [path keeper_matrix_good.txt]] noise_droop
    } -result {{otkeep_dor4_1 ff_125} {clean 1.99 keeper_removed 100 keeper_halved 3.67 foot_removed 2.12}}

    test keeper-matrix-lacking {a test without one of the patches fails} -body {
        attempt {::otkeep::keeper::read_faults [path keeper_matrix_lacking.txt]}
    } -result {fail: keeper: CASES/keeper_matrix_lacking.txt has no entry of noise_xpeak with foot_removed}

    test keeper-matrix-garbled {an unknown patch fails} -body {
        attempt {::otkeep::keeper::read_faults [path keeper_matrix_garbled.txt]}
    } -result {fail: keeper: CASES/keeper_matrix_garbled.txt line 8 is unreadable: contention keeper_half otkeep_dand4_1 ss_n40 0.87}

    test keeper-matrix-absent {a missing fault matrix fails} -body {
        attempt {::otkeep::keeper::read_faults [path keeper_matrix_absent.txt]}
    } -result {fail: keeper: CASES/keeper_matrix_absent.txt is missing}

    test keeper-hand-good {the hand check is read by key} -body {
        dict get [::otkeep::keeper::read_hand [path keeper_check_good.txt]] ratio
    } -result 1.10553

    test keeper-hand-lacking {a hand check without its ratio fails} -body {
        attempt {::otkeep::keeper::read_hand [path keeper_check_lacking.txt]}
    } -result {fail: keeper: CASES/keeper_check_lacking.txt has no ratio}
    # contention lines of the margins deck

    proc stripped {deck} {
        attempt {
            set text [::otkeep::keeper::without_contention $deck dand2_1 {{name otkeep_dand2_1}}]
            list [regexp -line {^(?:vpath_|xpath_|cpath_|\+ |\.meas tran contention_delay_)} $text] [regexp {hold_dand2_1_1} $text]
        }
    }

    test keeper-strip-contention {every contention statement of a cell's deck goes, with the continuations of its sources, and the rest stays} -body {
        stripped [::otkeep::margins::deck otkeep_dand2_1]
    } -result {0 1}

    test keeper-strip-count {a deck with one contention measure fewer than benches/margins.tcl writes fails} -body {
        set deck [::otkeep::margins::deck otkeep_dand2_1]
        stripped [regsub -line {^\.meas tran contention_delay_dand2_1_18 .*$} $deck ""]
    } -match glob -result {fail: keeper: the margins deck of otkeep_dand2_1 has 35 statements of contention, not 36 for each of 1 candidates, 18 measures and 6 statements*}
}

cleanupTests
