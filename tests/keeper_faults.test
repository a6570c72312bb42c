package require tcltest
namespace import tcltest::*

# Keep every variable inside procs: tests/all.tcl sources this file at
# global level, where a test body's variables would reach its own.
namespace eval ::otkeep::keeper_faults_test {
    namespace import ::tcltest::*

    variable root [file dirname [file dirname [file normalize [info script]]]]
    source [file join $root studies keeper_faults.tcl]
    ::otkeep::keeper_faults::require_noise

    variable cells {otkeep_dor4_1 otkeep_dor8_2}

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

    proc margins {log} {
        variable cells
        attempt {
            set text [::otkeep::keeper_faults::read_text [path $log]]
            ::otkeep::keeper_faults::margin_figures $text [path $log] $cells
        }
    }

    proc noise {log} {
        variable cells
        attempt {::otkeep::keeper_faults::noise_figures [path $log] $cells}
    }

    # figures into lines

    proc run_lines {} {
        set figures [dict create]
        dict set figures keeper_halved ff_125 [dict merge [margins keeper_faults_margins_good.log] [noise keeper_faults_noise_good.log]]
        return [join [::otkeep::keeper_faults::lines $figures] \n]
    }

    test keeper-faults-lines {a run's margin and noise figures become one line for each test and cell} -body {
        run_lines
    } -result [join {
        {keeper_hold keeper_halved otkeep_dor4_1 ff_125 0.0024534}
        {keeper_hold keeper_halved otkeep_dor8_2 ff_125 0.228342}
        {contention keeper_halved otkeep_dor4_1 ff_125 0.957607}
        {contention keeper_halved otkeep_dor8_2 ff_125 0.944228}
        {charge_sharing keeper_halved otkeep_dor4_1 ff_125 0.000122595}
        {charge_sharing keeper_halved otkeep_dor8_2 ff_125 0.902318}
        {noise_droop keeper_halved otkeep_dor4_1 ff_125 1.53575}
        {noise_droop keeper_halved otkeep_dor8_2 ff_125 5.82283}
        {noise_xpeak keeper_halved otkeep_dor4_1 ff_125 1.17578}
        {noise_xpeak keeper_halved otkeep_dor8_2 ff_125 0.484854}
    } \n]

    proc two_runs {} {
        set figures [dict create]
        dict set figures clean tt_27 [margins keeper_faults_margins_good.log]
        dict set figures foot_removed ss_n40 [noise keeper_faults_noise_good.log]
        return [lmap line [::otkeep::keeper_faults::lines $figures] {lrange $line 0 3}]
    }

    test keeper-faults-lines-runs {each line names the patch and corner of its run} -body {
        two_runs
    } -result {{keeper_hold clean otkeep_dor4_1 tt_27} {keeper_hold clean otkeep_dor8_2 tt_27} {contention clean otkeep_dor4_1 tt_27} {contention clean otkeep_dor8_2 tt_27} {charge_sharing clean otkeep_dor4_1 tt_27} {charge_sharing clean otkeep_dor8_2 tt_27} {noise_droop foot_removed otkeep_dor4_1 ss_n40} {noise_droop foot_removed otkeep_dor8_2 ss_n40} {noise_xpeak foot_removed otkeep_dor4_1 ss_n40} {noise_xpeak foot_removed otkeep_dor8_2 ss_n40}}

    test keeper-faults-margins-missing {a margin figure missing from a run fails} -body {
        margins keeper_faults_margins_missing.log
    } -match glob -result "fail: *measure glitch_pct_dor8_2 is missing*"

    test keeper-faults-margins-garbled {a garbled margin figure fails} -body {
        margins keeper_faults_margins_garbled.log
    } -match glob -result "fail: *prints contention_ratio_dor4_1 as '0.95.7607', not a number"

    test keeper-faults-noise-missing {a noise figure missing from a run fails} -body {
        noise keeper_faults_noise_missing.log
    } -match glob -result "fail: *measure xpeak_pct_dor8_2 is missing*"

    test keeper-faults-noise-garbled {a garbled noise figure fails} -body {
        noise keeper_faults_noise_garbled.log
    } -match glob -result "fail: *prints droop_pct_dor4_1 as '1.53575e+0O', not a number"

    # decks

