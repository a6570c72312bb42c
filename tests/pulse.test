package require tcltest
namespace import tcltest::*

# Keep every variable inside procs: tests/all.tcl sources this file at
# global level, where a test body's variables would reach its own.
namespace eval ::otkeep::pulse_test {
    namespace import ::tcltest::*

    variable root [file dirname [file dirname [file normalize [info script]]]]
    source [file join $root checks widths_setups.tcl]
    namespace path ::otkeep::pulse

    proc path {args} {
        variable root
        return [file join $root {*}$args]
    }

    proc case {name} {
        return [path tests cases $name]
    }

    # Runs a script and answers its result, or fail with its error.
    proc verdict_of {script} {
        if {[catch {uplevel 1 $script} result]} {
            return "fail: $result"
        }
        return $result
    }

    proc liberty {name} {
        set path [case $name]
        set library [read_liberty $path]
        check_units $library $path
        return $library
    }

    proc timing_of {name cell} {
        return [cell_timing [liberty $name] [case $name] $cell]
    }

    proc setup_of {name pin} {
        return [setup_table [liberty $name] [case $name] otkeep_dao21_1 $pin]
    }

    # the Liberty reader

    test pulse-reader-known {the reader takes w per CLK slew and the heaviest load of cell_fall} -body {
        timing_of pulse_good.lib otkeep_dand2_1
    } -result {{slew 0.0100000000 w 0.4100000000 load 0.1757910000} {slew 0.1224740000 w 0.5200000000 load 0.1757910000} {slew 1.5000000000 w 1.3000000000 load 0.1757910000}}

    test pulse-reader-second-cell {each cell has its own heaviest load} -body {
        lmap point [timing_of pulse_good.lib otkeep_dao21_1] {dict get $point load}
    } -result {0.2000000000 0.2000000000 0.2000000000}

    test pulse-reader-missing-cell {a cell missing from the Liberty fails} -body {
        verdict_of {timing_of pulse_good.lib otkeep_dand4_1}
    } -match glob -result {fail: pulse: */pulse_good.lib has no cell (otkeep_dand4_1)}

    test pulse-reader-missing-pin {a cell without pin CLK fails} -body {
        verdict_of {timing_of pulse_no_clk_pin.lib otkeep_dand2_1}
    } -match glob -result {fail: pulse: *cell otkeep_dand2_1 has no pin (CLK)}

    test pulse-reader-missing-min-pulse-width {a CLK pin without its min_pulse_width group fails} -body {
        verdict_of {timing_of pulse_no_min_pulse_width.lib otkeep_dand2_1}
    } -match glob -result {fail: pulse: *cell otkeep_dand2_1, pin CLK has no min_pulse_width timing group related to CLK}

    test pulse-reader-missing-cell-fall {an X pin without cell_fall from CLK fails} -body {
        verdict_of {timing_of pulse_no_cell_fall.lib otkeep_dand2_1}
    } -match glob -result {fail: pulse: *cell otkeep_dand2_1, pin X has no timing group related to CLK with a cell_fall}

    test pulse-reader-garbled {an attribute without its semicolon fails with its line} -body {
        verdict_of {timing_of pulse_garbled.lib otkeep_dand2_1}
    } -match glob -result {fail: pulse: */pulse_garbled.lib line 41: 'rise_constraint' where ';' should follow related_pin : CLK}

    test pulse-reader-garbled-number {a garbled number in cell_fall fails} -body {
        verdict_of {timing_of pulse_garbled_number.lib otkeep_dand2_1}
    } -match glob -result {fail: pulse: *pin X, cell_fall: values holds '0.96334.11', not a number}

    test pulse-reader-truncated {a Liberty cut inside a table fails as truncated} -body {
        verdict_of {timing_of pulse_truncated.lib otkeep_dand2_1}
    } -match glob -result {fail: pulse: */pulse_truncated.lib ends inside a string at line 76; the file is truncated}

    test pulse-reader-truncated-group {a Liberty cut between cells fails as truncated} -body {
        verdict_of {timing_of pulse_truncated_group.lib otkeep_dand2_1}
    } -match glob -result {fail: pulse: */pulse_truncated_group.lib ends inside library (otkeep__ss_n40) of line 1; the file is truncated}

    test pulse-reader-units {a Liberty in ps fails} -body {
        verdict_of {timing_of pulse_time_ps.lib otkeep_dand2_1}
    } -match glob -result {fail: pulse: *states time_unit '1ps', the check reads ns}

    test pulse-reader-absent {a missing Liberty fails} -body {
        verdict_of {timing_of pulse_absent.lib otkeep_dand2_1}
    } -match glob -result {fail: pulse: */pulse_absent.lib is missing}

    # the setup table reader

    test pulse-setup-good {rows follow the data slew, columns the CLK slew} -body {
        setup_of pulse_setup_good.lib B1
    } -result {data_slews {0.0100000 0.1224740 1.5000000} clock_slews {0.0100000 0.1224740 1.5000000} rows {{0.300 0.200 0.000} {0.350 0.250 0.050} {0.500 0.400 0.200}}}

    # pin, slews, setup, load and count of side states of a setup point
    proc setup_point {index} {
        set library [liberty pulse_setup_good.lib]
        set point [lindex [setup_points $library [case pulse_setup_good.lib] otkeep_dao21_1 [pulldown "(CLK&(A1&A2|B1))"]] $index]
        dict with point {}
        return [list $pin $data_slew $clock_slew $s $load [llength $sides]]
    }

    test pulse-setup-load {the setup points take the lightest load of cell_rise, and A1 of dao21 has a single side state and one with B1 falling too} -body {
        setup_point 5
    } -result {A1 0.1224740 1.5000000 0.230 0.0005000 2}

    test pulse-setup-missing {a data pin without its setup_rising group fails} -body {
        verdict_of {setup_of pulse_setup_missing.lib B1}
    } -match glob -result {fail: pulse: *cell otkeep_dao21_1, pin B1 has no setup_rising timing group related to CLK}

    test pulse-setup-garbled {a garbled setup fails} -body {
        verdict_of {setup_of pulse_setup_garbled.lib B1}
    } -match glob -result {fail: pulse: *pin B1, setup_rising fall_constraint: values holds '0.25.0', not a number}

    test pulse-setup-shape {a row with a value too few fails} -body {
        verdict_of {setup_of pulse_setup_shape.lib B1}
    } -match glob -result {fail: pulse: *pin B1, setup_rising fall_constraint has a row of 2 values for 3 CLK slews}

    test pulse-setup-negative {a setup below 0 fails} -body {
        verdict_of {setup_of pulse_setup_negative.lib B1}
    } -match glob -result {fail: pulse: *pin B1, setup_rising fall_constraint holds a setup of -0.050 ns, below 0}

    # Liberty functions

    test pulse-function-ao21 {& binds tighter than |} -body {
        parse_function "(CLK&(A1&A2|B1))"
    } -result {and {pin CLK} {or {and {pin A1} {pin A2}} {pin B1}}}

