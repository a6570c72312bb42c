package require tcltest
namespace import tcltest::*

# Keep every variable inside procs: tests/all.tcl sources this file at
# global level, where a test body's variables would reach its own.
namespace eval ::otkeep::block_test {
    namespace import ::tcltest::*

    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable cells {otkeep_dand2_1 otkeep_dand4_1 otkeep_dor4_1 otkeep_dao21_1 otkeep_ckdrv_4 otkeep_dand4_2 otkeep_dor8_2 otkeep_dao22_1 otkeep_doa22_1}

    # Runs block/check.tcl on the routed block of make block and answers
    # pass, or fail with the lines it printed on stderr.
    proc check {verilog cells {odb build/block/6_final.odb}} {
        variable root
        set report [file join $root build tests block report.txt]
        file mkdir [file dirname $report]
        set ::env(BLOCK_ODB) [file join $root $odb]
        set ::env(BLOCK_VERILOG) [file join $root $verilog]
        set ::env(BLOCK_CELLS) $cells
        set ::env(BLOCK_REPORT) $report
        set status [catch {exec openroad -no_init -exit [file join $root block check.tcl] 2>@1} output]
        set problems [lsearch -all -inline -glob [split $output \n] "block: *"]
        if {$status} {
            return "fail: [join $problems { }]"
        }
        return "pass: [lindex $problems end]"
    }

    test block-check-clean {the routed block keeps every netlist instance and listed master} -body {
        variable cells
        check block/otkeep_block.v $cells
    } -result {pass: block: every listed otkeep master is placed and routed, and no instance of the netlist was changed}

    test block-check-missing-master {a listed master without an instance fails} -body {
        variable cells
        check block/otkeep_block.v [linsert $cells end otkeep_nokit_1]
    } -result {fail: block: otkeep_nokit_1 has no instance in the routed block}

    test block-check-changed {an instance whose master differs from the netlist's fails} -body {
        variable cells
        check tests/cases/block_changed.v $cells
    } -result {fail: block: and2_second was changed from otkeep_dand4_1 to otkeep_dand2_1}

    test block-check-removed {an instance of the netlist missing from the block fails} -body {
        variable cells
        check tests/cases/block_removed.v $cells
    } -result {fail: block: and2_third (otkeep_dand2_1) was removed by the flow}

    test block-check-no-instances {a netlist with no cell instance fails} -body {
        variable cells
        check tests/cases/block_empty.v $cells
    } -match glob -result {fail: block: no cell instance read from *block_empty.v}

    test block-check-no-odb {a missing block fails} -body {
        variable cells
        check block/otkeep_block.v $cells build/block/nokit.odb
    } -match glob -result {fail: block: */build/block/nokit.odb is missing}
}

cleanupTests
