package require tcltest
namespace import tcltest::*

# Keep every variable inside procs: tests/all.tcl sources this file at
# global level, where a test body's variables would reach its own.
namespace eval ::otkeep::char_test {
    namespace import ::tcltest::*

    variable root [file dirname [file dirname [file normalize [info script]]]]
    namespace eval ::otkeep {}
    foreach part {tcl/catalogue tcl/circuit char/limits char/plan char/timeline char/session char/worker char/liberty} {
        uplevel #0 [list source [file join $root $part.tcl]]
    }

    proc case {name} {
        variable root
        return [file join $root tests cases $name]
    }

    proc read_case {name} {
        set channel [open [case $name]]
        set text [read $channel]
        close $channel
        return $text
    }

    proc verdict {script} {
        if {[catch {uplevel 1 $script} result]} {
            return "fail: $result"
        }
        return $result
    }

    # Liberty rounding

    test char-round-below {a delay just below a whole picosecond goes up to the next after 1 ps} -body {
        ::char::liberty_time 0.0419999
    } -result 0.043

    test char-round-above {a delay just above a whole picosecond goes up past it} -body {
        ::char::liberty_time 0.0420001
    } -result 0.044

    test char-round-whole {a whole picosecond gains exactly 1 ps} -body {
        ::char::liberty_time 0.042
    } -result 0.043

    test char-round-garbled {a time that is no number fails} -body {
        verdict {::char::liberty_time 0.04x}
    } -match glob -result {fail: char: '0.04x' is not a time}

    # corners of the limits file

    test char-corners-read {both corners of a small limits file are read} -body {
        lmap corner [::char::read_corners [case char_limits_two.toml]] {dict get $corner name}
    } -result {tt_27 ss_n40}

    test char-corner-missing {a corner that the limits file lacks fails} -body {
        verdict {::char::corner [::char::read_corners [case char_limits_two.toml]] ff_125}
    } -match glob -result {fail: char: no corner ff_125 in the limits file*}

    test char-corners-none {a limits file without corners fails} -body {
        verdict {::char::read_corners [case char_limits_no_corner.toml]}
    } -match glob -result {fail: char: * holds no corner}

    test char-corners-garbled {a garbled voltage fails} -body {
        verdict {::char::read_corners [case char_limits_garbled.toml]}
    } -match glob -result {fail: char: *unparsed value of vdd: 1.8O}

    test char-corners-no-vdd {a corner without a voltage fails} -body {
        verdict {::char::read_corners [case char_limits_no_vdd.toml]}
    } -match glob -result {fail: char: *a corner has no vdd}

    test char-corners-file-missing {a missing limits file fails} -body {
        verdict {::char::read_corners [case nokit.toml]}
    } -match glob -result {fail: char: limits file * is missing}

    # ngspice replies

    test char-reply-measures {measures are read and a failed one is absent} -body {
        ::char::measures [split [read_case char_reply_good.txt] \n]
    } -result {m1 1.554728e-10 m2 -6.89378e-15}

    test char-reply-garbled {a garbled measure line fails} -body {
        verdict {::char::measures [split [read_case char_reply_garbled.txt] \n]}
    } -match glob -result {fail: char: unreadable measure line: m1 *}

    test char-reply-truncated {a measure line cut short fails} -body {
        verdict {::char::measures [split [read_case char_reply_truncated.txt] \n]}
    } -match glob -result {fail: char: unreadable measure line: m1*}

    test char-reply-error {an aborted transient fails} -body {
        verdict {::char::check_reply [split [read_case char_reply_error.txt] \n] "running a transient"}
    } -match glob -result {fail: char: ngspice failed while running a transient: Error: Timestep too small*}

    # Runs two commands through a stand-in simulator that dies on the second.
    proc dying_session {} {
        variable root
        set channel [open [list |[info nameofexecutable] [case char_fake_ngspice.tcl]] r+]
        fconfigure $channel -buffering line
        set log [file join $root build char_fake.log]
        file mkdir [file dirname $log]
        set session [dict create channel $channel count 0 log [open $log w]]
        ::char::send session "echo first"
        set result [verdict {::char::send session "meas tran m1 find v(x) at=1n"}]
        catch {close $channel}
        close [dict get $session log]
        return $result
    }

    test char-session-ends {a simulator that ends without its marker fails} -body {
        dying_session
    } -match glob -result {fail: char: ngspice ended before answering*}

    test char-figures-missing {a missing measure is reported, not taken as zero} -body {
        dict get [::char::figures [dict create measures [list [dict create type delay arc 0 pin CLK edge rise output rise at 1.0]]] [list {{}}] 1.8] failed
    } -result {{delay arc 0 pin CLK edge rise output rise at 1.0}}

    test char-figures-unsettled {an output short of its rail is reported} -body {
        dict get [::char::figures [dict create measures [list [dict create type level arc 0 at 5.0 level 1]]] [list {1.5}] 1.8] unsettled
    } -result {{0 at 5.000 ns: 1.500 V}}

    proc level_problems {level want} {
        return [dict get [::char::figures [dict create measures [list [dict create type level arc 0 at 5.0 level $want]]] [list [list $level]] 1.8] unsettled]
    }

    test char-level-high-inside {a high output just above 90 % of VDD has settled} -body {
        level_problems 1.621 1
    } -result {}

    test char-level-high-outside {a high output just below 90 % of VDD has not} -body {
        llength [level_problems 1.619 1]
    } -result 1