    test pulse-function-and4 {a chain of & is one node} -body {
        parse_function "(CLK & A&B&C&D)"
    } -result {and {pin CLK} {pin A} {pin B} {pin C} {pin D}}

    test pulse-function-not {! takes a name or a group} -body {
        parse_function "!(A|!B)"
    } -result {not {or {pin A} {not {pin B}}}}

    test pulse-function-garbled {an operator the check does not read fails} -body {
        verdict_of {parse_function "(CLK&(A1&A2+B1))"}
    } -result {fail: pulse: function "(CLK&(A1&A2+B1))" holds '+'; the check reads names, &, |, ! and parentheses}

    test pulse-function-open {a parenthesis left open fails} -body {
        verdict_of {parse_function "(CLK&(A1&A2|B1)"}
    } -result {fail: pulse: function "(CLK&(A1&A2|B1)" misses a closing parenthesis}

    test pulse-function-dangling {an operator without its operand fails} -body {
        verdict_of {parse_function "(CLK&A|)"}
    } -result {fail: pulse: function "(CLK&A|)" has ')' where a name should be}

    test pulse-function-precharge {a function true with CLK low fails} -body {
        verdict_of {pulldown "(CLK|A)"}
    } -result {fail: pulse: function "(CLK|A)" is true with CLK low at A=1}

    test pulse-function-falling {a function that falls as an input rises fails} -body {
        verdict_of {pulldown "(CLK&A&!B)"}
    } -result {fail: pulse: function "(CLK&A&!B)" turns false when B rises at A=1 B=0}

    # paths, stacks and side states

    proc lists {function} {
        set pulldown [pulldown $function]
        set found [list inputs [dict get $pulldown inputs] paths [enabling_paths $pulldown] stacks [stacks $pulldown]]
        foreach pin [dict get $pulldown inputs] {
            lappend found $pin [side_states $pulldown $pin]
        }
        return $found
    }

    test pulse-lists-and4 {and4 has one path, four stacks and one side state a pin} -body {
        lists "(CLK&A&B&C&D)"
    } -result {inputs {A B C D} paths {{1 1 1 1}} stacks {{0 1 1 1} {1 0 1 1} {1 1 0 1} {1 1 1 0}} A {{{1 1 1 1} {0 1 1 1}}} B {{{1 1 1 1} {1 0 1 1}}} C {{{1 1 1 1} {1 1 0 1}}} D {{{1 1 1 1} {1 1 1 0}}}}

    test pulse-lists-or4 {or4 has four paths and the one stack of all inputs low, and each pin falls alone or with every other} -body {
        lists "(CLK&(A|B|C|D))"
    } -result {inputs {A B C D} paths {{0 0 0 1} {0 0 1 0} {0 1 0 0} {1 0 0 0}} stacks {{0 0 0 0}} A {{{1 0 0 0} {0 0 0 0}} {{1 1 1 1} {0 0 0 0}}} B {{{0 1 0 0} {0 0 0 0}} {{1 1 1 1} {0 0 0 0}}} C {{{0 0 1 0} {0 0 0 0}} {{1 1 1 1} {0 0 0 0}}} D {{{0 0 0 1} {0 0 0 0}} {{1 1 1 1} {0 0 0 0}}}}

    test pulse-lists-ao21 {B1 of ao21 has four single side states, one for each stack at or above its precharge vector, and falls with A1 or A2 from all high} -body {
        lists "(CLK&(A1&A2|B1))"
    } -result {inputs {A1 A2 B1} paths {{0 0 1} {1 1 0}} stacks {{0 1 0} {1 0 0}} A1 {{{1 1 0} {0 1 0}} {{1 1 1} {0 1 0}}} A2 {{{1 1 0} {1 0 0}} {{1 1 1} {1 0 0}}} B1 {{{0 0 1} {0 1 0}} {{0 0 1} {1 0 0}} {{0 1 1} {0 1 0}} {{1 0 1} {1 0 0}} {{1 1 1} {0 1 0}} {{1 1 1} {1 0 0}}}}

    test pulse-lists-and4-single {an and4 has no side state of two pins falling together} -body {
        llength [side_states [pulldown "(CLK&A&B&C&D)"] A]
    } -result 1

    test pulse-lists-side-text {a side state is named by the other inputs before and after the evaluate} -body {
        side_text {A1 A2 B1} B1 {{0 0 1} {1 0 0}}
    } -result {A1,A2=00->10}

    # waveforms

    test pulse-clock-runt {a width under the full ramp meets the falling ramp at the known vertex} -body {
        pwl [dict get [width_waves 1.6 0.6 0.5 {A B} {1 0}] CLK]
    } -result {pwl(0.000000n 1.6 7.000000n 1.6 7.750000n 0.4 8.500000n 1.6)}

    test pulse-clock-normal {a width over the full ramp holds CLK low between the ramps} -body {
        pwl [dict get [width_waves 1.6 0.06 1.0 {A B} {1 0}] CLK]
    } -result {pwl(0.000000n 1.6 7.000000n 1.6 7.100000n 0 8.000000n 0 8.100000n 1.6)}

    test pulse-clock-touching {a width of one full ramp meets at 0 V} -body {
        pwl [dict get [width_waves 1.6 0.6 1.0 {A B} {1 0}] CLK]
    } -result {pwl(0.000000n 1.6 7.000000n 1.6 8.000000n 0 9.000000n 1.6)}

    proc waves {waves inputs} {
        return [lmap input $inputs {pwl [dict get $waves $input]}]
    }

    test pulse-width-inputs {every input is high for 7 ns, falls at t_f with 0.01 ns, and those of the evaluate rise again at t_f + w} -body {
        waves [width_waves 1.6 0.6 0.5 {A B} {1 0}] {A B}
    } -result {{pwl(0.000000n 1.6 7.491667n 1.6 7.508333n 0 7.991667n 0 8.008333n 1.6)} {pwl(0.000000n 1.6 7.491667n 1.6 7.508333n 0)}}

    # a width point of two inputs with made-up setups, and one evaluate
    proc two_input_point {} {
        set table [dict create data_slews {0.0100000 0.1224740 1.5000000} clock_slews {0.0100000 0.1224740 1.5000000} \
            rows {{0.000 0.000 0.000} {0.050 0.050 0.050} {0.300 0.300 0.300}}]
        return [dict create slew 0.01 inputs {A B} setups [dict create A $table B $table]]
    }

    test pulse-width-held {in a held evaluate the stack's low input falls 0.3 ns after t_f and its high input stays high} -body {
        waves [evaluate_waves 1.6 [two_input_point] 0.5 {kind held vector {1 0}}] {CLK A B}
    } -result {{pwl(0.000000n 1.6 7.000000n 1.6 7.016667n 0 7.500000n 0 7.516667n 1.6)} {pwl(0.000000n 1.6)} {pwl(0.000000n 1.6 7.300000n 1.6 7.316667n 0)}}

