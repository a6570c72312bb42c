package require tcltest
namespace import tcltest::*

# Keep every variable inside procs: tests/all.tcl sources this file at
# global level, where a test body's variables would reach its own.
namespace eval ::otkeep::noise_test {
    namespace import ::tcltest::*

    variable root [file dirname [file dirname [file normalize [info script]]]]
    source [file join $root benches noise.tcl]
    source [file join $root common measures.tcl]

    variable drawn {otkeep_dand2_1 otkeep_dand4_1 otkeep_dor4_1 otkeep_dao21_1 otkeep_dand4_2 otkeep_dor8_2 otkeep_dao22_1 otkeep_doa22_1}

    proc attempt {script} {
        if {[catch {uplevel 1 $script} result]} {
            return "fail: $result"
        }
        return $result
    }

    proc read_log {log names} {
        variable root
        attempt {::otkeep::measures::read_log [file join $root tests cases $log] $names}
    }

    # deck

    proc committed {} {
        variable root
        variable drawn
        set channel [open [file join $root benches noise.sp]]
        set text [read $channel]
        close $channel
        return [expr {$text eq [::otkeep::noise::deck $drawn]}]
    }

    test noise-deck-current {benches/noise.sp is the deck that benches/noise.tcl writes for the eight drawn domino cells} -body {
        committed
    } -result 1

    test noise-cell-library {a library cell takes its inputs and its table's lightest load} -body {
        list [::otkeep::noise::cell otkeep_dor4_1] [::otkeep::noise::cell otkeep_dor8_2]
    } -result {{short dor4_1 inputs {A B C D} load 0.0005000} {short dor8_2 inputs {A B C D E F G H} load 0.0005000}}

    test noise-cell-study {a study cell takes the inputs and load of its base and drive, and keeps its tag in the short name} -body {
        list [::otkeep::noise::cell otkeep_dand4_1_split_084_065] [::otkeep::noise::cell otkeep_dao21_1_l1p3]
    } -result {{short dand4_1_split_084_065 inputs {A B C D} load 0.0005000} {short dao21_1_l1p3 inputs {A1 A2 B1} load 0.0005000}}

    proc study_lines {} {
        set deck [::otkeep::noise::deck otkeep_dand4_1_split_084_065]
        return [regexp -all -inline -line {^(?:xnoise|cnoise|\.meas tran (?:droop|xpeak)_pct).*$} $deck]
    }

    test noise-deck-study {a study cell is held with every input on the noise source and measured under its short name} -body {
        join [study_lines] \n
    } -result [join {
        {xnoise_dand4_1_split_084_065 noise noise noise clk noise 0 0 vpwr vpwr noise_dand4_1_split_084_065_x otkeep_dand4_1_split_084_065}
        {cnoise_dand4_1_split_084_065 noise_dand4_1_split_084_065_x 0 0.5f}
        {.meas tran droop_pct_dand4_1_split_084_065 param='100*max(vdd-dyn_min_dand4_1_split_084_065,0)/vdd'}
        {.meas tran xpeak_pct_dand4_1_split_084_065 param='100*max(x_max_dand4_1_split_084_065,0)/vdd'}
    } \n]

    # The times of the deck's sources, its transient and its windows, in ns.
    proc times {} {
        variable drawn
        set deck [::otkeep::noise::deck $drawn]
        set answer {}
        foreach source {vclk vnoise} {
            regexp -line "^$source \\S+ 0 pwl\\((.*)\\)\$" $deck -> points
            set points [string map {n "" \{vdd\} vdd \{vdd/4\} vdd/4} $points]
            lappend answer $source [lmap {time value} $points {list [expr {$time}] $value}]
        }
        regexp -line {^\.tran 10p ([0-9.]+)n 0 1n$} $deck -> stop
        lappend answer stop [expr {$stop}]
        set windows [lsort -unique [regexp -all -inline -line {from=[0-9.]+n to=[0-9.]+n$} $deck]]
        lappend answer windows $windows
        return $answer
    }

    proc order {} {
        set times [times]
        lassign [lindex [dict get $times vclk] end-1] clock_low
        lassign [lindex [dict get $times vclk] end] clock_high
        lassign [lindex [dict get $times vnoise] end] noise_settled noise_level
        regexp {from=([0-9.]+)n to=([0-9.]+)n} [lindex [dict get $times windows] 0] -> from to
        list [lindex [dict get $times vclk] 0] [lindex [dict get $times vnoise] 0] \
            [expr {$noise_settled < $clock_low}] $noise_level [expr {$from == $clock_high}] \
            [format %.6f [expr {$to - $from}]] [expr {$to <= [dict get $times stop]}] [llength [dict get $times windows]]
    }

    test noise-deck-order {CLK and the inputs start high, the inputs settle at VDD/4 before CLK rises, and every cell is measured over the same 1 us from CLK's rise, inside the transient} -body {
        order
    } -result {{0 vdd} {0 vdd} 1 vdd/4 1 1000.000000 1 1}