    proc deck_lines {} {
        set deck [::otkeep::keeper_faults::deck "noise at ff_125 of clean" "* noise hold\nvpwr vpwr 0 {vdd}\n.tran 10p 1n\n.end\n" \
            {process ff vdd 1.95 temp 125}]
        set lines [split [string trimright $deck \n] \n]
        set models [::char::models_section ff]
        return [list [lindex $lines 0] [expr {[lrange $lines 1 [llength $models]] eq $models}] \
            [lrange $lines [expr {[llength $models] + 1}] end]]
    }

    test keeper-faults-deck {a deck runs as signoff runs it: the corner's models, seed, temperature and vdd, the cells, the body without its title and end} -body {
        deck_lines
    } -result {{* noise at ff_125 of clean} 1 {{.option seed=1} {.temp 125} {.param vdd=1.95} {.include cells.spice} {vpwr vpwr 0 {vdd}} {.tran 10p 1n} {.param vdd=1.95} .end}}

    # logs

    proc check {log temp} {
        attempt {
            ::otkeep::keeper_faults::check_log [::otkeep::keeper_faults::read_text [path $log]] [path $log] $temp
            return pass
        }
    }

    test keeper-faults-log-good {a log of a run at the corner's temperature passes} -body {
        check keeper_faults_noise_good.log 125
    } -result pass

    test keeper-faults-log-error {a log with an ngspice error fails} -body {
        check keeper_faults_error.log 125
    } -match glob -result "fail: *ngspice says 'Error: no such vector*"

    test keeper-faults-log-temperature {a log of a run at another temperature fails} -body {
        check keeper_faults_cold.log 125
    } -match glob -result "fail: *ran at 27.000000 C, not 125 C"

    test keeper-faults-log-no-analysis {a log without an analysis fails} -body {
        check keeper_faults_stale.patch 125
    } -match glob -result "fail: *shows no analysis"

    # patches

    proc patched {patch} {
        variable root
        set tree [file join $root build tests keeper_faults $patch]
        set answer [attempt {
            ::otkeep::keeper_faults::prepare $root $tree [path $patch]
            return applied
        }]
        file delete -force $tree
        return $answer
    }

    test keeper-faults-patch-stale {a patch that does not apply fails the tool} -body {
        patched keeper_faults_stale.patch
    } -match glob -result "fail: keeper faults: the patch * does not apply to the sources; see *patch.log"

    test keeper-faults-patch-missing {a missing patch fails the tool} -body {
        patched keeper_faults_no_such.patch
    } -match glob -result "fail: keeper faults: the patch * is missing"

    proc planted {} {
        variable root
        set answer {}
        foreach {variant patch} $::otkeep::faults::variants {
            if {$patch eq ""} continue
            set tree [file join $root build tests keeper_faults $variant]
            lappend answer $variant [attempt {
                ::otkeep::keeper_faults::prepare $root $tree [file join $root $patch]
                return applied
            }]
            file delete -force $tree
        }
        return $answer
    }

    test keeper-faults-patch-planted {each planted fault applies to the sources as they stand} -body {
        planted
    } -result {keeper_removed applied keeper_halved applied foot_removed applied}

    # jobs

    proc jobs {first workers} {
        variable root
        set folder [file join $root build tests keeper_faults jobs]
        file delete -force $folder
        file mkdir $folder
        set answer [attempt {
            ::otkeep::keeper_faults::run_commands [list \
                [dict create name first folder $folder log first.log stage "" command $first] \
                [dict create name second folder $folder log second.log stage "" command "echo ran > second.txt"]] $workers
            return [file exists [file join $folder second.txt]]
        }]
        file delete -force $folder
        return $answer
    }

    test keeper-faults-jobs-all {every job runs} -body {
        jobs "sleep 0.1" 1
    } -result 1

    test keeper-faults-jobs-failed {a failing job fails the tool, and no job starts after it} -body {
        jobs "exit 3" 1
    } -match glob -result "fail: keeper faults: first failed (child process exited abnormally); see *first.log"

    test keeper-faults-build-name {a cell that is not an otkeep cell is refused before any build} -body {
        attempt {::otkeep::keeper_faults::build_command {otkeep_dor4_1 nokit_inv_1}}
    } -result "fail: keeper faults: nokit_inv_1 is not an otkeep cell name"
}

cleanupTests