    test pulse-width-held-setup {in a held evaluate an input whose setup comes sooner than 0.3 ns after t_f falls at its setup} -body {
        pwl [dict get [evaluate_waves 1.6 [two_input_point] 0.2 {kind held vector {1 0}}] B]
    } -result {pwl(0.000000n 1.6 7.200000n 1.6 7.216667n 0)}

    test pulse-width-dropped {in a dropped evaluate every input falls 0.3 ns after t_f and the stack's high input rises again with CLK} -body {
        waves [evaluate_waves 1.6 [two_input_point] 0.5 {kind dropped vector {1 0}}] {A B}
    } -result {{pwl(0.000000n 1.6 7.300000n 1.6 7.316667n 0 7.500000n 0 7.516667n 1.6)} {pwl(0.000000n 1.6 7.300000n 1.6 7.316667n 0)}}

    test pulse-width-dropped-setup {in a dropped evaluate a high input whose fall at its setup would not end before CLK's rise stays high} -body {
        waves [evaluate_waves 1.6 [two_input_point] 0.2 {kind dropped vector {1 0}}] {A B}
    } -result {{pwl(0.000000n 1.6)} {pwl(0.000000n 1.6 7.200000n 1.6 7.216667n 0)}}

    test pulse-width-dropped-delay {a dropped evaluate with a delay of its own drops every input that long after t_f} -body {
        waves [evaluate_waves 1.6 [two_input_point] 0.5 {kind dropped vector {1 0} drop 0.15}] {A B}
    } -result {{pwl(0.000000n 1.6 7.150000n 1.6 7.166667n 0 7.500000n 0 7.516667n 1.6)} {pwl(0.000000n 1.6 7.150000n 1.6 7.166667n 0)}}

    proc dropped_evaluates {pairs} {
        set path [case pulse_setup_good.lib]
        set library [liberty pulse_setup_good.lib]
        set pulldown [pulldown [cell_function $library $path otkeep_dao21_1]]
        set found {}
        foreach point [width_points $library $path otkeep_dao21_1 $pulldown $pairs] {
            set drops {}
            foreach evaluate [dict get $point evaluates] {
                if {[dict exists $evaluate drop]} {
                    lappend drops [dict get $evaluate id] [dict get $evaluate drop] [dict get $evaluate vector]
                }
            }
            lappend found [dict get $point slew] $drops
        }
        return $found
    }

    test pulse-width-drops {a listed fall adds a dropped evaluate of every stack to the point of its CLK slew alone} -body {
        dropped_evaluates {{1.5 1.05} {0.01 0.2} {1.5 0.9}}
    } -result {0.0100000 {g1_1 0.2 {0 1 0} g1_2 0.2 {1 0 0}} 0.1224740 {} 1.5000000 {g1_1 1.05 {0 1 0} g1_2 1.05 {1 0 0} g2_1 0.9 {0 1 0} g2_2 0.9 {1 0 0}}}

    test pulse-width-drops-slew {a listed fall at a CLK slew that the width table lacks fails} -body {
        verdict_of {dropped_evaluates {{0.5 1.05}}}
    } -match glob -result {fail: pulse: *pulse_setup_good.lib: cell otkeep_dao21_1 has no CLK slew 0.5 ns in its width table for the fall at 1.05 ns}

    test pulse-drops-rows {the listed falls are gathered by cell and corner} -body {
        row_drops {{otkeep_dand4_2 ss_n40 1.5 1.05} {otkeep_dand4_1 ss_125 0.122474 0.15} {otkeep_dand4_2 ss_n40 0.01 0.2}} \
            {otkeep_dand4_1 otkeep_dand4_2} {ss_n40 ss_125}
    } -result {otkeep_dand4_2,ss_n40 {{1.5 1.05} {0.01 0.2}} otkeep_dand4_1,ss_125 {{0.122474 0.15}}}

    test pulse-drops-short-row {a listed fall without its delay fails} -body {
        verdict_of {row_drops {{otkeep_dand4_2 ss_n40 1.5}} {otkeep_dand4_2} {ss_n40}}
    } -result {fail: pulse: the fall "otkeep_dand4_2 ss_n40 1.5" wants a cell, a corner, a CLK slew and a delay}

    test pulse-drops-cell {a listed fall of a cell that is not a domino cell fails} -body {
        verdict_of {row_drops {{nokit_and4_2 ss_n40 1.5 1.05}} {otkeep_dand4_2} {ss_n40}}
    } -result {fail: pulse: the fall "nokit_and4_2 ss_n40 1.5 1.05" names nokit_and4_2, which is not a domino cell}

    test pulse-drops-corner {a listed fall at a corner that the width check does not simulate fails} -body {
        verdict_of {row_drops {{otkeep_dand4_2 tt_27 1.5 1.05}} {otkeep_dand4_2} {ss_n40 ss_125}}
    } -result {fail: pulse: the fall "otkeep_dand4_2 tt_27 1.5 1.05" names corner tt_27, where the width is not simulated}

    test pulse-drops-garbled {a listed fall with a garbled delay fails} -body {
        verdict_of {row_drops {{otkeep_dand4_2 ss_n40 1.5 1.o5}} {otkeep_dand4_2} {ss_n40}}
    } -result {fail: pulse: the fall "otkeep_dand4_2 ss_n40 1.5 1.o5" wants a CLK slew and a delay above 0 in ns}

    test pulse-drops-zero {a listed fall at a delay of 0 fails} -body {
        verdict_of {row_drops {{otkeep_dand4_2 ss_n40 1.5 0}} {otkeep_dand4_2} {ss_n40}}
    } -result {fail: pulse: the fall "otkeep_dand4_2 ss_n40 1.5 0" wants a CLK slew and a delay above 0 in ns}

    test pulse-width-setup-row {in a setup evaluate each low input falls with its row's data slew at its setup before CLK's 50% rise} -body {
        waves [evaluate_waves 1.6 [two_input_point] 0.5 {kind setup vector {0 0} row 3}] {A B}
    } -result {{pwl(0.000000n 1.6 5.958333n 1.6 8.458333n 0)} {pwl(0.000000n 1.6 5.958333n 1.6 8.458333n 0)}}

    test pulse-width-deciding {in a deciding evaluate the pin falls at its setup and the other inputs take the side state} -body {
        set table [dict create data_slews {0.0100000 0.1224740 1.5000000} clock_slews {0.0100000 0.1224740 1.5000000} \
            rows {{0.100 0.100 0.100} {0.200 0.200 0.200} {0.300 0.300 0.300}}]
        set point [dict create slew 0.01 inputs {A1 A2 B1} setups [dict create A1 $table A2 $table B1 $table]]
        waves [evaluate_waves 1.6 $point 0.5 {kind deciding pin B1 side {{0 0 1} {1 0 0}}}] {A1 A2 B1}
    } -result {{pwl(0.000000n 1.6 7.000000n 1.6 7.016667n 0 7.500000n 0 7.516667n 1.6)} {pwl(0.000000n 1.6 7.000000n 1.6 7.016667n 0)} {pwl(0.000000n 1.6 7.400000n 1.6 7.416667n 0)}}

