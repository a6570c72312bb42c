package require tcltest
namespace import tcltest::*

# Keep every variable inside procs: tests/all.tcl sources this file at
# global level, where a test body's variables would reach its own.
namespace eval ::otkeep::hold_history_test {
    namespace import ::tcltest::*

    variable root [file dirname [file dirname [file normalize [info script]]]]
    source [file join $root studies hold_history.tcl]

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

    proc confirm {rows chosen} {
        attempt {
            ::otkeep::history::confirm otkeep_test $rows $chosen
            string cat pass
        }
    }

    proc figures {name} {
        attempt {
            ::otkeep::history::figures [::otkeep::history::read_text [path $name]] [path $name] otkeep_dand2_1 {A B}
        }
    }

    # subsets

    test history-subsets-or {dor4_1 sweeps each input alone and each input left out} -body {
        ::otkeep::history::subsets otkeep_dor4_1
    } -result {A B C D {B C D} {A C D} {A B D} {A B C}}

    test history-subsets-two {dand2_1 sweeps each input once, as alone and all but one coincide} -body {
        ::otkeep::history::subsets otkeep_dand2_1
    } -result {A B}

    test history-subsets-chosen {dao22_1's chosen pair, neither single nor all but one, is swept as well} -body {
        lrange [::otkeep::history::subsets otkeep_dao22_1] end-1 end
    } -result {{A1 A2 B1} {A1 B2}}

    # the keeper tied off

    test history-tied {the keeper's gate goes to VPWR under the name CELL_tied, every other line as it was} -body {
        set text [::otkeep::history::read_text [path history_netlist.spice]]
        set tied [::otkeep::history::tied $text otkeep_dand2_1 [path history_netlist.spice]]
        list [lindex [split $tied \n] 0] [lsearch -inline -all [split $tied \n] {X2 *}] [llength [split $tied \n]]
    } -result {{.subckt otkeep_dand2_1_tied A B CLK VGND VNB VPB VPWR X} {{X2 VPWR VPWR dyn VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.65}} 11}

    test history-tied-first {the copy ends at the cell's own .ends, before a later subcircuit of a similar name} -body {
        set tied [::otkeep::history::tied [::otkeep::history::read_text [path history_two_cells.spice]] otkeep_dand2_1 two.spice]
        split [string trim $tied] \n
    } -result {{.subckt otkeep_dand2_1_tied A B CLK VGND VNB VPB VPWR X} {X2 VPWR VPWR dyn VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.65} .ends}

    test history-tied-no-keeper {a cell with no device gated by X fails} -body {
        attempt {::otkeep::history::tied [::otkeep::history::read_text [path history_no_keeper.spice]] otkeep_dand2_1 no_keeper.spice}
    } -result {fail: history: no_keeper.spice: no device of otkeep_dand2_1 has its gate on X, so it has no keeper to tie off}

    test history-tied-no-cell {a netlist without the cell fails} -body {
        attempt {::otkeep::history::tied [::otkeep::history::read_text [path history_netlist.spice]] otkeep_dand4_1 netlist.spice}
    } -result {fail: history: netlist.spice has no subcircuit otkeep_dand4_1}

    # figures of a run

    test history-figures {each variant gives a row of droop and precharge a subset} -body {
        figures history_good.log
    } -result {drawn {{A 2.043000e-03 1.000000e+02} {B 5.492000e-02 9.991400e+01}} tied {{A 0.000000e+00 1.000000e+02} {B 0.000000e+00 9.986000e+01}}}

    test history-figures-missing {a measure missing from the run fails} -body {
        figures history_missing.log
    } -match glob -result {fail: margins: measure droop_pct_dand2_1_tied_2 is missing from *history_missing.log}

    test history-figures-garbled {a measure that is no number fails} -body {
        figures history_garbled.log
    } -match glob -result {fail: margins: *prints precharge_pct_dand2_1_drawn_2 as '9.99.1e+01', not a number}

    test history-figures-no-log {a run without its log fails} -body {
        attempt {::otkeep::history::read_run [path history_absent] otkeep_dand2_1}
    } -match glob -result {fail: *run.log*}

    # the check

    test history-confirm-greater {the chosen subset droops more than the other, listed first or last} -body {
        list [confirm {{A 2.0 100} {B 1.0 100}} {A}] [confirm {{B 1.0 100} {A 2.0 100}} {A}]
    } -result {pass pass}

    test history-confirm-less {the chosen subset droops less than the other, listed first or last} -body {
        list [confirm {{A 1.0 100} {B 2.0 100}} {A}] [confirm {{B 2.0 100} {A 1.0 100}} {A}]
    } -result {{fail: history: otkeep_test: the chosen history droops 1 % of VDD, less than B with 2 %} {fail: history: otkeep_test: the chosen history droops 1 % of VDD, less than B with 2 %}}

    test history-confirm-just-past {another subset just past the chosen one fails, and an equal one passes} -body {
        list [confirm {{A 1.0 100} {B 1.000001 100}} {A}] [confirm {{A 1.0 100} {B 1.0 100}} {A}]
    } -result {{fail: history: otkeep_test: the chosen history droops 1 % of VDD, less than B with 1.000001 %} pass}

    test history-confirm-several {of several chosen subsets the one that droops most counts, in either order} -body {
        list [confirm {{A 3.0 100} {B 1.0 100} {{A B} 2.0 100}} {A B}] [confirm {{A 1.0 100} {B 3.0 100} {{A B} 2.0 100}} {A B}]
    } -result {pass pass}

    test history-confirm-absent {a chosen subset that the sweep did not run fails} -body {
        confirm {{A 1.0 100} {B 2.0 100}} {{A B}}
    } -result {fail: history: otkeep_test: the sweep has no run of the chosen subset A B}

    test history-confirm-none {no chosen subset fails} -body {
        confirm {{A 1.0 100}} {}
    } -result {fail: history: otkeep_test: no subset is chosen}
}

cleanupTests