    proc refused {names} {
        join [lmap name $names {attempt {::otkeep::noise::cell $name}}] \n
    }

    test noise-cell-refused {a buffer, an unknown base, a drive not in the catalogue, a garbled tag and another kit's cell are refused} -body {
        refused {otkeep_ckdrv_4 otkeep_nokit_1 otkeep_dand4_3 otkeep_dand4_1_Split otkeep_dand4_1_ nokit_dand4_1}
    } -match glob -result [join {
        {fail: noise: otkeep_ckdrv_4 is not a domino cell}
        {fail: noise: otkeep_nokit_1: otkeep: unknown cell 'nokit'*}
        {fail: noise: otkeep_dand4_3: dand4 has no drive 3 in the catalogue}
        {fail: noise: otkeep_dand4_1_Split is not an otkeep cell name}
        {fail: noise: otkeep_dand4_1_ is not an otkeep cell name}
        {fail: noise: nokit_dand4_1 is not an otkeep cell name}
    } \n]

    test noise-deck-empty {a deck without cells fails} -body {
        attempt {::otkeep::noise::deck {}}
    } -result {fail: noise: no cell to hold}

    test noise-deck-one-refused {one refused cell fails the whole deck} -body {
        attempt {::otkeep::noise::deck {otkeep_dor4_1 otkeep_ckdrv_4}}
    } -result {fail: noise: otkeep_ckdrv_4 is not a domino cell}

    # measure reader

    test noise-read-good {the values under the asked names, in the order asked, from the forms that .meas prints} -body {
        read_log noise_run_good.log {xpeak_pct_dor8_2 droop_pct_dor8_2 droop_pct_dor4_1 xpeak_pct_dor4_1}
    } -result {xpeak_pct_dor8_2 .48485 droop_pct_dor8_2 5.82283e+00 droop_pct_dor4_1 1.53575e+00 xpeak_pct_dor4_1 1.17578e+00}

    test noise-read-longer-name {a longer name that begins with the asked one stands in for nothing} -body {
        list [read_log noise_run_good.log droop_pct_dor4_1_split_084_065] [read_log noise_run_missing.log xpeak_pct_dor8_2]
    } -match glob -result {{droop_pct_dor4_1_split_084_065 1.99000e+00} {fail: measures: measure xpeak_pct_dor8_2 is missing from *noise_run_missing.log}}

    test noise-read-unasked-twice {a name printed twice that was not asked for is left alone} -body {
        read_log noise_run_good.log droop_pct_dor8_2
    } -result {droop_pct_dor8_2 5.82283e+00}

    test noise-read-missing {a measure that the run did not print fails} -body {
        read_log noise_run_missing.log {droop_pct_dor4_1 xpeak_pct_dor4_1 droop_pct_dor8_2 xpeak_pct_dor8_2}
    } -match glob -result {fail: measures: measure xpeak_pct_dor8_2 is missing from *noise_run_missing.log}

    test noise-read-failed {a measure that ngspice printed as failed fails, as does one that it left out after a failure} -body {
        list [read_log noise_run_failed.log {droop_pct_dor4_1 droop_pct_dor8_2}] [read_log noise_run_failed.log dyn_min_dor8_2]
    } -match glob -result {{fail: measures: measure droop_pct_dor8_2 failed in *noise_run_failed.log} {fail: measures: measure dyn_min_dor8_2 is missing from *noise_run_failed.log}}

    proc each_read {log names} {
        join [lmap name $names {read_log $log $name}] \n
    }

    test noise-read-garbled {a value with two points, a cut exponent or nan fails} -body {
        each_read noise_run_garbled.log {droop_pct_dor4_1 xpeak_pct_dor4_1 droop_pct_dor8_2}
    } -match glob -result [join {
        {fail: measures: *noise_run_garbled.log prints droop_pct_dor4_1 as '1.535.75e+00', not a number}
        {fail: measures: *noise_run_garbled.log prints xpeak_pct_dor4_1 as '1.17578e+', not a number}
        {fail: measures: *noise_run_garbled.log prints droop_pct_dor8_2 as 'nan', not a number}
    } \n]

    test noise-read-garbled-unasked {a garbled value under a name not asked for is left alone} -body {
        read_log noise_run_garbled.log xpeak_pct_dor8_2
    } -result {xpeak_pct_dor8_2 4.84854e-01}

    test noise-read-twice {a name printed twice fails, here with a second value} -body {
        read_log noise_run_twice.log droop_pct_dor4_1
    } -match glob -result {fail: measures: *noise_run_twice.log prints droop_pct_dor4_1 twice}

    test noise-read-no-log {a log that is missing fails} -body {
        read_log noise_run_absent.log droop_pct_dor4_1
    } -match glob -result {fail: measures: *noise_run_absent.log is missing}

    test noise-read-no-names {a read that asks for nothing fails} -body {
        read_log noise_run_good.log {}
    } -match glob -result {fail: measures: no measure named to read from *noise_run_good.log}
}

cleanupTests