    test pulse-width-setup-column {a CLK slew that the setup table lacks fails} -body {
        verdict_of {setup_at [dict get [two_input_point] setups] A 1 0.5}
    } -result {fail: pulse: the setup table of A has no CLK slew 0.5 ns, a slew of the min_pulse_width table}

    test pulse-setup-waves {the pin falls the lead before CLK's rise, the stack's new input rises with CLK} -body {
        waves [setup_waves 1.6 0.6 0.06 0.3 {A1 A2 B1} B1 {{0 0 1} {1 0 0}}] {CLK A1 A2 B1}
    } -result {{pwl(0.000000n 1.6 2.000000n 1.6 2.016667n 0 7.008333n 0 7.108333n 1.6)} {pwl(0.000000n 1.6 2.000000n 1.6 2.016667n 0 7.050000n 0 7.066667n 1.6)} {pwl(0.000000n 1.6 2.000000n 1.6 2.016667n 0)} {pwl(0.000000n 1.6 6.258333n 1.6 7.258333n 0)}}

    test pulse-setup-together {an input high before the evaluate and low in it falls with the pin} -body {
        waves [setup_waves 1.6 0.6 0.06 0.3 {A1 A2 B1} B1 {{1 1 1} {0 1 0}}] {A1 A2 B1}
    } -result {{pwl(0.000000n 1.6 6.258333n 1.6 7.258333n 0)} {pwl(0.000000n 1.6)} {pwl(0.000000n 1.6 6.258333n 1.6 7.258333n 0)}}

    test pulse-setup-side-high {an input high in the precharge vector stays high} -body {
        pwl [dict get [setup_waves 1.6 0.01 0.01 0.1 {A1 A2 B1} B1 {{1 0 1} {1 0 0}}] A1]
    } -result {pwl(0.000000n 1.6)}

    test pulse-setup-late-lead {at the late lead the pin begins to fall 1 ns after CLK's rise ramp ends} -body {
        waves [setup_waves 1.6 0.6 0.06 [late_lead 0.6 0.06] {A1 A2 B1} B1 {{0 0 1} {1 0 0}}] {CLK B1}
    } -result {{pwl(0.000000n 1.6 2.000000n 1.6 2.016667n 0 7.008333n 0 7.108333n 1.6)} {pwl(0.000000n 1.6 8.108333n 1.6 9.108333n 0)}}

    test pulse-setup-late-window {the peak of X at the late lead is taken until 5 ns after the pin's fall ends} -body {
        format %.6f [dict get [setup_times 0.6 0.06 [late_lead 0.6 0.06]] end]
    } -result 14.108333

    test pulse-setup-lead-too-long {a fall that would start before the precharge vector is set fails} -body {
        verdict_of {setup_times 1.5 0.01 4.0}
    } -result {fail: pulse: a lead of 4.0 ns with a data slew of 1.5 ns starts the fall before the precharge vector is set}

    # the verdict on logs

    # The width point at 0.01 ns and the setup points of B1 at 0.01 ns and
    # at CLK slews of 0.01 ns and 1.5 ns, of pulse_setup_good.lib.
    # tests/cases/pulse_make_logs.tcl writes pulse_log_good.log from an
    # ngspice run of a deck of these points, made with this script's
    # procedures, with the peak of side state 2 at 0.7 s raised to 0.9 V so
    # that the setup point above 0 passes.  In the run every evaluate is
    # right at w.  Of the enabling and charge-sharing evaluates stack A2
    # alone is wrong at 0.7 w, and of all evaluates 15 are.  Every side
    # state of the point at s = 0 is right at 0 and wrong at the late lead.
    #
    # The width point keeps only the enabling and charge-sharing evaluates
    # unless all are asked for.
    proc case_points {{all 0}} {
        set path [case pulse_setup_good.lib]
        set library [liberty pulse_setup_good.lib]
        set pulldown [pulldown [cell_function $library $path otkeep_dao21_1]]
        set widths [lrange [width_points $library $path otkeep_dao21_1 $pulldown] 0 0]
        if {!$all} {
            set point [lindex $widths 0]
            set kept {}
            foreach evaluate [dict get $point evaluates] {
                if {[dict get $evaluate kind] in {enabling sharing}} {
                    lappend kept $evaluate
                }
            }
            dict set point evaluates $kept
            set widths [list $point]
        }
        set setups {}
        foreach point [setup_points $library $path otkeep_dao21_1 $pulldown] {
            if {[dict get $point pin] eq "B1" && [dict get $point row] == 1 && [dict get $point column] in {1 3}} {
                lappend setups $point
            }
        }
        return [list $widths $setups]
    }

    # the measures of a log with some values changed
    proc case_measures {name changes} {
        set path [case $name]
        set text [read_text $path]
        foreach {measure value} $changes {
            if {[regsub -line "^($measure=\\s*)\\S+" $text "\\1$value" text] != 1} {
                error "$name has no measure $measure"
            }
        }
        return [dict get [read_log $text $path] measures]
    }

    proc describe {point} {
        if {[dict get $point pass]} {
            set wrong [dict get $point wrong_short]
            if {[dict exists $point wrong_late]} {
                lappend wrong {*}[dict get $point wrong_late]
            }
            return "pass: [join $wrong {; }]"
        }
        return "fail: [dict get $point problem]"
    }

    proc width_verdict {{changes {}} {name pulse_log_good.log}} {
        lassign [case_points] widths
        return [describe [lindex [judge_widths $widths [case_measures $name $changes] 1.60 [case $name]] 0]]
    }

    proc full_verdict {{changes {}}} {
        lassign [case_points 1] widths
        set point [lindex [judge_widths $widths [case_measures pulse_log_good.log $changes] 1.60 [case pulse_log_good.log]] 0]
        if {[dict get $point pass]} {
            return "pass, [llength [dict get $point wrong_short]] evaluates wrong at 0.7 w"
        }
        return "fail: [dict get $point problem]"
    }

    proc setup_verdicts {{changes {}} {name pulse_log_good.log}} {
        lassign [case_points] widths setups
        return [lmap point [judge_setups $setups [case_measures $name $changes] 1.60 [case $name]] {describe $point}]
    }

    # a charge-sharing evaluate of the point that falls below 10 % of VDD
    # and stays low
    proc sharing_right {kind id} {
        set name otkeep_dao21_1_s1_${kind}_$id
        return [list first_$name 1.0e-08 last_$name 9.5e-09 x_$name 1e-03 dyn_$name 1.6]
    }

    test pulse-log-good {right at w and one stack that never fell below 10 % at 0.7 w passes} -body {
        width_verdict
    } -result {pass: stack A2 (X never fell below 10 % of VDD)}