    test char-level-low-inside {a low output just below 10 % of VDD has settled} -body {
        level_problems 0.179 0
    } -result {}

    test char-level-low-outside {a low output just above 10 % of VDD has not} -body {
        llength [level_problems 0.181 0]
    } -result 1

    proc pulse_right {output dyn} {
        return [dict get [::char::figures [dict create measures [list [dict create type verdict at 30.0]]] [list [list $output $dyn]] 1.8] right]
    }

    test char-verdict-right {X just under 10 % and dyn just over 90 % of VDD is right} -body {
        pulse_right 0.179 1.621
    } -result 1

    test char-verdict-x-high {X just over 10 % of VDD is wrong} -body {
        pulse_right 0.181 1.621
    } -result 0

    test char-verdict-dyn-low {dyn just under 90 % of VDD is wrong} -body {
        pulse_right 0.179 1.619
    } -result 0

    # picks

    test char-slowest-last {the larger delay wins when it comes last} -body {
        ::char::slowest {0.120 0.135}
    } -result 1

    test char-slowest-first {the larger delay wins when it comes first} -body {
        ::char::slowest {0.135 0.120}
    } -result 0

    test char-slowest-garbled {a delay that is no number fails} -body {
        verdict {::char::slowest {0.135 n/a}}
    } -match glob -result {fail: char: 'n/a' is not a delay}

    test char-sides-dao21 {B1 of dao21 decides under every A1 A2 but both high} -body {
        dict get [lindex [dict get [::char::cell_plan otkeep_dao21_1] arcs] 4] sides
    } -result {{A1 0 A2 0 B1 0} {A1 0 A2 1 B1 0} {A1 1 A2 0 B1 0}}

    test char-sides-unknown {a cell outside the catalogue fails} -body {
        verdict {::char::cell_plan otkeep_nokit_1}
    } -match glob -result {fail: otkeep: unknown cell 'nokit'*}

    # pulse-width search

    proc threshold_judge {threshold widths} {
        return [lmap width $widths {expr {$width >= $threshold}}]
    }

    # Answers whether the search lands on the threshold or within one
    # final step above it.
    proc finds {threshold} {
        set found [::char::pulse_search [list ::otkeep::char_test::threshold_judge $threshold] 0.0 20.0 7 4]
        return [expr {$found >= $threshold && $found - $threshold < 20.0 / 7 / 8 / 8 / 8}]
    }

    test char-pulse-known {the search finds a known threshold within its resolution} -body {
        finds 1.2345
    } -result 1

    test char-pulse-at-top {a threshold in the last part of the first step is found} -body {
        finds 19.9
    } -result 1

    test char-pulse-none-right {no right width up to the longest fails} -body {
        verdict {::char::pulse_search {::otkeep::char_test::threshold_judge 25.0} 0.0 20.0 7 4}
    } -match glob -result {fail: char: no width up to 20.0 ns gives a right evaluate}

    proc notch_judge {widths} {
        return [lmap width $widths {expr {$width >= 5.0 && !($width > 8.0 && $width < 9.0)}}]
    }

    test char-pulse-not-monotonic {a wrong width above a right one fails} -body {
        verdict {::char::pulse_search ::otkeep::char_test::notch_judge 0.0 20.0 7 4}
    } -match glob -result {fail: char: the verdict is wrong at 8.57* ns after right at 5.71* ns*}

    proc undecided_judge {widths} {
        return [lmap width $widths {expr {$width > 3.0 ? 1 : ""}}]
    }

    test char-pulse-undecided {an undecided verdict fails} -body {
        verdict {::char::pulse_search ::otkeep::char_test::undecided_judge 0.0 20.0 7 4}
    } -match glob -result {fail: char: undecided verdict '' at width 2.857* ns}

    test char-pulse-runt {a pulse shorter than its ramp turns back where the ramps meet} -body {
        ::char::pulse_pwl 10.0 2.0 1.0 1.6
    } -result {0 1.6 10.0 1.6 11.5 0.4 13.0 1.6}

    test char-pulse-full {a pulse longer than its ramp reaches the rail} -body {
        ::char::pulse_pwl 10.0 2.0 3.0 1.6
    } -result {0 1.6 10.0 1.6 12.0 0 13.0 0 15.0 1.6}

    # Liberty writer

    test char-table-missing-point {a table with a missing point fails} -body {
        verdict {::char::table_rows {0 {0 0.1 1 0.2} 1 {0 0.3}} "delay" 2 2}
    } -result {fail: char: delay has no value at slew 1, load 1}

    test char-table-garbled-point {a table with a value that is no number fails} -body {
        verdict {::char::table_rows {0 {0 0.1 1 0.2} 1 {0 0.3 1 nan?}} "delay" 2 2}
    } -result {fail: char: delay holds 'nan?' at slew 1, load 1}

    test char-lef-area {the area is the LEF's size} -body {
        ::char::lef_area [file join $::otkeep::char_test::root tests cases lef_with_obs.lef]
    } -result 10.0096

    test char-energy-rise {a rising output loses the load's C V^2 and the leakage} -body {
        format %.6f [::char::InternalEnergy 0.010 rise evaluate 0.002 1.8 1000.0 1.0]
    } -result 0.002520

    test char-energy-fall {a falling output loses only the leakage} -body {
        format %.6f [::char::InternalEnergy 0.010 fall precharge 0.002 1.8 1000.0 1.0]
    } -result 0.009000
}

cleanupTests
