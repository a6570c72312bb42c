package require tcltest

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
cd $root

# the suites of tests/, or of the folder given
set suites $here
if {$argc > 0} {
    set suites [file normalize [lindex $argv 0]]
}

# listed misses: a failing case stays in its suite and is named in the
# suite's misses.txt
set misses {}
set missfile [file join $suites misses.txt]
set missname [string range $missfile [string length $root]+1 end]
if {[file exists $missfile]} {
    set channel [open $missfile]
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        lappend misses [lindex $line 0]
    }
    close $channel
}

set log [file join $root build tests-[file tail $suites].log]
file mkdir [file dirname $log]
close [open $log w]
tcltest::configure -outfile $log -verbose {pass body error} -singleproc 1

set failed 0
set missed 0
set passes {}
set failures {}
foreach file [lsort [glob -directory $suites *.test]] {
    set before [file size $log]
    if {[catch {uplevel #0 [list source $file]} message]} {
        puts "error in [file tail $file]: $message"
        incr failed
        continue
    }
    set channel [open $log]
    seek $channel $before
    set text [read $channel]
    close $channel
    foreach {match name} [regexp -all -inline -line {^==== (\S+) .*FAILED} $text] {
        lappend failures $name
    }
    foreach {match name} [regexp -all -inline -line {^\+\+\+\+ (\S+) PASSED} $text] {
        lappend passes $name
    }
}

set failures [lsort -unique $failures]
foreach name $failures {
    if {$name in $misses} {
        incr missed
        puts "listed miss: $name"
    } else {
        incr failed
        puts "FAILED: $name"
    }
}
foreach name $misses {
    if {$name ni $failures} {
        incr failed
        puts "FAILED: $name is listed as a miss in $missname but passed or does not exist"
    }
}
set passed [llength $passes]
if {$missed > 0} {
    puts "$missed listed misses ($missname)"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