    test pulse-log-every-evaluate {with every kind of evaluate the point is right at w and wrong at 0.7 w in the run} -body {
        full_verdict
    } -result {pass, 15 evaluates wrong at 0.7 w}

    test pulse-log-held-past {a held evaluate with X just above VDD/4 at the check is wrong} -body {
        full_verdict {x_otkeep_dao21_1_s1_full_l1 0.4001}
    } -result {fail: wrong at w: stack A2, the others held (X at 0.400 V)}

    test pulse-log-dropped-past {a dropped evaluate with dyn just below 90 % of VDD is wrong} -body {
        full_verdict {dyn_otkeep_dao21_1_s1_full_f1 1.4399}
    } -result {fail: wrong at w: stack A2, every input dropped (dyn at 1.440 V)}

    test pulse-log-setup-kind-past {a setup evaluate with dyn just below 90 % of VDD is wrong} -body {
        full_verdict {dyn_otkeep_dao21_1_s1_full_t3_2 1.4399}
    } -result {fail: wrong at w: stack A1, the others at their setups with 1.5000 ns (dyn at 1.440 V)}

    test pulse-log-deciding-never-fell {a deciding evaluate whose X never fell below 10 % of VDD is wrong} -body {
        full_verdict {first_otkeep_dao21_1_s1_full_d6 1.2517e-08 last_otkeep_dao21_1_s1_full_d6 1.2517e-08}
    } -result {fail: wrong at w: B1 at its setup, A1,A2=10->10 (X never fell below 10 % of VDD)}

    test pulse-log-enabling-x-inside {an enabling X just above half of VDD is right} -body {
        width_verdict {x_otkeep_dao21_1_s1_full_p1 0.8001}
    } -result {pass: stack A2 (X never fell below 10 % of VDD)}

    test pulse-log-enabling-x-past {an enabling X just below half of VDD is wrong} -body {
        width_verdict {x_otkeep_dao21_1_s1_full_p1 0.7999}
    } -result {fail: wrong at w: path B1 (X at 0.800 V)}

    test pulse-log-enabling-dyn-inside {an enabling dyn just below 10% of VDD is right} -body {
        width_verdict {dyn_otkeep_dao21_1_s1_full_p2 0.1599}
    } -result {pass: stack A2 (X never fell below 10 % of VDD)}

    test pulse-log-enabling-dyn-past {an enabling dyn just above 10% of VDD is wrong} -body {
        width_verdict {dyn_otkeep_dao21_1_s1_full_p2 0.1601}
    } -result {fail: wrong at w: path A1&A2 (dyn at 0.160 V)}

    test pulse-log-sharing-x-inside {a charge-sharing X just below VDD/4 at the check is right} -body {
        width_verdict {x_otkeep_dao21_1_s1_full_c1 0.3999}
    } -result {pass: stack A2 (X never fell below 10 % of VDD)}

    test pulse-log-sharing-x-past {a charge-sharing X just above VDD/4 at the check is wrong} -body {
        width_verdict {x_otkeep_dao21_1_s1_full_c1 0.4001}
    } -result {fail: wrong at w: stack A2 (X at 0.400 V)}

    test pulse-log-sharing-dyn-inside {a charge-sharing dyn just above 90% of VDD is right} -body {
        width_verdict {dyn_otkeep_dao21_1_s1_full_c2 1.4401}
    } -result {pass: stack A2 (X never fell below 10 % of VDD)}

    test pulse-log-sharing-dyn-past {a charge-sharing dyn just below 90% of VDD is wrong} -body {
        width_verdict {dyn_otkeep_dao21_1_s1_full_c2 1.4399}
    } -result {fail: wrong at w: stack A1 (dyn at 1.440 V)}

    # The check at w = 0.5 ns is 5 ns after CLK's rise ramp ends at
    # 7.516667 ns.
    test pulse-log-fell-inside {X that first falls below 10 % just before the check is right} -body {
        width_verdict {first_otkeep_dao21_1_s1_full_c1 1.2516e-08}
    } -result {pass: stack A2 (X never fell below 10 % of VDD)}

    test pulse-log-never-fell {X that first falls below 10 % just after the check never fell and is wrong} -body {
        width_verdict {first_otkeep_dao21_1_s1_full_c1 1.2517e-08 last_otkeep_dao21_1_s1_full_c1 1.2517e-08}
    } -result {fail: wrong at w: stack A2 (X never fell below 10 % of VDD)}

    test pulse-log-rose {X that falls below VDD/4 again after its fall below 10 % rose in between and is wrong} -body {
        width_verdict {last_otkeep_dao21_1_s1_full_c2 1.02e-08}
    } -result {fail: wrong at w: stack A1 (X rose above VDD/4 after its fall below 10 % of VDD)}

    test pulse-log-settled-inside {X just above 90 % of VDD at the start of CLK's fall is settled} -body {
        width_verdict {start_otkeep_dao21_1_s1_full_p1 1.4401 start_otkeep_dao21_1_s1_short_c1 1.4401}
    } -result {pass: stack A2 (X never fell below 10 % of VDD)}

