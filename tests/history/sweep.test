package require tcltest
namespace import tcltest::*

# Keep every variable inside procs: tests/all.tcl sources this file at
# global level, where a test body's variables would reach its own.
namespace eval ::otkeep::history_sweep_test {
    namespace import ::tcltest::*

    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    source [file join $root studies hold_history.tcl]

    proc cells {} {
        variable root
        set cells {}
        foreach values [::otkeep::history::toml_array [::otkeep::history::read_toml [file join $root signoff otkeep.toml]] cell] {
            if {[dict exists $values precharge]} {
                lappend cells [dict get $values name]
            }
        }
        return $cells
    }

    # Runs the check on the last make history and answers pass or its
    # failure.
    proc verdict {cell variant} {
        variable root
        if {[catch {
            set figures [::otkeep::history::read_run [file join $root build history $cell] $cell]
            ::otkeep::history::confirm $cell [dict get $figures $variant] [::otkeep::margins::held $cell]
        } message]} {
            return "fail: $message"
        }
        return pass
    }

    # The bench's history droops the most, for the cell as drawn and with
    # its keeper tied off.
    foreach cell [cells] {
        foreach variant {drawn tied} {
            test history-$cell-$variant "the bench's history of $cell, $variant, droops at least as far as every swept subset at ff_125" -body {
                verdict $cell $variant
            } -result pass
        }
    }
}

cleanupTests
