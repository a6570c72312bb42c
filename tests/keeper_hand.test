package require tcltest
namespace import tcltest::*

# Keep every variable inside procs: tests/all.tcl sources this file at
# global level, where a test body's variables would reach its own.
namespace eval ::otkeep::keeper_hand_test {
    namespace import ::tcltest::*

    variable root [file dirname [file dirname [file normalize [info script]]]]
    source [file join $root studies keeper_hand.tcl]

    proc path {name} {
        variable root
        return [file join $root tests cases $name]
    }

    # Answers the script's result, or its error after "fail: ".
    proc attempt {script} {
        if {[catch {uplevel 1 $script} result] == 1} {
            return "fail: $result"
        }
        return $result
    }

    # band

    proc decision {predicted bench} {
        attempt {
            set decision [::otkeep::keeper_hand::decide $predicted $bench $::otkeep::keeper_hand::band]
            return [dict get $decision pass]
        }
    }

    test keeper-hand-band {the band is 0.8 to 1.25 of the bench's droop} -body {
        set ::otkeep::keeper_hand::band
    } -result {0.8 1.25}

    test keeper-hand-low-inside {a prediction just above 0.8 of the bench passes} -body {
        decision 1.60002 2.0
    } -result 1

    test keeper-hand-low-outside {a prediction just under 0.8 of the bench fails} -body {
        decision 1.59998 2.0
    } -result 0

    test keeper-hand-high-inside {a prediction just under 1.25 of the bench passes} -body {
        decision 2.49998 2.0
    } -result 1

    test keeper-hand-high-outside {a prediction just above 1.25 of the bench fails} -body {
        decision 2.50002 2.0
    } -result 0

    test keeper-hand-factor-two {a factor of 2 either way lies outside the band} -body {
        list [decision 1.0 2.0] [decision 4.0 2.0]
    } -result {0 0}

    test keeper-hand-garbled-prediction {a garbled predicted droop fails} -body {
        decision 1.5x 2.0
    } -result "fail: keeper hand: the predicted droop '1.5x' is not a number"

    test keeper-hand-garbled-bench {a garbled bench droop fails} -body {
        decision 1.5 {}
    } -result "fail: keeper hand: the bench droop '' is not a number"

    test keeper-hand-zero-bench {a bench droop of zero cannot be judged and fails} -body {
        decision 1.5 0
    } -result "fail: keeper hand: the bench droop is 0%, so no ratio can be judged"

    # sweep

    proc held {file {order {}}} {
        attempt {
            set rows [::otkeep::keeper_hand::read_sweep [path $file]]
            if {$order ne ""} {
                set rows [lsort -real $order -index 0 $rows]
            }
            set found [::otkeep::keeper_hand::balance $rows [path $file]]
            lmap key {dyn keeper pulldown} {format %.6g [dict get $found $key]}
        }
    }

    test keeper-hand-balance {the balance lies where the keeper's current first reaches the pull-down's below the top} -body {
        held keeper_hand_sweep_good.txt
    } -result {1.92 2e-06 2e-06}

    test keeper-hand-balance-orders {the balance is the same whichever way the sweep runs} -body {
        list [held keeper_hand_sweep_good.txt -increasing] [held keeper_hand_sweep_good.txt -decreasing]
    } -result {{1.92 2e-06 2e-06} {1.92 2e-06 2e-06}}

    test keeper-hand-unheld {a keeper whose current never reaches the pull-down's fails} -body {
        held keeper_hand_sweep_unheld.txt
    } -match glob -result "fail: *the keeper's current never matches the pull-down's*"

    proc top_held {} {
        attempt {
            ::otkeep::keeper_hand::balance {{1.95 3e-6 2e-6} {1.9 4e-6 2e-6}} sweep
        }
    }

    test keeper-hand-top-held {a keeper that already matches the pull-down at the top predicts no droop and fails} -body {
        top_held
    } -match glob -result "fail: *already matches the pull-down's, so no droop is predicted"

