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

    proc input_energy {cell {slew 0.1224740}} {
        attempt {
            set library [::otkeep::datasheets::kit_cell [path datasheets_kit_power.lib] $cell]
            lassign [::otkeep::datasheets::kit_input_energy $library [path datasheets_kit_power.lib] $cell A $slew] energy booked
            list [format %.4f $energy] $booked
        }
    }

    # -0.0040 + 0.0060 pJ at 0.1224740 ns is 2 fJ.
    test datasheets-input-good {an input pin's own rise_power plus fall_power is read at the slew, in fJ} -body {
        input_energy case_nand2_good
    } -result {2.0000 1}

    test datasheets-input-off {a slew 10 ppm off the input table's index still names its point, 20 ppm off fails} -body {
        list [input_energy case_nand2_good 0.1224752] [input_energy case_nand2_good 0.1224765]
    } -match glob -result {{2.0000 1} {fail: margins: *pin A, rise_power, index_1: 0.1224765 is not a point of the table's index (0.0100000, 0.1224740)}}

    test datasheets-input-no-fall {an input pin's internal_power without its fall_power fails} -body {
        input_energy case_nand2_no_fall
    } -match glob -result {fail: datasheets: *cell case_nand2_no_fall, pin A, internal_power has no fall_power}

    test datasheets-input-no-power {an input pin without internal_power fails where it can toggle without the output} -body {
        input_energy case_nand2_no_power
    } -match glob -result {fail: datasheets: *cell case_nand2_no_power, pin A has no internal_power, yet it can switch without Y}

    test datasheets-input-buffer {an input pin without internal_power adds nothing where each of its edges switches the output} -body {
        input_energy case_buf_no_power
    } -result {0.0000 0}

    test datasheets-input-when {an input pin's internal_power under a when condition fails} -body {
        input_energy case_nand2_when
    } -match glob -result {fail: datasheets: *pin A: internal_power holds when "!B", which the bench does not read}

    test datasheets-input-garbled {a garbled or short input power table fails} -body {
        list [input_energy case_nand2_garbled] [input_energy case_nand2_short]
    } -match glob -result {{fail: datasheets: *pin A, fall_power: values holds '0.00x6000', not a number} {fail: datasheets: *pin A, fall_power has 1 values for 2 slews}}

    test datasheets-output-when {an output's internal_power under a when condition fails} -body {
        attempt {
            set library [::otkeep::datasheets::kit_cell [path datasheets_kit_power.lib] case_and2_output_when]
            ::otkeep::datasheets::kit_point $library [path datasheets_kit_power.lib] case_and2_output_when A 0.1224740 0.01
        }
    } -match glob -result {fail: datasheets: *cell case_and2_output_when, pin X: the internal_power group related to A holds when "B", which the bench does not read}

    test datasheets-always-switches {a pin switches the output in every state, or in all states but one} -body {
        list [::otkeep::datasheets::always_switches A {A} A] \
            [::otkeep::datasheets::always_switches {A ^ (B & C)} {A B C} A] \
            [::otkeep::datasheets::always_switches {A | (B & C)} {A B C} A] \
            [::otkeep::datasheets::always_switches {(!A) | (!B)} {A B} A]
    } -result {1 1 0 0}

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

    # the static composite beside otkeep_dor8_2, with the kit cells' ports
    # as signoff extract writes them
    proc kit_path {} {
        return [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]
    }

    proc composite {} {
        set pair [::otkeep::datasheets::pair otkeep_dor8_2 [kit_path]]
        return [list $pair [::otkeep::datasheets::side_of $pair static]]
    }

    proc composite_run {name} {
        attempt {
            lassign [composite] pair side
            set ports [dict create sky130_fd_sc_hd__nor4_1 {A B C D VGND VNB VPB VPWR Y} \
                sky130_fd_sc_hd__nand2_1 {A B VGND VNB VPB VPWR Y} \
                composite_dor8_2 [::otkeep::datasheets::composite_ports $side]]
            lassign [::otkeep::datasheets::side_probes $pair $side 1.80 $ports] lines measures
            set names [::otkeep::datasheets::measure_names [join $measures \n]]
            set measured [::otkeep::datasheets::results [::otkeep::datasheets::read_text [path $name]] [path $name] $names]
            set figures [::otkeep::datasheets::side_figures $pair $side $measured 1.80]
            lassign [dict get $figures delay 5] delay edge pin
            list [llength $names] [format %.1f $delay] $edge $pin
        }
    }

    test datasheets-slowest {the slowest input and its slower edge are picked with unequal delays in both orders} -body {
        list [::otkeep::datasheets::slowest {A {100.0 150.0} E {120.0 110.0}}] \
            [::otkeep::datasheets::slowest {A {120.0 110.0} E {100.0 150.0}}] \
            [::otkeep::datasheets::slowest {A {160.0 150.0} E {100.0 155.0}}] \
            [::otkeep::datasheets::slowest {E {100.0 155.0} A {160.0 150.0}}]
    } -result {{150.0 fall A} {150.0 fall E} {160.0 rise A} {160.0 rise A}}

    # The kit's tt_025C_1v80 Liberty at 0.1224740 ns (0.1224745 in the
    # output's power tables) and 0.0034665930 pF gives nand2_1's Y
    # rise_power 0.0081208 and fall_power -0.0030612 for A, 5.0596 fJ, and
    # A's own rise_power -0.0038845 and fall_power 0.0048257, 0.9412 fJ:
    # 6.0008 fJ in all.  clkbuf_4's A has no internal_power, and its X
    # gives 0.0281061 and 0.0152887 at 0.0050569580 pF, 43.3948 fJ.
    test datasheets-kit-figures {the kit's energy of a cycle is the output's rise and fall power plus the input pin's own} -body {
        attempt {
            set path [kit_path]
            lmap {cell output load} {sky130_fd_sc_hd__nand2_1 Y 0.0034665930 sky130_fd_sc_hd__clkbuf_4 X 0.0050569580} {
                set library [::otkeep::datasheets::kit_cell $path $cell]
                set figures [::otkeep::datasheets::kit_figures $library $path $cell A 0.1224740 $load $output]
                list [format %.4f [dict get $figures output_energy]] [format %.4f [dict get $figures input_energy]] \
                    [format %.4f [dict get $figures energy]] [dict get $figures input_booked]
            }
        }
    } -result {{5.0596 0.9412 6.0008 1} {43.3948 0.0000 43.3948 0}}

    test datasheets-composite-kit-energy {the pair of otkeep_dor8_2 reads nand2_1's energy as that of Y for A plus A's own} -body {
        attempt {
            set pair [::otkeep::datasheets::pair otkeep_dor8_2 [kit_path]]
            set found "no opinion on nand2_1"
            foreach opinion [dict get $pair opinions] {
                if {[dict get $opinion kit] eq "sky130_fd_sc_hd__nand2_1"} {
                    set found [format "%.4f %.4f" [dict get $opinion load] [dict get $opinion liberty energy]]
                }
            }
            set found
        }
    } -result {0.0035 6.0008}

    test datasheets-composite-function {the composite computes the pull-down of otkeep_dor8_2, and each input decides with the others low} -body {
        attempt {
            lassign [composite] pair side
            list [dict get $side cells] [::otkeep::datasheets::deciding [dict get $side truth] [dict get $side inputs] E]
        }
    } -result {{sky130_fd_sc_hd__nor4_1 sky130_fd_sc_hd__nor4_1 sky130_fd_sc_hd__nand2_1} {{A 0 B 0 C 0 D 0 F 0 G 0 H 0 E 0} 1}}

    test datasheets-composite-opinions {the second opinion takes or4_2 and each kit cell of the composite once, the inverting ones rising on a falling input} -body {
        attempt {
            set pair [::otkeep::datasheets::pair otkeep_dor8_2 [kit_path]]
            lmap opinion [dict get $pair opinions] {
                set truth [list ::otkeep::datasheets::function_truth [dict get $opinion function]]
                list [dict get $opinion kit] [dict get $opinion pin] [dict get $opinion output] \
                    [lindex [::otkeep::datasheets::deciding $truth [dict get $opinion inputs] [dict get $opinion pin]] 1]
            }
        }
    } -result {{sky130_fd_sc_hd__or4_2 A X 1} {sky130_fd_sc_hd__nor4_1 A Y 0} {sky130_fd_sc_hd__nand2_1 A Y 0}}

    test datasheets-function-garbled {a Liberty function that the bench cannot read fails} -body {
        list [attempt {::otkeep::datasheets::function_truth {(A&B} {A 1 B 1}}] \
            [attempt {::otkeep::datasheets::function_truth {A'} {A 1}}] \
            [attempt {::otkeep::datasheets::function_truth {(A&C)} {A 1 B 1}}]
    } -match glob -result {{fail: datasheets: the function '(A&B' is malformed} {fail: datasheets: the function 'A'' holds *} {fail: datasheets: the function '(A&C)' names C, *}}

    # The good log holds the composite's lines of a bench run's tt_27 log.
    # The missing one lacks d_static_dor8_2_e_5_fall, and the garbled one
    # prints it as 1.2.3e-10.
    test datasheets-composite-good {a composite run gives its slowest input and edge at 5 fF} -body {
        composite_run datasheets_composite_good.log
    } -result {53 392.9 fall A}

    test datasheets-composite-missing {a composite run that lacks a measure fails} -body {
        composite_run datasheets_composite_missing.log
    } -match glob -result {fail: margins: measure d_static_dor8_2_e_5_fall is missing from *datasheets_composite_missing.log}

    test datasheets-composite-garbled {a composite run with a garbled measure fails} -body {
        composite_run datasheets_composite_garbled.log
    } -match glob -result {fail: margins: *prints d_static_dor8_2_e_5_fall as '1.2.3e-10', not a number}

    # sky130_fd_sc_hd.lef gives nor4_1 2.30 by 2.72 um, 6.256 um2, and
    # nand2_1 1.38 by 2.72 um, 3.7536 um2: 2 x 6.256 + 3.7536 = 16.2656 um2.
    test datasheets-composite-area {the composite's area is the sum of its three kit cells' areas in the kit's LEF} -body {
        attempt {
            lassign [composite] pair side
            set lef [::otkeep::datasheets::read_text [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lef sky130_fd_sc_hd.lef]]
            format %.4f [::otkeep::datasheets::side_area $side $lef]
        }
    } -result 16.2656

    test datasheets-lacking {a cell without its netlist, Liberty or signoff figures is named with what it lacks} -body {
        attempt {
            lassign [composite] pair side
            set library [::otkeep::datasheets::read_liberty [path datasheets_setup_good.lib]]
            set report [dict create path report.json figures [dict create otkeep_dor8_2.area_um2 30.0 spec.keeper_hold_dor8_2 1.0]]
            ::otkeep::datasheets::lacking $pair [path ""] $library datasheets_setup_good.lib $report
        }
    } -match glob -result {{*/tests/cases/otkeep_dor8_2.spice (make extract)} {a cell in datasheets_setup_good.lib (make sim)} {spec.precharge_dor8_2, spec.keeper_contention_dor8_2, spec.charge_sharing_dor8_2, spec.noise_droop_dor8_2, spec.noise_xpeak_dor8_2 in report.json (signoff run signoff/otkeep.toml)}}

    # the keeper probe's lines and measures for dor8_2 at 1.8 V
    proc keeper_probe {} {
        lassign [composite] pair side
        lassign [::otkeep::datasheets::keeper_probes $pair 1.8 {A B C CLK D E F G H VGND VNB VPB VPWR X}] lines measures
        return [list $lines [::otkeep::datasheets::measure_names [join $measures \n]]]
    }

    test datasheets-keeper-probe {the keeper probe holds dyn and kdyn at 90 and 50% of VDD with CLK high and X low, and reads the source on kdyn} -body {
        keeper_probe
    } -result [list [list {vkeeper_supply keeper_supply 0 1.8} \
        {vkeeper_dyn_90 keeper_dyn_90 0 1.62} {vkeeper_k_90 keeper_k_90 0 1.62} \
        {xkeeper_90 0 0 0 keeper_supply 0 0 0 0 0 0 0 keeper_supply keeper_supply 0 keeper_dyn_90 keeper_k_90 otkeep_dor8_2_probe} \
        {vkeeper_dyn_50 keeper_dyn_50 0 0.9} {vkeeper_k_50 keeper_k_50 0 0.9} \
        {xkeeper_50 0 0 0 keeper_supply 0 0 0 0 0 0 0 keeper_supply keeper_supply 0 keeper_dyn_50 keeper_k_50 otkeep_dor8_2_probe}] \
        {keeper_90 keeper_50}]

    proc keeper_page {results} {
        lassign [composite] pair side
        return [join [::otkeep::datasheets::keeper_section $pair $results] \n]
    }

    test datasheets-keeper-section {the page gives the keeper's form, its -keeper spelling and its current in uA at ss_n40 and ff_125} -body {
        set text [keeper_page {ss_n40 {keeper {90 6.5e-06 50 1.2e-05}} ff_125 {keeper {90 1.5e-05 50 2.75e-05}}}]
        list [regexp {a single pfet of 1/0.65 um gated by X, which -keeper spells 1/0.65} $text] \
            [regexp {\* - 90% of VDD\n     - 6.5\n     - 15\n} $text] [regexp {\* - 50% of VDD\n     - 12\n     - 27.5\n} $text]
    } -result {1 1 1}

    test datasheets-keeper-missing {a page without the keeper current at ff_125 fails} -body {
        attempt {keeper_page {ss_n40 {keeper {90 6.5e-06 50 1.2e-05}}}}
    } -result {fail: datasheets: otkeep_dor8_2 has no keeper current at ff_125}

    test datasheets-arguments {a worker count below 1, an unknown option and an unknown part fail before any run} -body {
        list [attempt {::otkeep::datasheets::main {-j 0}}] [attempt {::otkeep::datasheets::main {--corners tt_27}}] \
            [attempt {::otkeep::datasheets::main {--part sheets}}]
    } -result {{fail: datasheets: -j wants a positive count, not '0'} {fail: datasheets: usage: tclsh scripts/datasheets.tcl ?-j N? ?--cells "CELL ..."? ?--out DIR? ?--part all|runs|pages?} {fail: datasheets: usage: tclsh scripts/datasheets.tcl ?-j N? ?--cells "CELL ..."? ?--out DIR? ?--part all|runs|pages?}}

    test datasheets-ran {pages from earlier runs fail on the first run without its log} -body {
        variable root
        set folder [file join $root build tests datasheets_ran]
        file delete -force $folder
        file mkdir [file join $folder a tt_27] [file join $folder b tt_27]
        close [open [file join $folder a tt_27 bench.log] w]
        list [attempt {::otkeep::datasheets::ran [list [list "a tt_27" [file join $folder a tt_27] ""]]}] \
            [string map [list $folder FOLDER] [attempt {::otkeep::datasheets::ran [list [list "a tt_27" [file join $folder a tt_27] ""] [list "b tt_27" [file join $folder b tt_27] ""]]}]]
    } -result {{} {fail: datasheets: b tt_27 has no run in FOLDER/b/tt_27/bench.log; run the part runs first}}
}

cleanupTests
