package require tcltest
namespace import tcltest::*

# Keep every variable inside procs: tests/all.tcl sources this file at
# global level, where a test body's variables would reach its own.
namespace eval ::otkeep::common_test {
    namespace import ::tcltest::*

    variable root [file dirname [file dirname [file normalize [info script]]]]

    proc fail {message} {
        error "common: $message"
    }

    proc usage {} {
        fail "usage: tool ?-j N? ?--out FILE? ?--render?"
    }

    source [file join $root common text_files.tcl]
    source [file join $root common options.tcl]
    source [file join $root common pool.tcl]
    source [file join $root common sessions.tcl]

    proc path {args} {
        variable root
        return [file join $root {*}$args]
    }

    # Answers the script's result, or its error after "fail: ".
    proc attempt {script} {
        if {[catch {uplevel 1 $script} result] == 1} {
            return "fail: $result"
        }
        return $result
    }

    # the option loop

    proc options {arguments} {
        attempt {read_options $arguments [dict create -j "" --out report.txt] --render}
    }

    test common-options-defaults {no argument answers the defaults, with the flag off} -body {
        options {}
    } -result {-j {} --out report.txt --render 0}

    test common-options-given {options given in any order replace their defaults, and the flag is set} -body {
        list [options {--render --out other.txt -j 3}] [options {-j 3 --out other.txt --render}]
    } -result {{-j 3 --out other.txt --render 1} {-j 3 --out other.txt --render 1}}

    test common-options-unknown {an unknown option fails with the usage} -body {
        options {--corner ss_n40}
    } -result {fail: common: usage: tool ?-j N? ?--out FILE? ?--render?}

    test common-options-no-value {an option without its value fails with the usage} -body {
        options {--render -j}
    } -result {fail: common: usage: tool ?-j N? ?--out FILE? ?--render?}

    # the line reader

    proc lines {text} {
        set file [path build tests common lines.txt]
        write_text $file $text
        set answer [attempt {read_lines $file}]
        file delete $file
        return $answer
    }

    test common-lines-numbered {blank and comment lines are passed over, and each line keeps its number} -body {
        lines "# header\n\n  first line  \n\t\n# note\nsecond line"
    } -result {{3 {first line}} {6 {second line}}}

    test common-lines-empty {a file of comments answers no line} -body {
        lines "# only a comment\n"
    } -result {}

    test common-lines-missing {a missing file fails} -body {
        attempt {read_lines [path build tests common absent.txt]}
    } -match glob -result {fail: common: */build/tests/common/absent.txt is missing}

    # the job pool

    # Runs shell commands in the pool, each noting its start and end in a
    # shared file, and answers the results without their seconds and the
    # greatest count of jobs at once.
    proc pool {commands workers} {
        set folder [path build tests common pool]
        file delete -force $folder
        file mkdir $folder
        set events [file join $folder events]
        close [open $events w]
        set jobs {}
        set index 0
        foreach command $commands {
            incr index
            set script "echo start >> '$events'; $command; status=\$?; echo end >> '$events'; exit \$status"
            lappend jobs [dict create name job$index log [file join $folder job$index.log] \
                start [list open |[list sh -c $script 2>@1] r]]
        }
        set results [attempt {run_jobs $jobs $workers}]
        if {[string match "fail: *" $results]} {
            return $results
        }
        set running 0
        set most 0
        foreach event [split [string trim [read_text $events]] \n] {
            incr running [expr {$event eq "start" ? 1 : -1}]
            set most [expr {max($most, $running)}]
        }
        set answer {}
        dict for {name result} $results {
            lappend answer $name [dict get $result status] [string trim [read_text [file join $folder $name.log]]]
        }
        return [list [lsort -stride 3 $answer] $most]
    }

    test common-pool-limit {five jobs with at most two at a time each run once, and each log holds its output} -body {
        pool {{sleep 0.2; echo one} {sleep 0.2; echo two} {sleep 0.2; echo three} {sleep 0.2; echo four} {sleep 0.2; echo five}} 2
    } -result {{job1 0 one job2 0 two job3 0 three job4 0 four job5 0 five} 2}

    test common-pool-failed {a failed job is answered with its status, and those started beside it end} -body {
        pool {{sleep 0.3; echo one} {sleep 0.1; exit 3} {sleep 0.5; echo three}} 3
    } -result {{job1 0 one job2 1 {} job3 0 three} 3}

    test common-pool-not-started {no job starts after one has failed} -body {
        pool {{exit 3} {echo two}} 1
    } -result {{job1 1 {}} 1}

    test common-pool-later-failed {a job that fails after the first passes stops the ones after it} -body {
        pool {{echo one} {exit 3} {echo three}} 1
    } -result {{job1 0 one job2 1 {}} 1}

    test common-pool-start-error {a job whose start fails is answered as failed with the error, and no other starts} -body {
        set folder [path build tests common pool]
        file mkdir $folder
        set results [run_jobs [list \
            [dict create name first log [file join $folder first.log] start {error "no such program"}] \
            [dict create name second log [file join $folder second.log] start {open |[list true] r}]] 1]
        list [dict keys $results] [dict get $results first status] [dict get $results first message]
    } -result {first 1 {no such program}}

    test common-pool-workers {a count of workers that is not positive fails} -body {
        list [attempt {run_jobs {} 0}] [attempt {run_jobs {} two}]
    } -result {{fail: common: the job pool wants a positive count of workers, not '0'} {fail: common: the job pool wants a positive count of workers, not 'two'}}

    # the ngspice run check

    # Writes a run folder for each {key status stderr} of runs, where stderr
    # is the text of stderr.log or "none" for no file, and answers the check.
    proc checked {runs} {
        set folder [path build tests common checked]
        file delete -force $folder
        set list {}
        set results [dict create]
        foreach run $runs {
            lassign $run key status stderr
            set run_folder [file join $folder $key]
            file mkdir $run_folder
            if {$stderr ne "none"} {
                write_text [file join $run_folder stderr.log] $stderr
            }
            lappend list [list $key $run_folder]
            if {$status ne "unstarted"} {
                dict set results $key [dict create status $status message "child process exited abnormally" seconds 1.0]
            }
        }
        return [attempt {check_ngspice $list $results; return passed}]
    }

    test common-ngspice-clean {runs that ended well with an empty stderr.log pass} -body {
        checked {{one 0 {}} {two 0 {}}}
    } -result passed

    test common-ngspice-failed {a failed run fails with the first line of its stderr.log} -body {
        checked {{one 0 {}} {two 1 "deck is broken\nmore"} {three unstarted none}}
    } -match glob -result {fail: common: ngspice failed (child process exited abnormally) in */checked/two: deck is broken}

    test common-ngspice-stderr {a run that wrote to stderr fails though it ended well} -body {
        checked {{one 0 "warning: singular matrix"}}
    } -match glob -result {fail: common: ngspice wrote to stderr: warning: singular matrix; see */checked/one/stderr.log}

    test common-ngspice-no-stderr {a run that ended well but left no stderr.log fails} -body {
        checked {{one 0 none}}
    } -match glob -result {fail: common: */checked/one/stderr.log is missing}

    test common-ngspice-not-started {a run with no result fails as not started} -body {
        checked {{one unstarted none}}
    } -result {fail: common: run one did not start, because an earlier run failed}
}

cleanupTests
