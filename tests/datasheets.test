package require tcltest
namespace import tcltest::*

# Keep every variable inside procs: tests/all.tcl sources this file at
# global level, where a test body's variables would reach its own.
namespace eval ::otkeep::datasheets_test {
    namespace import ::tcltest::*

    variable root [file dirname [file dirname [file normalize [info script]]]]
    source [file join $root scripts datasheets.tcl]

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

    proc read_log {name} {
        attempt {
            set deck [::otkeep::datasheets::read_text [path datasheets_deck.sp]]
            set names [::otkeep::datasheets::measure_names $deck]
            ::otkeep::datasheets::results [::otkeep::datasheets::read_text [path $name]] [path $name] $names
        }
    }

    test datasheets-log-good {the measures and the leakage current are read, in lower case} -body {
        read_log datasheets_good.log
    } -result {l_otkeep_dand2_1_leak_low0 5.162745e-12 d_kit_dand2_1_a_5_rise 1.569762e-10 d_kit_dand2_1_a_5_fall 1.847863e-10}

    test datasheets-log-failed {a failed measure fails} -body {
        read_log datasheets_failed.log
    } -match glob -result {fail: datasheets: *datasheets_failed.log: Error: measure  d_kit_dand2_1_a_5_fall  :  failed!}

    test datasheets-log-garbled {a garbled value fails} -body {
        read_log datasheets_garbled.log
    } -match glob -result {fail: margins: *prints d_kit_dand2_1_a_5_fall as '1.84.7863e-10', not a number}

    test datasheets-log-truncated {a log cut short fails on the first measure it lacks} -body {
        read_log datasheets_truncated.log
    } -match glob -result {fail: margins: measure d_kit_dand2_1_a_5_fall is missing from *datasheets_truncated.log}

    test datasheets-log-missing {a missing log fails} -body {
        read_log datasheets_absent.log
    } -match glob -result {fail: datasheets: *datasheets_absent.log is missing}

    test datasheets-slower {the slower edge is picked with rise and fall in either order} -body {
        list [::otkeep::datasheets::slower 150.0 180.0] [::otkeep::datasheets::slower 180.0 150.0]
    } -result {{180.0 fall} {180.0 rise}}

    # 10 fC at 1.8 V is 18 fJ, and 5 fF at 1.8 V holds C V^2 = 16.2 fJ.
    test datasheets-energy {the load's C V^2 leaves a switching cycle and stays in an idle one} -body {
        list [format %.4f [::otkeep::datasheets::energy -1e-14 0.0 1.8 0.005 1]] \
            [format %.4f [::otkeep::datasheets::energy -1e-14 -2e-15 1.8 0.005 0]]
    } -result {1.8000 21.6000}

    proc opinion {rise energy} {
        set verdict [dict get [::otkeep::datasheets::opinion A 0.0034085 \
            [dict create rise [expr {$rise * 1e-12}] fall 100e-12 supply [expr {-($energy + 0.0034085e-12 * 1.8 * 1.8 * 1e15) / 1.8 / 1e15}]] \
            [dict create rise 100.0 fall 100.0 energy 10.0] 1.8] verdict]
        list [dict get $verdict rise] [dict get $verdict energy]
    }

    test datasheets-opinion-inside {a delay 20% off and an energy 30% off agree} -body {
        list [opinion 119.99 12.99] [opinion 80.01 7.01]
    } -result {{agrees agrees} {agrees agrees}}

    test datasheets-opinion-outside {a delay or an energy just past its tolerance disagrees, above and below} -body {
        list [opinion 120.01 13.01] [opinion 79.99 6.99]
    } -result {{disagrees disagrees} {disagrees disagrees}}

    test datasheets-kit-point {the kit's Liberty gives both delays and both energies at a grid point} -body {
        attempt {
            set library [::otkeep::datasheets::kit_cell [path datasheets_kit.lib] sky130_fd_sc_hd__and2_1]
            ::otkeep::datasheets::kit_point $library [path datasheets_kit.lib] sky130_fd_sc_hd__and2_1 A 1.5 0.01
        }
    } -result {rise 600.0 fall 700.0 energy 11.0}

    test datasheets-kit-off {a load 10 ppm off the kit's index still names its point, 20 ppm off fails} -body {
        attempt {
            set library [::otkeep::datasheets::kit_cell [path datasheets_kit.lib] sky130_fd_sc_hd__and2_1]
            list [::otkeep::datasheets::kit_point $library [path datasheets_kit.lib] sky130_fd_sc_hd__and2_1 A 1.5 0.0100001] \
                [catch {::otkeep::datasheets::kit_point $library [path datasheets_kit.lib] sky130_fd_sc_hd__and2_1 A 1.5 0.0100002} message] $message
        }
    } -match glob -result {{rise 600.0 fall 700.0 energy 11.0} 1 {margins: *index_2: 0.0100002 is not a point of the table's index (0.0005, 0.01)}}

    proc setups {name} {
        attempt {
            set library [::otkeep::datasheets::read_liberty [path $name]]
            ::otkeep::datasheets::setups $library [path $name] otkeep_dand2_1
        }
    }

    test datasheets-setup-good {each data pin gives a row for each data slew, in ps} -body {
        setups datasheets_setup_good.lib
    } -result {{0.0100000 0.1224740 1.5000000} {{A 10 0 12 250} {A 1500 0 0 125} {B 10 0 12 250} {B 1500 0 0 125}}}

    test datasheets-setup-missing {a data pin without a setup fails} -body {
        setups datasheets_setup_missing.lib
    } -match glob -result {fail: datasheets: *pin B has no setup_rising timing group related to CLK}

    test datasheets-setup-short-row {a setup row short of a value fails} -body {
        setups datasheets_setup_short_row.lib
    } -match glob -result {fail: datasheets: *pin B, setup_rising fall_constraint has a row of 2 values for 3 CLK slews}

    test datasheets-setup-garbled {a garbled setup value fails} -body {
        setups datasheets_setup_garbled.lib
    } -match glob -result {fail: *0.0x0*}

    test datasheets-kit-no-cell {a kit cell missing from the Liberty fails} -body {
        attempt {::otkeep::datasheets::kit_cell [path datasheets_kit.lib] sky130_fd_sc_hd__and4_1}
    } -match glob -result {fail: datasheets: *datasheets_kit.lib has no cell (sky130_fd_sc_hd__and4_1)}
}

cleanupTests