    test keeper-hand-sweep-garbled {a garbled number in the sweep fails} -body {
        held keeper_hand_sweep_garbled.txt
    } -match glob -result "fail: *'3.00000O0000e-06' * is not a number"

    test keeper-hand-sweep-header {a sweep with other columns fails} -body {
        held keeper_hand_sweep_header.txt
    } -match glob -result "fail: *does not begin with the columns of dyn, the keeper and the pull-down*"

    test keeper-hand-sweep-short {a sweep of one row fails} -body {
        held keeper_hand_sweep_short.txt
    } -match glob -result "fail: *holds 1 rows, too few for a balance"

    test keeper-hand-sweep-missing {a missing sweep fails} -body {
        held keeper_hand_sweep_none.txt
    } -match glob -result "fail: *keeper_hand_sweep_none.txt is missing"

    # netlist

    proc split_cell {file} {
        attempt {
            set text [::otkeep::keeper_hand::read_text [path $file]]
            set split [::otkeep::keeper_hand::split_dyn $text otkeep_dor4_1 [path $file]]
            list [dict get $split ports] [regexp -all -inline -line {^(?:\.subckt|X).*$} [dict get $split text]]
        }
    }

    test keeper-hand-split-single {the single keeper and each pull-down device leave dyn for their own ports} -body {
        split_cell keeper_hand_single.spice
    } -result {{A B C CLK D VGND VNB VPB VPWR X} {{.subckt otkeep_dor4_1_hand A B C CLK D VGND VNB VPB VPWR X dyn kdyn pdyn} {X0 pdyn C foot VNB sky130_fd_pr__nfet_01v8 ad=0.0651 pd=0.73 as=0.0651 ps=0.73 w=0.42 l=0.15} {X1 foot D pdyn VNB sky130_fd_pr__nfet_01v8 ad=0.16565 pd=1.28 as=0.0651 ps=0.73 w=0.42 l=0.15} {X2 dyn CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1912 pd=1.55 as=0.1218 ps=1.42 w=0.42 l=0.15} {X3 pdyn A foot VNB sky130_fd_pr__nfet_01v8 ad=0.0651 pd=0.73 as=0.1218 ps=1.42 w=0.42 l=0.15} {X4 VGND CLK foot VNB sky130_fd_pr__nfet_01v8 ad=0.1885 pd=1.88 as=0.16565 ps=1.28 w=0.65 l=0.15} {X5 VPWR X kdyn VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1765 pd=1.365 as=0.1912 ps=1.55 w=0.84 l=0.65} {X6 foot B pdyn VNB sky130_fd_pr__nfet_01v8 ad=0.0651 pd=0.73 as=0.0651 ps=0.73 w=0.42 l=0.15} {X7 X dyn VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.29 pd=2.58 as=0.1765 ps=1.365 w=1 l=0.15} {X8 X dyn VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15}}}

    proc keeper_lines {file} {
        set answer [split_cell $file]
        if {[string match "fail: *" $answer]} {
            return $answer
        }
        return [lsearch -all -inline -regexp [lindex $answer 1] {VPB sky130_fd_pr__pfet_01v8_hvt .*l=0\.65}]
    }

    test keeper-hand-split-form {of a split keeper, the device on dyn, gated by VGND, leaves dyn, and the one gated by X stays on the middle node} -body {
        keeper_lines keeper_hand_split.spice
    } -result {{X9 kmid VGND kdyn VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1 pd=1.2 as=0.1912 ps=1.55 w=0.84 l=0.65}}

    test keeper-hand-no-keeper {a netlist without a keeper on dyn fails} -body {
        split_cell keeper_hand_no_keeper.spice
    } -match glob -result "fail: *otkeep_dor4_1 has no keeper device on dyn"

    test keeper-hand-no-cell {a netlist without the cell fails} -body {
        attempt {::otkeep::keeper_hand::split_dyn [::otkeep::keeper_hand::read_text [path keeper_hand_single.spice]] otkeep_dor8_2 netlist}
    } -result "fail: keeper hand: netlist has no subcircuit otkeep_dor8_2"
}

cleanupTests