    test pulse-log-undecided {X just below 90 % of VDD at the start of CLK's fall leaves the point undecided, which fails} -body {
        width_verdict {start_otkeep_dao21_1_s1_full_p1 1.4399}
    } -result {fail: undecided: path B1 (X at 1.440 V at the start of CLK's fall) at w}

    test pulse-log-undecided-stack {X low at CLK's fall is undecided in a stack that is wrong at 0.7 w, which fails} -body {
        width_verdict {start_otkeep_dao21_1_s1_short_c1 0.3}
    } -result {fail: undecided: stack A2 (X at 0.300 V at the start of CLK's fall) at 0.7 w}

    test pulse-log-short-right {right at 0.7 w in every evaluate fails} -body {
        width_verdict [sharing_right short c1]
    } -result {fail: right at 0.7 w in every evaluate, so w is not the minimum}

    test pulse-log-short-wrong-first {only the first evaluate wrong at 0.7 w passes} -body {
        width_verdict [concat [sharing_right short c1] {x_otkeep_dao21_1_s1_short_p1 0.5}]
    } -result {pass: path B1 (X at 0.500 V)}

    test pulse-log-short-wrong-last {only the last evaluate wrong at 0.7 w passes} -body {
        width_verdict [concat [sharing_right short c1] {dyn_otkeep_dao21_1_s1_short_c2 1.0}]
    } -result {pass: stack A1 (dyn at 1.000 V)}

    test pulse-log-full-wrong-first {the first evaluate wrong at w fails} -body {
        width_verdict {x_otkeep_dao21_1_s1_full_p1 0.5}
    } -result {fail: wrong at w: path B1 (X at 0.500 V)}

    test pulse-log-full-wrong-last {the last evaluate wrong at w fails} -body {
        width_verdict {dyn_otkeep_dao21_1_s1_full_c2 1.0}
    } -result {fail: wrong at w: stack A1 (dyn at 1.000 V)}

    test pulse-log-setup-good {one side state wrong at 0.7 s passes, s = 0 right at 0 and wrong at the late lead passes} -body {
        join [setup_verdicts] \n
    } -result {pass: A1,A2=00->10 (X peaked at 0.900 V)
pass: A1,A2=00->01 (X peaked at 1.600 V); A1,A2=00->10 (X peaked at 1.600 V); A1,A2=01->01 (X peaked at 1.600 V); A1,A2=10->10 (X peaked at 1.600 V); A1,A2=11->01 (X peaked at 1.600 V); A1,A2=11->10 (X peaked at 1.600 V)}

    test pulse-log-setup-inside {a peak just below VDD/4 at s is right} -body {
        lindex [setup_verdicts {peak_otkeep_dao21_1_b1_r1c1_full_1 0.3999}] 0
    } -result {pass: A1,A2=00->10 (X peaked at 0.900 V)}

    test pulse-log-setup-past-first {a peak just above VDD/4 at s in the first side state fails} -body {
        lindex [setup_verdicts {peak_otkeep_dao21_1_b1_r1c1_full_1 0.4001}] 0
    } -result {fail: wrong at s: A1,A2=00->01 (X peaked at 0.400 V)}

    test pulse-log-setup-past-last {a peak just above VDD/4 at s in the last side state fails} -body {
        lindex [setup_verdicts {peak_otkeep_dao21_1_b1_r1c1_full_6 0.4001}] 0
    } -result {fail: wrong at s: A1,A2=11->10 (X peaked at 0.400 V)}

    test pulse-log-setup-short-first {only the first side state wrong at 0.7 s passes} -body {
        lindex [setup_verdicts {peak_otkeep_dao21_1_b1_r1c1_short_2 0.02 peak_otkeep_dao21_1_b1_r1c1_short_1 0.5}] 0
    } -result {pass: A1,A2=00->01 (X peaked at 0.500 V)}

    test pulse-log-setup-short-last {only the last side state wrong at 0.7 s passes} -body {
        lindex [setup_verdicts {peak_otkeep_dao21_1_b1_r1c1_short_2 0.02 peak_otkeep_dao21_1_b1_r1c1_short_6 0.5}] 0
    } -result {pass: A1,A2=11->10 (X peaked at 0.500 V)}

    test pulse-log-setup-short-right {every side state right at 0.7 s fails} -body {
        lindex [setup_verdicts {peak_otkeep_dao21_1_b1_r1c1_short_2 0.02}] 0
    } -result {fail: right at 0.7 s in every side state, so s is not the minimum}

    test pulse-log-setup-zero-wrong {a side state wrong at s = 0 fails} -body {
        lindex [setup_verdicts {peak_otkeep_dao21_1_b1_r1c3_full_3 0.5}] 1
    } -result {fail: wrong at s: A1,A2=01->01 (X peaked at 0.500 V)}

    # the late peaks of the point at s = 0, in the order of its side states
    proc late_peaks {peaks} {
        set changes {}
        foreach peak $peaks side {1 2 3 4 5 6} {
            lappend changes peak_otkeep_dao21_1_b1_r1c3_late_$side $peak
        }
        return $changes
    }

    test pulse-log-setup-late-right {s = 0 right at the late lead in every side state fails} -body {
        lindex [setup_verdicts [late_peaks {0.02 0.02 0.02 0.02 0.02 0.02}]] 1
    } -result {fail: right at the late lead of -2.2583 ns in every side state, so the bench shows no disturbance at this point}

    test pulse-log-setup-late-inside {s = 0 with every late peak just below VDD/4 fails} -body {
        lindex [setup_verdicts [late_peaks {0.3999 0.3999 0.3999 0.3999 0.3999 0.3999}]] 1
    } -result {fail: right at the late lead of -2.2583 ns in every side state, so the bench shows no disturbance at this point}

    test pulse-log-setup-late-past {s = 0 with one late peak just above VDD/4 passes} -body {
        lindex [setup_verdicts [late_peaks {0.02 0.02 0.4001 0.02 0.02 0.02}]] 1
    } -result {pass: A1,A2=01->01 (X peaked at 0.400 V)}

    test pulse-log-setup-late-first {s = 0 with only the first side state wrong at the late lead passes} -body {
        lindex [setup_verdicts [late_peaks {1.0 0.02 0.02 0.02 0.02 0.02}]] 1
    } -result {pass: A1,A2=00->01 (X peaked at 1.000 V)}

    test pulse-log-setup-late-last {s = 0 with only the last side state wrong at the late lead passes} -body {
        lindex [setup_verdicts [late_peaks {0.02 0.02 0.02 0.02 0.02 1.0}]] 1
    } -result {pass: A1,A2=11->10 (X peaked at 1.000 V)}

    test pulse-log-setup-zero-wrong-late {s = 0 wrong at 0 fails even when wrong at the late lead} -body {
        lindex [setup_verdicts {peak_otkeep_dao21_1_b1_r1c3_full_1 0.5}] 1
    } -result {fail: wrong at s: A1,A2=00->01 (X peaked at 0.500 V)}

    # the report lines of the setup points, with some measures changed
    proc setup_report {changes} {
        lassign [case_points] widths setups
        set path [case pulse_log_good.log]
        return [lmap point [judge_setups $setups [case_measures pulse_log_good.log $changes] 1.60 $path] {setup_line ss_n40 $point}]
    }

    test pulse-report-setup {the line of each setup point names the side states wrong at 0.7 s or at the late lead, and says a lead short of 0 does not exist} -body {
        join [setup_report [late_peaks {0.02 1.0 0.02 0.02 0.02 0.02}]] \n
    } -result {otkeep_dao21_1   ss_n40  B1      0.0100    0.0100    0.3000   0.000500  right  wrong    -       pass, wrong at 0.7 s: A1,A2=00->10 (X peaked at 0.900 V)
otkeep_dao21_1   ss_n40  B1      0.0100    1.5000    0.0000   0.000500  right  -        wrong   pass, s = 0, so a lead 30 % short of s does not exist; wrong at the late lead of -2.2583 ns: A1,A2=00->10 (X peaked at 1.000 V)}

    test pulse-report-setup-zero-wrong {a failed point at s = 0 gives the reason and that s is 0} -body {
        lindex [setup_report {peak_otkeep_dao21_1_b1_r1c3_full_1 0.5}] 1
    } -result {otkeep_dao21_1   ss_n40  B1      0.0100    1.5000    0.0000   0.000500  wrong  -        wrong   FAIL, wrong at s: A1,A2=00->01 (X peaked at 0.500 V); s = 0, so a lead 30 % short of s does not exist; wrong at the late lead of -2.2583 ns: A1,A2=00->01 (X peaked at 1.600 V); A1,A2=00->10 (X peaked at 1.600 V); A1,A2=01->01 (X peaked at 1.600 V); A1,A2=10->10 (X peaked at 1.600 V); A1,A2=11->01 (X peaked at 1.600 V); A1,A2=11->10 (X peaked at 1.600 V)}

    test pulse-report-setup-late-right {a point at s = 0 right at the late lead says so} -body {
        lindex [setup_report [late_peaks {0.02 0.02 0.02 0.02 0.02 0.02}]] 1
    } -result {otkeep_dao21_1   ss_n40  B1      0.0100    1.5000    0.0000   0.000500  right  -        right   FAIL, right at the late lead of -2.2583 ns in every side state, so the bench shows no disturbance at this point; s = 0, so a lead 30 % short of s does not exist}

    proc width_report {changes} {
        lassign [case_points] widths
        set path [case pulse_log_good.log]
        return [width_line ss_n40 [lindex [judge_widths $widths [case_measures pulse_log_good.log $changes] 1.60 $path] 0]]
    }

    test pulse-report-width {the line of a width point wrong at w names the evaluates wrong at w and at 0.7 w} -body {
        width_report {x_otkeep_dao21_1_s1_full_p1 0.5}
    } -result {otkeep_dao21_1   ss_n40     0.0100    0.5000   0.177622  wrong  wrong    FAIL, wrong at w: path B1 (X at 0.500 V); wrong at 0.7 w: stack A2 (X never fell below 10 % of VDD)}

    test pulse-log-missing-measure {a missing measure fails} -body {
        verdict_of {width_verdict {} pulse_log_missing_measure.log}
    } -match glob -result {fail: pulse: measure last_otkeep_dao21_1_s1_short_c2 is missing from */pulse_log_missing_measure.log}

    test pulse-log-unparsed {a warning in the log fails} -body {
        verdict_of {width_verdict {} pulse_log_unparsed.log}
    } -match glob -result {fail: pulse: unparsed line in */pulse_log_unparsed.log: Warning: singular matrix:*}

    test pulse-log-garbled {a garbled measure fails} -body {
        verdict_of {setup_verdicts {peak_otkeep_dao21_1_b1_r1c1_full_1 1.6e-0.2}}
    } -match glob -result {fail: pulse: measure peak_otkeep_dao21_1_b1_r1c1_full_1 is '1.6e-0.2 at=  7.01*e-09' in *}

    # the verdict line

    test pulse-verdict-pass {the verdict line counts both kinds of setup point} -body {
        verdict {ss_n40 {{pass 1}} ss_125 {{pass 1}}} {ss_n40 {{cell c pass 1 zero 0} {cell c pass 1 zero 1}} ss_125 {{cell c pass 1 zero 0}}}
    } -result {PULSE PASS, width: all 2 points right at w and wrong at 0.7 w; setup: all 2 points above 0 right at s and wrong at 0.7 s, and all 1 points at s = 0 right at 0 and wrong at the late lead}

    test pulse-verdict-pass-no-zero {a pass without setups of 0 says so} -body {
        verdict {ss_n40 {{pass 1}}} {ss_n40 {{cell c pass 1 zero 0}}}
    } -result {PULSE PASS, width: all 1 points right at w and wrong at 0.7 w; setup: all 1 points above 0 right at s and wrong at 0.7 s, and no point at s = 0}

    test pulse-verdict-pass-all-zero {a cell and corner with every setup at 0 passes and says that no point is above 0} -body {
        verdict {ss_n40 {{pass 1}}} {ss_n40 {{cell c pass 1 zero 1}} ss_125 {{cell c pass 1 zero 1} {cell d pass 1 zero 1}}}
    } -result {PULSE PASS, width: all 1 points right at w and wrong at 0.7 w; setup: no point above 0, and all 3 points at s = 0 right at 0 and wrong at the late lead}

    test pulse-verdict-fail {a failed point of either part fails the check} -body {
        verdict {ss_n40 {{pass 1} {pass 0}}} {ss_n40 {{cell c pass 0 zero 0} {cell c pass 1 zero 0} {cell c pass 0 zero 1}}}
    } -result {PULSE FAIL, width: 1 of 2 points failed; setup: 1 of 2 points above 0 and 1 of 1 points at s = 0 failed}

    test pulse-verdict-fail-zero {a failed point at s = 0 alone fails the check} -body {
        verdict {ss_n40 {{pass 1}}} {ss_n40 {{cell c pass 1 zero 1} {cell c pass 0 zero 1}}}
    } -result {PULSE FAIL, width: 0 of 1 points failed; setup: 0 of 0 points above 0 and 1 of 2 points at s = 0 failed}

    test pulse-verdict-empty {no setup point fails} -body {
        verdict_of {verdict {ss_n40 {{pass 1}}} {ss_n40 {}}}
    } -result {fail: pulse: no point was judged}

    # cells, corners and netlists

    test pulse-cells-project {the eight domino cells of signoff/otkeep.toml} -body {
        domino_cells [path signoff otkeep.toml]
    } -result {otkeep_dand2_1 otkeep_dand4_1 otkeep_dor4_1 otkeep_dao21_1 otkeep_dand4_2 otkeep_dor8_2 otkeep_dao22_1 otkeep_doa22_1}

    test pulse-cells-precharge {only cells with precharge = "!CLK" are taken} -body {
        domino_cells [case pulse_cells.toml]
    } -result {otkeep_dand2_1 otkeep_dao21_1}

    test pulse-corner-project {ss_n40 from signoff/otkeep.limits.toml} -body {
        corner_conditions [path signoff otkeep.limits.toml] ss_n40
    } -result {process ss vdd 1.60 temp -40}

    test pulse-corner-missing {a missing corner fails} -body {
        verdict_of {corner_conditions [case pulse_limits_no_ss_125.toml] ss_125}
    } -match glob -result {fail: pulse: */pulse_limits_no_ss_125.toml has no \[\[corner\]\] named ss_125}

    test pulse-corner-process {a process that the model library does not have fails} -body {
        verdict_of {corner_conditions [case pulse_limits_bad_process.toml] ss_n40}
    } -match glob -result {fail: pulse: *corner ss_n40 has process 'nokit', the model library has tt, ss and ff}

    # the lines of one evaluate at w in a deck, the first charge-sharing
    # evaluate unless named
    proc deck_lines {netlist {evaluate c1}} {
        set path [case $netlist]
        set netlists [dict create otkeep_dand2_1 [dict create path $path ports [subckt_ports $path otkeep_dand2_1]]]
        set library [liberty pulse_good.lib]
        set points [width_points $library [case pulse_good.lib] otkeep_dand2_1 [pulldown "(A&B&CLK)"]]
        set text [deck "ss_n40" {process ss vdd 1.60 temp -40} [lrange $points 0 0] {} $netlists]
        return [regexp -all -inline -line "^\[^*\].*_s1_full_$evaluate.*\$" $text]
    }

    test pulse-deck-ports {the instance follows the port order of the .subckt line, and y falls after the check} -body {
        join [deck_lines pulse_ports.spice] \n
    } -result {vclk_otkeep_dand2_1_s1_full_c1 clk_otkeep_dand2_1_s1_full_c1 0 pwl(0.000000n 1.6 7.000000n 1.6 7.016667n 0 7.410000n 0 7.426667n 1.6)
vB_otkeep_dand2_1_s1_full_c1 in_B_otkeep_dand2_1_s1_full_c1 0 pwl(0.000000n 1.6 7.000000n 1.6 7.016667n 0 7.410000n 0 7.426667n 1.6)
vA_otkeep_dand2_1_s1_full_c1 in_A_otkeep_dand2_1_s1_full_c1 0 pwl(0.000000n 1.6 7.000000n 1.6 7.016667n 0)
xotkeep_dand2_1_s1_full_c1 out_otkeep_dand2_1_s1_full_c1 vpwr in_B_otkeep_dand2_1_s1_full_c1 clk_otkeep_dand2_1_s1_full_c1 0 in_A_otkeep_dand2_1_s1_full_c1 0 vpwr otkeep_dand2_1
cotkeep_dand2_1_s1_full_c1 out_otkeep_dand2_1_s1_full_c1 0 0.175791p
.meas tran start_otkeep_dand2_1_s1_full_c1 find v(out_otkeep_dand2_1_s1_full_c1) at=7.000000n
.meas tran x_otkeep_dand2_1_s1_full_c1 find v(out_otkeep_dand2_1_s1_full_c1) at=12.426667n
.meas tran dyn_otkeep_dand2_1_s1_full_c1 find v(xotkeep_dand2_1_s1_full_c1.dyn) at=12.426667n
vpush_otkeep_dand2_1_s1_full_c1 push_otkeep_dand2_1_s1_full_c1 0 pwl(0.000000n 0 12.426667n 0 12.526667n 1.6)
ey_otkeep_dand2_1_s1_full_c1 y_otkeep_dand2_1_s1_full_c1 0 out_otkeep_dand2_1_s1_full_c1 push_otkeep_dand2_1_s1_full_c1 1
.meas tran first_otkeep_dand2_1_s1_full_c1 when v(y_otkeep_dand2_1_s1_full_c1)=0.16 fall=1 td=7.000000n
.meas tran last_otkeep_dand2_1_s1_full_c1 when v(y_otkeep_dand2_1_s1_full_c1)=0.4 fall=last}

    test pulse-deck-enabling-start {an enabling evaluate measures X at the start of CLK's fall} -body {
        lsearch -inline -all [deck_lines pulse_ports.spice p1] *start_*
    } -result {{.meas tran start_otkeep_dand2_1_s1_full_p1 find v(out_otkeep_dand2_1_s1_full_p1) at=7.000000n}}

    test pulse-netlist-no-dyn {a netlist without dyn fails} -body {
        verdict_of {subckt_ports [case pulse_ports_no_dyn.spice] otkeep_dand2_1}
    } -match glob -result {fail: pulse: *otkeep_dand2_1 has no net dyn to probe}

    # the command

    # Answers the exit status, whether the report of an earlier run is still
    # there, and the last line printed.
    proc run_without_liberty {} {
        set out [path build tests pulse report.txt]
        file mkdir [file dirname $out]
        close [open $out w]
        set status [catch {exec tclsh [path checks widths_setups.tcl] --lib [case pulse_absent] --out $out 2>@1} output]
        regsub {\nchild process exited abnormally$} $output {} output
        return [list $status [file exists $out] [lindex [split $output \n] end]]
    }

    test pulse-command-missing-liberty {the command fails without a Liberty and leaves no report} -body {
        run_without_liberty
    } -result {1 0 {PULSE FAIL: the check did not run}}

    test pulse-command-usage {an unknown option fails} -body {
        verdict_of {main {--corner ss_n40}}
    } -result {fail: pulse: usage: tclsh checks/widths_setups.tcl ?--lib DIR? ?--out FILE? ?-j RUNS?}

    test pulse-command-runs-zero {-j 0 fails} -body {
        verdict_of {main {-j 0}}
    } -result {fail: pulse: -j wants a positive count, not '0'}

    test pulse-command-runs-garbled {-j that is not a count fails} -body {
        verdict_of {main {-j 2x}}
    } -result {fail: pulse: -j wants a positive count, not '2x'}

    # the runs

    # Runs decks through a stand-in for ngspice that prints its deck, and
    # fails with a line on stderr when the deck holds "broken", and answers
    # the logs by key, or fail with the error.  The stand-in notes each
    # start and end in a shared file, which answers the greatest count of
    # runs at once as well.
    proc fake_runs {decks limit} {
        set folder [path build tests pulse_runs]
        file delete -force $folder
        file mkdir [file join $folder bin]
        set fake [file join $folder bin ngspice]
        set channel [open $fake w]
        puts $channel "#!/bin/sh"
        puts $channel "echo start >> [file join $folder events]"
        puts $channel "sleep 0.5"
        puts $channel "cat \"\$2\""
        puts $channel "echo end >> [file join $folder events]"
        puts $channel "if grep -q broken \"\$2\"; then echo 'deck is broken' >&2; exit 3; fi"
        close $channel
        file attributes $fake -permissions 0755
        set runs {}
        set index 0
        foreach deck $decks {
            incr index
            lappend runs [list run$index $deck [file join $folder run$index]]
        }
        set saved $::env(PATH)
        set ::env(PATH) [file join $folder bin]:$saved
        set status [catch {run_decks $runs $limit} result]
        set ::env(PATH) $saved
        if {$status} {
            return "fail: $result"
        }
        set running 0
        set most 0
        foreach event [split [string trim [read_text [file join $folder events]]] \n] {
            incr running [expr {$event eq "start" ? 1 : -1}]
            set most [expr {max($most, $running)}]
        }
        return [list $result $most]
    }

    test pulse-runs-limit {five runs with at most two at a time answer each log by its key} -body {
        fake_runs {one two three four five} 2
    } -result {{run1 one run2 two run3 three run4 four run5 five} 2}

    test pulse-runs-failed {a failed run fails with its folder and first line on stderr} -body {
        fake_runs {one broken three} 3
    } -match glob -result {fail: pulse: ngspice failed (child process exited abnormally) in */build/tests/pulse_runs/run2: deck is broken}

    test pulse-runs-not-started {no run starts after one has failed, which fails} -body {
        list [fake_runs {broken two} 1] [file exists [path build tests pulse_runs run2]]
    } -match glob -result {{fail: pulse: ngspice failed (child process exited abnormally) in */build/tests/pulse_runs/run1: deck is broken} 0}

    test pulse-runs-later-failed {a run that fails after the first passes fails} -body {
        fake_runs {one broken} 1
    } -match glob -result {fail: pulse: ngspice failed (child process exited abnormally) in */run2: deck is broken}
}

cleanupTests
