package require tcltest
namespace import tcltest::*

# Keep every variable inside procs: tests/all.tcl sources this file at
# global level, where a test body's variables would reach its own.
namespace eval ::otkeep::char_test {
    namespace import ::tcltest::*

    variable root [file dirname [file dirname [file normalize [info script]]]]
    namespace eval ::otkeep {}
    foreach part {tcl/catalogue tcl/circuit char/limits char/plan char/timeline char/session char/worker char/liberty char/models} {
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

    proc settled_problems {level} {
        set measure [dict create type level arc pulse at 5.0 level 1 within 0.01]
        return [dict get [::char::figures [dict create measures [list $measure]] [list [list $level]] 1.8] unsettled]
    }

    test char-level-settled-inside {a high output just above 99 % of VDD has settled within 1 %} -body {
        settled_problems 1.7821
    } -result {}

    test char-level-settled-outside {a high output just below 99 % of VDD has not} -body {
        llength [settled_problems 1.7819]
    } -result 1

    test char-level-low-outside {a low output just above 10 % of VDD has not} -body {
        llength [level_problems 0.181 0]
    } -result 1

    # pulse-width verdicts, at VDD 1.8 V

    proc enabling_right {output dyn} {
        set measure [dict create type final slot 0 kind enabling at 30.0]
        return [dict get [::char::figures [dict create measures [list $measure]] [list [list $output $dyn]] 1.8] checks 0 enabling]
    }

    test char-enabling-right {X just over half of VDD and dyn just under 10 %, each by more than the margin of 9 mV, is right} -body {
        enabling_right 0.910 0.170
    } -result 1

    test char-enabling-x-low {X over half of VDD by less than the margin is wrong} -body {
        enabling_right 0.908 0.170
    } -result 0

    test char-enabling-dyn-high {dyn under 10 % of VDD by less than the margin is wrong} -body {
        enabling_right 0.910 0.172
    } -result 0

    proc kept {values} {
        set measure [dict create type kept slot 2 kind stack1 from 10.0 to 30.0]
        set figures [::char::figures [dict create measures [list $measure]] [list $values] 1.8]
        if {[llength [dict get $figures failed]] > 0} {
            return "failed"
        }
        return [dict get $figures checks 2 stack1]
    }

    test char-kept-right {X just under VDD/4 after its fall and dyn just over 90 %, each by more than the margin, is right} -body {
        kept {12.0e-9 0.440 1.630}
    } -result 1

    test char-kept-peak {X under VDD/4 after its fall by less than the margin is wrong} -body {
        kept {12.0e-9 0.442 1.630}
    } -result 0

    test char-kept-dyn-low {dyn over 90 % of VDD by less than the margin is wrong} -body {
        kept {12.0e-9 0.440 1.628}
    } -result 0

    test char-kept-never-fell {X that never falls below 10 % of VDD is wrong} -body {
        kept {{} {} {}}
    } -result 0

    test char-kept-fell-late {X that falls only after the evaluate is wrong} -body {
        kept {30.5e-9 {} {}}
    } -result 0

    test char-kept-missing {a missing peak after a fall fails} -body {
        kept {12.0e-9 {} 1.621}
    } -result failed

    # setup search

    test char-setup-bracket {the lead bracket runs from 0 past both half ramps} -body {
        lmap value [::char::setup_bracket 0.6 1.2] {format %.3f $value}
    } -result {0.000 1.700}

    proc setup_verdicts {peaks} {
        set figures [dict create peaks {}]
        set slot 0
        foreach peak $peaks {
            dict set figures peaks $slot $peak
            incr slot
        }
        return [lindex [::char::SetupVerdict 1.6 $figures [llength $peaks]] 0]
    }

    test char-setup-verdict {X under VDD/4 by just more than the margin of 8 mV is right and by just less wrong} -body {
        setup_verdicts {0.391 0.393}
    } -result {1 0}

    test char-setup-verdict-missing {a missing peak fails} -body {
        verdict {::char::SetupVerdict 1.6 [dict create peaks {0 0.1}] 2}
    } -result {fail: char: no peak of X in setup slot 1}

    test char-setup-verdict-garbled {a garbled peak fails} -body {
        verdict {::char::SetupVerdict 1.6 [dict create peaks {0 0.1 1 0.1x}] 2}
    } -result {fail: char: the peak of X in setup slot 1 is '0.1x'}

    test char-setup-inside {a turn at the bracket's top, right only there, narrows to the last part} -body {
        set leads [::char::search_widths -1.0 0.4 7 1]
        lmap value [::char::search_step -1.0 0.4 $leads {0 0 0 0 0 0 1} 1 lead] {format %.3f $value}
    } -result {0.200 0.400}

    test char-setup-past {a wrong verdict at the bracket's top fails} -body {
        set leads [::char::search_widths -1.0 0.4 7 1]
        verdict {::char::search_step -1.0 0.4 $leads {0 0 0 0 0 0 0} 1 lead}
    } -result {fail: char: no lead up to 0.4 ns gives a right evaluate}

    test char-setup-spread {the leads of each key are dealt over the copies in turn} -body {
        set leads [dict create {0 A 0 0.01 0.01} {0.0 0.2} {0 B 0 0.01 0.01} {0.0 0.3}]
        dict get [::char::spread_leads $leads] places
    } -result {{0 A 0 0.01 0.01} {{0 0} {1 0}} {0 B 0 0.01 0.01} {{2 0} {3 0}}}

    # Judges each copy's slots from a list of verdicts per copy.
    proc listed_judge {figures count} {
        return [list $figures {}]
    }

    proc ends {first second} {
        set leads [dict create {0 A 0 0.01 0.01} {0.0 0.2} {0 B 0 0.01 0.01} {0.0 0.3}]
        set spread [::char::spread_leads $leads]
        set all [list [list $first] {1} [list $second] {1}]
        return [::char::spread_verdicts [list [dict create name otkeep_dand2_1]] $spread $all ::otkeep::char_test::listed_judge]
    }

    test char-setup-verdicts-first {a point wrong at 0 is told apart when it comes first} -body {
        ends 0 1
    } -result {{0 A 0 0.01 0.01} {0 1} {0 B 0 0.01 0.01} {1 1}}

    test char-setup-verdicts-last {a point wrong at 0 is told apart when it comes last} -body {
        ends 1 0
    } -result {{0 A 0 0.01 0.01} {1 1} {0 B 0 0.01 0.01} {0 1}}

    test char-setup-verdicts-short {fewer results than copies with trials fail} -body {
        set leads [dict create {0 A 0 0.01 0.01} {0.0 0.2}]
        verdict {::char::spread_verdicts [list [dict create name otkeep_dand2_1]] [::char::spread_leads $leads] {{1}} ::otkeep::char_test::listed_judge}
    } -result {fail: char: the setup has 1 results for 2 copies}

    test char-setup-pick-last {the longer lead wins when it comes last} -body {
        ::char::setup_pick {0.120 0.135}
    } -result 1

    test char-setup-pick-first {the longer lead wins when it comes first} -body {
        ::char::setup_pick {0.135 0.120}
    } -result 0

    test char-setup-pick-garbled {a lead that is no number fails} -body {
        verdict {::char::setup_pick {0.135 n/a}}
    } -result {fail: char: 'n/a' is not a setup}

    test char-setup-clamp {a negative search result is written as 0} -body {
        ::char::setup_value -0.2003
    } -result 0.0

    test char-setup-zero {a point right at a lead of 0 is written as 0} -body {
        ::char::setup_value 0.0
    } -result 0.0

    test char-setup-garbled {a setup that is no number fails} -body {
        verdict {::char::setup_value 0.1x}
    } -result {fail: char: '0.1x' is not a time}

    test char-setup-round {a positive search result gains 1 ps and rounds up} -body {
        ::char::setup_value 0.1234
    } -result 0.125

    test char-setup-sides-dao21 {B1 of dao21 takes each precharge state under a stack that covers it} -body {
        lmap side [dict get [::char::cell_plan otkeep_dao21_1] setups B1] {
            list [dict get $side before] [dict get $side after]
        }
    } -result {{{A1 0 A2 0 B1 1} {A1 0 A2 1 B1 0}} {{A1 0 A2 0 B1 1} {A1 1 A2 0 B1 0}} {{A1 0 A2 1 B1 1} {A1 0 A2 1 B1 0}} {{A1 1 A2 0 B1 1} {A1 1 A2 0 B1 0}}}

    proc sides_of {cell pin} {
        lmap side [dict get [::char::cell_plan $cell] setups $pin] {
            list [dict get $side before] [dict get $side after]
        }
    }

    test char-setup-sides-dor4-first {A of dor4 falls alone and, first of the stack's low inputs, with every other input} -body {
        sides_of otkeep_dor4_1 A
    } -result {{{B 0 C 0 D 0 A 1} {A 0 B 0 C 0 D 0}} {{A 1 B 1 C 1 D 1} {A 0 B 0 C 0 D 0}}}

    test char-setup-sides-dor4-other {B of dor4 falls alone, the side state of falling together standing under A} -body {
        sides_of otkeep_dor4_1 B
    } -result {{{A 0 C 0 D 0 B 1} {A 0 B 0 C 0 D 0}}}

    test char-setup-sides-dand4 {an and4 has no side state of two inputs falling together} -body {
        llength [sides_of otkeep_dand4_1 A]
    } -result 1

    test char-setup-falling {a single side state drops its pin, the other kind every input low in its stack} -body {
        set plan [::char::cell_plan otkeep_dao21_1]
        lmap side [dict get $plan setups A1] {::char::falling $side}
    } -result {A1 {A1 B1}}

    # leads found by {cell pin side data_slew clock_slew} for dao21_1, whose
    # A1 has its single side state 0 and side state 1 of A1 and B1 falling
    proc pin_leads_of {found} {
        set leads [::char::pin_leads [list [::char::cell_plan otkeep_dao21_1]] $found]
        return [dict map {key list} $leads {lmap entry $list {lindex $entry 0}}]
    }

    test char-pin-leads-together {a lead of inputs falling together binds each of them} -body {
        pin_leads_of {{0 A1 0 0.01 0.01} 0.05 {0 A1 1 0.01 0.01} 0.2 {0 B1 0 0.01 0.01} 0.1}
    } -result {{0 A1 0.01 0.01} {0.05 0.2} {0 B1 0.01 0.01} {0.2 0.1}}

    test char-pin-leads-pick-last {the longer lead of a pin wins when it comes last} -body {
        set leads [pin_leads_of {{0 A1 0 0.01 0.01} 0.05 {0 A1 1 0.01 0.01} 0.2}]
        list [::char::setup_pick [dict get $leads {0 A1 0.01 0.01}]] [dict get $leads {0 B1 0.01 0.01}]
    } -result {1 0.2}

    test char-pin-leads-pick-first {the longer lead of a pin wins when it comes first} -body {
        set leads [pin_leads_of {{0 A1 0 0.01 0.01} 0.3 {0 A1 1 0.01 0.01} 0.2}]
        ::char::setup_pick [dict get $leads {0 A1 0.01 0.01}]
    } -result 0

    test char-pin-leads-missing-side {a lead of a side state that the plan lacks fails} -body {
        verdict {pin_leads_of {{0 A1 5 0.01 0.01} 0.1}}
    } -result {fail: char: otkeep_dao21_1 has no side state 5 of A1}

    test char-setup-timeline-together {in a side state of inputs falling together each falls with the pin's lead and slew} -body {
        set plan [::char::cell_plan otkeep_dao21_1]
        set side [lindex [dict get $plan setups A1] 1]
        set timeline [::char::setup_timeline $plan [list [dict create pin A1 side $side data_slew 0.6 clock_slew 0.06 lead 0.3]]]
        dict map {pin events} [dict get $timeline events] {
            lassign [lindex $events end] start duration level
            format "%.4f %.4f %d" $start $duration $level
        }
    } -result {CLK {5.3500 0.1000 1} A1 {4.6000 1.0000 0} A2 {1.3167 0.0167 1} B1 {4.6000 1.0000 0}}

    # a late evaluate of dand2_1 at a CLK slew of 0.01 ns, B falling in the
    # side state of its stack, with made-up setups
    proc late_events {setup} {
        set plan [::char::cell_plan otkeep_dand2_1]
        set setups {}
        foreach pin {A B} {
            foreach row {0 1 2} {
                foreach column {0 1 2} {
                    dict set setups $pin $row $column $setup
                }
            }
        }
        set trial [dict create slew 0.01 width 0.5 longest 0.5]
        set timeline [::char::pulse_timeline $plan [list $trial] [list [dict create kind late_B1_2 side {before {A 1 B 1} after {A 1 B 0}} row 2]] $setups]
        return [dict get $timeline events]
    }

    test char-pulse-late {in a late evaluate the dropped input falls with its row's data slew at its Liberty setup before CLK's 50% rise, the other staying high} -body {
        set events [late_events 0.1234]
        set clock [lindex [dict get $events CLK] end]
        set rise [expr {[lindex $clock 0] + [lindex $clock 1] / 2.0 + [lindex $clock 3]}]
        set fall [lindex [dict get $events B] end]
        list [format %.4f [expr {$rise - ([lindex $fall 0] + [lindex $fall 1] / 2.0)}]] [format %.4f [lindex $fall 1]] [llength [dict get $events A]]
    } -result {0.1250 2.5000 1}

    test char-pulse-late-single {in a late evaluate of a single side state the other inputs take its precharge vector at CLK's fall and those that it raises rise at CLK's 50% rise} -body {
        set plan [::char::cell_plan otkeep_dao21_1]
        set side [dict create before {A1 0 A2 0 B1 1} after {A1 0 A2 1 B1 0}]
        set setups {}
        foreach pin {A1 A2 B1} {
            dict set setups $pin 0 0 0.0
        }
        set trial [dict create slew 0.01 width 0.5 longest 0.5]
        set timeline [::char::pulse_timeline $plan [list $trial] [list [dict create kind late_B11_0 side $side row 0]] $setups]
        set events [dict get $timeline events]
        set clock [lindex [dict get $events CLK] end]
        set rise [expr {[lindex $clock 0] + [lindex $clock 1] / 2.0 + [lindex $clock 3]}]
        lmap pin {A1 A2 B1} {
            lmap event [lrange [dict get $events $pin] 1 end] {
                lassign $event start duration level
                format "%.4f %d" [expr {$start + $duration / 2.0 - $rise}] $level
            }
        }
    } -result {{{-0.5000 0}} {{-0.5000 0} {0.0000 1}} {{0.0000 0}}}

    # the 50% points of the edges of each input of a dropped evaluate of
    # dand2_1 at a CLK slew of 0.01 ns after a delay, from CLK's 50% rise,
    # with the setup of A at the fastest data slew and of B 0
    proc dropped_edges {width drop setup} {
        set plan [::char::cell_plan otkeep_dand2_1]
        set setups [dict create A [dict create 0 [dict create 0 $setup]] B [dict create 0 [dict create 0 0.0]]]
        set trial [dict create slew 0.01 width $width longest $width]
        set timeline [::char::pulse_timeline $plan [list $trial] [list [dict create kind dropped1_$drop vector {A 1 B 0} drop $drop]] $setups]
        set events [dict get $timeline events]
        set clock [lindex [dict get $events CLK] end]
        set rise [expr {[lindex $clock 0] + [lindex $clock 1] / 2.0 + [lindex $clock 3]}]
        lmap pin {A B} {
            lmap event [lrange [dict get $events $pin] 1 end] {
                lassign $event start duration level
                format "%.4f %d" [expr {$start + $duration / 2.0 - $rise}] $level
            }
        }
    }

    test char-pulse-dropped {in a dropped evaluate every input falls the delay after CLK's 50% fall and the stack's high input rises again at CLK's 50% rise} -body {
        dropped_edges 0.5 0.3 0.0
    } -result {{{-0.2000 0} {0.0000 1}} {{-0.2000 0}}}

    test char-pulse-dropped-setup {in a dropped evaluate an input whose Liberty setup comes sooner than the delay falls at that setup} -body {
        dropped_edges 0.5 0.3 0.25
    } -result {{{-0.2510 0} {0.0000 1}} {{-0.2000 0}}}

    test char-pulse-dropped-held {a high input of the stack whose fall would not end before CLK's rise begins stays high} -body {
        dropped_edges 0.5 0.6 0.0
    } -result {{} {{0.0000 0}}}

    test char-pulse-dropped-missing {a dropped evaluate without the setup of an input fails} -body {
        set plan [::char::cell_plan otkeep_dand2_1]
        set trial [dict create slew 0.01 width 0.5 longest 0.5]
        verdict {::char::pulse_timeline $plan [list $trial] [list [dict create kind dropped1_0.3 vector {A 1 B 0} drop 0.3]] {A {0 {0 0.0}}}}
    } -result {fail: char: no setup of B at data slew 0.0100000 ns and CLK slew 0.01 ns for the dropped evaluate}

    # the PWL of count points, of 17 characters each with their spaces
    proc points {count} {
        set points {}
        for {set index 0} {$index < $count} {incr index} {
            lappend points [expr {$index * 1e-3}] 1.6
        }
        return $points
    }

    test char-alter-inside {a waveform just within the line that ngspice reads is written} -body {
        string length [::char::alter_line c0k0_a [points 445]]
    } -result 7590

    test char-alter-past {a waveform just past the line that ngspice reads fails} -body {
        verdict {::char::alter_line c0k0_a [points 446]}
    } -result {fail: char: the waveform of c0k0_a holds 7607 characters, past the 7600 that ngspice reads on one line}

    # the kinds of the evaluates of the first trial of a cell's pulse jobs,
    # every setup 0
    proc pulse_kinds {cell} {
        set plan [::char::cell_plan $cell]
        set setups {}
        foreach pin [dict get $plan inputs] {
            foreach row {0 1 2} {
                foreach column {0 1 2} {
                    dict set setups $pin $row $column 0.0
                }
            }
        }
        set enabling [lindex [dict get [lindex [dict get $plan arcs] 0] sides] 0]
        set results [dict create cells [dict create $cell [dict create sides [dict create 0 $enabling] setup $setups]]]
        set jobs [::char::PulseJobs [list $plan] $results [dict create {0 0.0100000} {0.0 6.0}] 1 10.0]
        set kinds {}
        foreach measure [dict get [lindex $jobs 0] timeline measures] {
            if {[dict exists $measure kind] && [dict get $measure slot] == 0} {
                lappend kinds [dict get $measure kind]
            }
        }
        return $kinds
    }

    test char-pulse-kinds-dand2 {each single side state of dand2, whose precharge vector holds every input high in either order, runs at all three data slews} -body {
        pulse_kinds otkeep_dand2_1
    } -result {enabling stack1 stack2 dropped1_0.05 dropped1_0.1 dropped1_0.2 dropped1_0.3 dropped1_0.5 dropped1_0.8 dropped2_0.05 dropped2_0.1 dropped2_0.2 dropped2_0.3 dropped2_0.5 dropped2_0.8 late_A_1_0 late_A_1_1 late_A_1_2 late_B_1_0 late_B_1_1 late_B_1_2}

    test char-pulse-kinds-dao21 {single side states of dao21 with inputs low in precharge run at the fastest data slew, those of falling together at all three} -body {
        pulse_kinds otkeep_dao21_1
    } -result {enabling stack1 stack2 dropped1_0.05 dropped1_0.1 dropped1_0.2 dropped1_0.3 dropped1_0.5 dropped1_0.8 dropped2_0.05 dropped2_0.1 dropped2_0.2 dropped2_0.3 dropped2_0.5 dropped2_0.8 late_A1_1_0 late_A1_2_0 late_A1_2_1 late_A1_2_2 late_A2_1_0 late_A2_2_0 late_A2_2_1 late_A2_2_2 late_B1_1_0 late_B1_2_0 late_B1_3_0 late_B1_4_0}

    test char-pulse-kinds-dor4 {the stack of an or4 raises no input and has no dropped evaluate} -body {
        pulse_kinds otkeep_dor4_1
    } -result {enabling stack1 late_A_1_0 late_A_2_0 late_A_2_1 late_A_2_2 late_B_1_0 late_C_1_0 late_D_1_0}

    test char-pulse-late-missing {a late evaluate without the setup of a low input fails} -body {
        set plan [::char::cell_plan otkeep_dand2_1]
        set trial [dict create slew 0.01 width 0.5 longest 0.5]
        verdict {::char::pulse_timeline $plan [list $trial] [list [dict create kind late_B1_0 side {before {A 1 B 1} after {A 1 B 0}} row 0]] {A {0 {0 0.0}}}}
    } -result {fail: char: no setup of B at data slew 0.0100000 ns and CLK slew 0.01 ns for the late evaluate}

    test char-stacks-dand4 {each stack of an and4 leaves one input low} -body {
        dict get [::char::cell_plan otkeep_dand4_1] stacks
    } -result {{A 0 B 1 C 1 D 1} {A 1 B 0 C 1 D 1} {A 1 B 1 C 0 D 1} {A 1 B 1 C 1 D 0}}

    test char-stacks-dor4 {an or4 has one stack, every input low} -body {
        dict get [::char::cell_plan otkeep_dor4_1] stacks
    } -result {{A 0 B 0 C 0 D 0}}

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

    test char-slowest-garbled-first {a first delay that is no number fails} -body {
        verdict {::char::slowest {n/a 0.135}}
    } -match glob -result {fail: char: 'n/a' is not a delay}

    # side states of the CLK arcs (design review DR-11)

    proc clock_sides {cell} {
        set arcs [dict get [::char::cell_plan $cell] arcs]
        return [list [dict get [lindex $arcs 0] sides] [dict get [lindex $arcs 1] sides]]
    }

    test char-clock-sides-dor8 {the evaluate of an eight-input OR tries each single input, the precharge all on} -body {
        clock_sides otkeep_dor8_2
    } -result {{{A 0 B 0 C 0 D 0 E 0 F 0 G 0 H 1} {A 0 B 0 C 0 D 0 E 0 F 0 G 1 H 0} {A 0 B 0 C 0 D 0 E 0 F 1 G 0 H 0} {A 0 B 0 C 0 D 0 E 1 F 0 G 0 H 0} {A 0 B 0 C 0 D 1 E 0 F 0 G 0 H 0} {A 0 B 0 C 1 D 0 E 0 F 0 G 0 H 0} {A 0 B 1 C 0 D 0 E 0 F 0 G 0 H 0} {A 1 B 0 C 0 D 0 E 0 F 0 G 0 H 0}} {{A 1 B 1 C 1 D 1 E 1 F 1 G 1 H 1}}}

    test char-clock-sides-dao21 {the evaluate of dao21 tries B1 alone, B1 with either A input open, and A1 with A2, the precharge all on} -body {
        clock_sides otkeep_dao21_1
    } -result {{{A1 0 A2 0 B1 1} {A1 0 A2 1 B1 1} {A1 1 A2 0 B1 1} {A1 1 A2 1 B1 0}} {{A1 1 A2 1 B1 1}}}

    test char-clock-sides-dao22 {the evaluate of dao22 tries each stack alone and with either input of the other stack open} -body {
        lindex [clock_sides otkeep_dao22_1] 0
    } -result {{A1 0 A2 0 B1 1 B2 1} {A1 0 A2 1 B1 1 B2 1} {A1 1 A2 0 B1 1 B2 1} {A1 1 A2 1 B1 0 B2 0} {A1 1 A2 1 B1 0 B2 1} {A1 1 A2 1 B1 1 B2 0}}

    test char-clock-sides-doa22 {the evaluate of doa22 tries the four minimal paths, since any other high input closes a second path} -body {
        lindex [clock_sides otkeep_doa22_1] 0
    } -result {{A1 0 A2 1 B1 0 B2 1} {A1 0 A2 1 B1 1 B2 0} {A1 1 A2 0 B1 0 B2 1} {A1 1 A2 0 B1 1 B2 0}}

    test char-single-paths-all-on {a vector that holds two minimal paths is no single path} -body {
        set tree [otkeep::parse_expression {A1 & A2 | B1 & B2}]
        list [llength [::char::minimal_paths $tree {A1 A2 B1 B2}]] \
            [expr {{A1 1 A2 1 B1 1 B2 1} in [::char::single_paths $tree {A1 A2 B1 B2}]}]
    } -result {2 0}

    test char-pick-slew-first {the pick runs at the least slew when it comes first} -body {
        ::char::pick_slew {0.01 1.5}
    } -result 0.01

    test char-pick-slew-last {the pick runs at the least slew when it comes last} -body {
        ::char::pick_slew {1.5 0.01}
    } -result 0.01

    test char-pick-slew-none {no slew fails} -body {
        verdict {::char::pick_slew {}}
    } -result {fail: char: no slew to pick at}

    test char-pick-slew-garbled {a slew that is no number fails} -body {
        verdict {::char::pick_slew {0.01 n/a}}
    } -match glob -result {fail: *}

    # Answers whether each cell's evaluate candidates keep the order that
    # they have among every enabling vector, so that a tie goes the same way.
    proc ordered {cells} {
        lmap cell $cells {
            set plan [::char::cell_plan $cell]
            set full [::char::enabling [dict get $plan tree] [dict get $plan inputs]]
            set places [lmap side [dict get [lindex [dict get $plan arcs] 0] sides] {lsearch -exact $full $side}]
            expr {-1 ni $places && $places eq [lsort -integer $places]}
        }
    }

    test char-clock-sides-order {the evaluate candidates keep the order of every enabling vector} -body {
        ordered {otkeep_dor8_2 otkeep_dor4_1 otkeep_dao21_1 otkeep_dand4_1 otkeep_dao22_1 otkeep_doa22_1}
    } -result {1 1 1 1 1 1}

    proc rounds_of {count} {
        return [::char::pick_rounds [list [dict create arcs [list [dict create sides [lrepeat $count {}]]]]]]
    }

    test char-pick-rounds-copies {an arc of as many candidates as copies takes one round} -body {
        rounds_of $::char::copies
    } -result 1

    test char-pick-rounds-past {an arc of one candidate more than copies takes two rounds} -body {
        rounds_of [expr {$::char::copies + 1}]
    } -result 2

    test char-pick-rounds-single {arcs of one candidate each take no round} -body {
        lmap cell {otkeep_dand2_1 otkeep_dand4_1 otkeep_ckdrv_4} {::char::pick_rounds [list [::char::cell_plan $cell]]}
    } -result {0 0 0}

    test char-pick-rounds-cells {dor8_2 takes two rounds, dor4_1 and dao21_1 one} -body {
        lmap cell {otkeep_dor8_2 otkeep_dor4_1 otkeep_dao21_1} {::char::pick_rounds [list [::char::cell_plan $cell]]}
    } -result {2 1 1}

    proc two_sides {delays} {
        return [::char::pick_sides [list [dict create sides {first second}]] $delays]
    }

    test char-pick-sides-last {the slower candidate wins when it comes last} -body {
        two_sides {0 {0.120 0.135}}
    } -result {0 second}

    test char-pick-sides-first {the slower candidate wins when it comes first} -body {
        two_sides {0 {0.135 0.120}}
    } -result {0 first}

    test char-pick-sides-tie {of equal delays the first candidate wins} -body {
        two_sides {0 {0.135 0.135}}
    } -result {0 first}

    test char-pick-sides-single {an arc of one candidate takes it without a delay} -body {
        ::char::pick_sides [list [dict create sides {only}] [dict create sides {first second}]] {1 {0.120 0.135}}
    } -result {0 only 1 second}

    test char-pick-sides-missing {an arc of several candidates without delays fails} -body {
        verdict {two_sides {}}
    } -result {fail: char: arc 0 has no pick delays for its 2 side states}

    test char-pick-sides-short {fewer delays than candidates fail} -body {
        verdict {two_sides {0 {0.120}}}
    } -result {fail: char: arc 0 has 1 pick delays for 2 side states}

    test char-pick-sides-garbled {a delay that is no number fails} -body {
        verdict {two_sides {0 {0.120 0.1x}}}
    } -result {fail: char: '0.1x' is not a delay}

    test char-pick-sides-none {an arc without side states fails} -body {
        verdict {::char::pick_sides [list [dict create sides {}]] {}}
    } -result {fail: char: arc 0 has no side state}

    # the reduced pick against the full one, on the delays of a full pick
    # of otkeep_dor4_1 at tt_27 (tests/cases/char_full_pick.tcl)

    proc pick_fixture {name} {
        set path [case $name]
        if {![file exists $path]} {
            error "char test: pick fixture $name is missing"
        }
        set found {}
        foreach line [split [read_case $name] \n] {
            if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
            if {[catch {llength $line} count] || $count != 6} {
                error "char test: unreadable pick line: $line"
            }
            lassign $line arc pin edge role side delay
            if {![string is integer -strict $arc] || ![string is double -strict $delay] || [catch {dict size $side}]} {
                error "char test: unreadable pick line: $line"
            }
            dict set found $arc [lsort -stride 2 $side] $delay
        }
        if {[dict size $found] == 0} {
            error "char test: pick fixture $name holds no delay"
        }
        return $found
    }

    # Answers by arc the fixture's delays in the order of the arc's sides.
    proc fixture_delays {arcs fixture} {
        set delays {}
        for {set arc 0} {$arc < [llength $arcs]} {incr arc} {
            foreach side [dict get [lindex $arcs $arc] sides] {
                set key [lsort -stride 2 $side]
                if {![dict exists $fixture $arc $key]} {
                    error "char test: the pick fixture has no delay of arc $arc under $side"
                }
                dict lappend delays $arc [dict get $fixture $arc $key]
            }
        }
        return $delays
    }

    # every enabling vector a candidate of both CLK arcs, as before DR-11
    proc full_arcs {plan} {
        set full [::char::enabling [dict get $plan tree] [dict get $plan inputs]]
        set arcs [dict get $plan arcs]
        foreach arc {0 1} {
            lset arcs $arc [dict replace [lindex $arcs $arc] sides $full]
        }
        return $arcs
    }

    # Answers the count of arcs picked and each arc where the reduced pick
    # differs from the full one.
    proc pick_differences {name} {
        set plan [::char::cell_plan otkeep_dor4_1]
        set fixture [pick_fixture $name]
        set full [full_arcs $plan]
        set reduced [dict get $plan arcs]
        set from_full [::char::pick_sides $full [fixture_delays $full $fixture]]
        set from_reduced [::char::pick_sides $reduced [fixture_delays $reduced $fixture]]
        set differences {}
        dict for {arc side} $from_full {
            if {[lsort -stride 2 $side] ne [lsort -stride 2 [dict get $from_reduced $arc]]} {
                lappend differences "arc $arc: full $side, reduced [dict get $from_reduced $arc]"
            }
        }
        return [list [dict size $from_full] $differences]
    }

    test char-pick-reduced-dor4 {the reduced pick chooses the same side states as the full pick for dor4_1 at tt_27} -body {
        pick_differences char_full_pick_dor4_1.txt
    } -result {6 {}}

    proc clock_candidates {name} {
        set fixture [pick_fixture $name]
        return [list [dict size [dict get $fixture 0]] [dict size [dict get $fixture 1]]]
    }

    test char-pick-fixture-full {the fixture holds every enabling vector of both CLK arcs of dor4_1} -body {
        clock_candidates char_full_pick_dor4_1.txt
    } -result {15 15}

    test char-pick-fixture-missing-file {a missing pick fixture fails} -body {
        verdict {pick_differences char_full_pick_nokit.txt}
    } -result {fail: char test: pick fixture char_full_pick_nokit.txt is missing}

    test char-pick-fixture-garbled {a pick line with a delay that is no number fails} -body {
        verdict {pick_differences char_full_pick_garbled.txt}
    } -match glob -result {fail: char test: unreadable pick line: 0 CLK rise evaluate *0.39873x}

    test char-pick-fixture-lacking {a fixture without a candidate of the reduced list fails} -body {
        verdict {pick_differences char_full_pick_lacking.txt}
    } -result {fail: char test: the pick fixture has no delay of arc 0 under A 1 B 0 C 0 D 0}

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

    # the model section of a corner

    proc section {process} {
        variable root
        set saved $::env(PDK_ROOT)
        set ::env(PDK_ROOT) [file join $root tests cases models_kit]
        try {
            return [char::models_section $process]
        } finally {
            set ::env(PDK_ROOT) $saved
        }
    }

    test char-models-section {a corner's section comes with its includes made absolute} -body {
        variable root
        string map [list [file join $root tests cases models_kit] KIT] [section tt]
    } -result {{.param corner_factor=1} {.include KIT/sky130A/libs.tech/combined/continuous/parameters_tt.spice} {.include KIT/sky130A/libs.tech/combined/corners/tt.spice}}

    test char-models-missing {a missing section, one without .endl, one that calls another and a garbled include fail} -body {
        variable root
        set messages {}
        foreach process {nokit open nested garbled} {
            catch {section $process} message
            lappend messages [regsub { \S*sky130.lib.spice} $message { LIBRARY}]
        }
        join $messages \n
    } -result [join {
        {char: LIBRARY has no section nokit}
        {char: section open of LIBRARY has no .endl}
        {char: section nested of LIBRARY calls another section, which the decks do not follow: .lib other.spice tt}
        {char: unreadable include in section garbled of LIBRARY: .include}
    } \n]

    test char-models-kit {the kit's own tt section includes the fet models} -body {
        expr {[lsearch -glob [char::models_section tt] {.include */continuous/models_fet.spice}] >= 0}
    } -result 1

    # data slots of the pick

    test char-pick-slots {the pick runs no data slot for dor8_2 and up to the last data arc with a choice for dao21_1} -body {
        list [char::pick_slots [list [char::cell_plan otkeep_dor8_2]]] [char::pick_slots [list [char::cell_plan otkeep_dao21_1]]] \
            [char::pick_slots [list [char::cell_plan otkeep_dor8_2] [char::cell_plan otkeep_dao21_1]]]
    } -result {0 3 3}

    # the history of the data slots

    # Answer a pin's level at a time from its events {start duration level}.
    proc level_at {timeline pin time} {
        set level 0
        if {[dict exists $timeline initial $pin]} {
            set level [dict get $timeline initial $pin]
        }
        if {[dict exists $timeline events $pin]} {
            foreach event [dict get $timeline events $pin] {
                lassign $event start duration target
                if {$start + $duration <= $time} {
                    set level $target
                }
            }
        }
        return $level
    }

    # Answer, for each CLK fall after a data arc of dand4_1 but the last,
    # the inputs that are high at its end and do not fall until the hold
    # has passed, and the levels of the inputs after the last one's
    # precharge.
    proc data_history {} {
        set plan [char::cell_plan otkeep_dand4_1]
        set sides {}
        set index 0
        foreach arc [dict get $plan arcs] {
            dict set sides $index [lindex [dict get $arc sides] 0]
            incr index
        }
        set timeline [char::domino_timeline $plan 0.1224740 2.0 $sides 4]
        set falls {}
        foreach event [dict get $timeline events CLK] {
            lassign $event start duration level
            if {$level == 0} {
                lappend falls [expr {$start + $duration}]
            }
        }
        # the CLK falls of the data arcs, after those of the two CLK arcs
        set data [lrange $falls 2 [expr {[llength [dict get $plan arcs]] - 1}]]
        set result {}
        foreach fall [lrange $data 0 end-1] {
            set high {}
            foreach pin {A B C D} {
                set falling 0
                foreach event [dict get $timeline events $pin] {
                    lassign $event start duration level
                    if {$level == 0 && $start > $fall - 1e-9 && $start < $fall + $char::history_hold} {
                        set falling 1
                    }
                }
                if {!$falling && [level_at $timeline $pin [expr {$fall + 0.02}]]} {
                    lappend high $pin
                }
            }
            lappend result $high
        }
        set last [lindex $data end]
        lappend result [lmap pin {A B C D} {level_at $timeline $pin [expr {$last + 2.0 + $char::gap}]}]
        return $result
    }

    test char-history-in-precharge {every input stays high through the precharge after a data arc until the next, and falls after the last} -body {
        data_history
    } -result {{A B C D} {A B C D} {A B C D} {0 0 0 0}}

    # Answer the pins of dand4_1's quiet measures in the order of their
    # start, and the CLK edges after the last data arc up to CLK's own.
    proc quiet_order {} {
        set plan [char::cell_plan otkeep_dand4_1]
        set sides {}
        set index 0
        foreach arc [dict get $plan arcs] {
            dict set sides $index [lindex [dict get $arc sides] 0]
            incr index
        }
        set timeline [char::domino_timeline $plan 0.1224740 2.0 $sides 4]
        set starts {}
        foreach measure [dict get $timeline measures] {
            if {[dict get $measure type] eq "pin" && [dict get $measure edge] eq "rise"} {
                lappend starts [list [dict get $measure from] [dict get $measure pin]]
            }
        }
        set order [lmap entry [lsort -real -index 0 $starts] {lindex $entry 1}]
        set first [lindex [lsort -real -index 0 $starts] 0 0]
        set clock [lindex [lsort -real -index 0 $starts] end 0]
        set edges {}
        foreach event [dict get $timeline events CLK] {
            lassign $event start duration level
            if {$start > $first && $start <= $clock} {
                lappend edges $level
            }
        }
        return [list $order $edges]
    }

    test char-quiet-order {the data pins' own energy comes before CLK's, which follows an unmeasured clock pulse} -body {
        quiet_order
    } -result {{A B C D CLK} {1 0 1}}

    # the two histories of the evaluate arcs

    proc first_sides {plan} {
        set sides {}
        set index 0
        foreach arc [dict get $plan arcs] {
            dict set sides $index [lindex [dict get $arc sides] 0]
            incr index
        }
        return $sides
    }

    # Answer, for each evaluate arc of dand4_1, the inputs' levels 10 ns
    # before CLK rises and just before it, and whether any input moves in
    # between.
    proc held_levels {history} {
        set plan [char::cell_plan otkeep_dand4_1]
        set timeline [char::domino_timeline $plan 0.1224740 2.0 [first_sides $plan] 4 1 $history]
        set result {}
        foreach measure [dict get $timeline measures] {
            if {[dict get $measure type] ne "delay" || [dict get $measure edge] ne "rise"} continue
            set at [dict get $measure at]
            if {[dict get $measure pin] ne "CLK"} {
                set at [expr {$at - $char::fast - $char::gap}]
            }
            set early [expr {$at - $char::history_hold}]
            set levels {}
            foreach pin {A B C D} {
                lappend levels [level_at $timeline $pin $early][level_at $timeline $pin [expr {$at - 0.01}]]
                foreach event [dict get $timeline events $pin] {
                    if {[lindex $event 0] > $early && [lindex $event 0] < $at - 0.01} {
                        lappend levels moved
                    }
                }
            }
            lappend result [list [dict get $measure pin] $levels]
        }
        return $result
    }

    test char-history-late {in the late history every input is high 10 ns before an evaluate, and the state's low inputs fall 0.3 ns before CLK rises} -body {
        held_levels late
    } -result {{CLK {11 11 11 11}} {A {10 moved 11 11 11}} {B {11 10 moved 11 11}} {C {11 11 10 moved 11}} {D {11 11 11 10 moved}}}

    test char-history-low {in the low history the state's low inputs are low through the 10 ns before an evaluate} -body {
        held_levels low
    } -result {{CLK {11 11 11 11}} {A {00 11 11 11}} {B {11 00 11 11}} {C {11 11 00 11}} {D {11 11 11 00}}}

    test char-history-schedule {both histories measure at the same times, and only the low one starts in a true evaluate} -body {
        set plan [char::cell_plan otkeep_dor4_1]
        set late [char::domino_timeline $plan 0.01 1.0 [first_sides $plan] 4 1 late]
        set low [char::domino_timeline $plan 0.01 1.0 [first_sides $plan] 4 1 low]
        list [expr {[dict get $late measures] eq [dict get $low measures]}] [dict get $late initial] [dict get $low initial]
    } -result {1 {} {CLK 1 A 1 B 1 C 1 D 1}}

    test char-history-unknown {a history other than late or low fails} -body {
        set plan [char::cell_plan otkeep_dand2_1]
        verdict {char::domino_timeline $plan 0.01 1.0 [first_sides $plan] 2 1 early}
    } -result {fail: char: no history 'early', only late or low}

    test char-histories {a domino cell runs both histories, a buffer alone only the late one} -body {
        list [char::histories [list [char::cell_plan otkeep_ckdrv_4]]] [char::histories [list [char::cell_plan otkeep_ckdrv_4] [char::cell_plan otkeep_dand2_1]]]
    } -result {late {late low}}

    proc run {delay slew energy} {
        return [list [dict create arcs [dict create 0 [dict create delay $delay slew $slew energy $energy duration 3.0]] pins {A {rise {energy 1.0}}}]]
    }

    test char-slowest-history {each delay, slew and energy is the greater of the two runs, in either order, and the rest is the first run's} -body {
        set one [run 0.250 0.100 5.0]
        set two [run 0.252 0.099 5.1]
        list [char::slowest_history [list $one $two]] [char::slowest_history [list $two $one]]
    } -result {{{arcs {0 {delay 0.252 slew 0.100 energy 5.1 duration 3.0}} pins {A {rise {energy 1.0}}}}} {{arcs {0 {delay 0.252 slew 0.100 energy 5.1 duration 3.0}} pins {A {rise {energy 1.0}}}}}}

    test char-slowest-history-arc {a run that lacks an arc of the first fails} -body {
        verdict {char::slowest_history [list [run 0.25 0.1 5.0] [list [dict create arcs [dict create 1 {delay 0.3 slew 0.1 energy 5.0}]]]]}
    } -result {fail: char: a history has no figures of arc 0}

    test char-slowest-history-jobs {runs of different job counts fail} -body {
        verdict {char::slowest_history [list [run 0.25 0.1 5.0] [concat [run 0.25 0.1 5.0] [run 0.25 0.1 5.0]]]}
    } -result {fail: char: a history ran 2 jobs, not 1}
}

cleanupTests
