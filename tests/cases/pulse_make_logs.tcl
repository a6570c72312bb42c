# Writes pulse_log_good.log, pulse_log_missing_measure.log and
# pulse_log_unparsed.log from one ngspice run of the points that
# tests/pulse.test judges: the width point at 0.01 ns and the setup points
# of B1 at a data slew of 0.01 ns and CLK slews of 0.01 and 1.5 ns of
# pulse_setup_good.lib, otkeep_dao21_1 from build/extracted at ss_n40.
#
#   tclsh tests/cases/pulse_make_logs.tcl
#
# The setups of this Liberty are made up.  Side state 2 at 0.7 s of the
# point above 0 is right in the run, and its peak is raised to 0.9 V in
# the good log, so that the point passes.

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $root checks widths_setups.tcl]
namespace path ::otkeep::pulse

proc case_points {here} {
    set path [file join $here pulse_setup_good.lib]
    set library [read_liberty $path]
    check_units $library $path
    set pulldown [pulldown [cell_function $library $path otkeep_dao21_1]]
    set widths [lrange [width_points $library $path otkeep_dao21_1 $pulldown] 0 0]
    set setups {}
    foreach point [setup_points $library $path otkeep_dao21_1 $pulldown] {
        if {[dict get $point pin] eq "B1" && [dict get $point row] == 1 && [dict get $point column] in {1 3}} {
            lappend setups $point
        }
    }
    return [list $widths $setups]
}

proc line_index {lines pattern} {
    set index [lsearch -regexp $lines $pattern]
    if {$index < 0} {
        error "the run has no line that matches $pattern"
    }
    return $index
}

lassign [case_points $here] widths setups
set path [file join $root build extracted otkeep_dao21_1.spice]
set netlists [dict create otkeep_dao21_1 [dict create path $path ports [::otkeep::pulse::subckt_ports $path otkeep_dao21_1]]]
set deck [::otkeep::pulse::deck "case at ss_n40" {process ss vdd 1.60 temp -40} $widths $setups $netlists]
set folder [file join $root build tests pulse_logs]
set text [dict get [::otkeep::pulse::run_decks [list [list case $deck $folder]] 1] case]

set lines [split $text \n]
set index [line_index $lines {^peak_otkeep_dao21_1_b1_r1c1_short_2=}]
regexp {^(\S+=\s*)\S+(.*)$} [lindex $lines $index] -> name rest
set good [join [lreplace $lines $index $index "${name}9.000000e-01$rest"] \n]
::otkeep::pulse::write_text [file join $here pulse_log_good.log] $good

set lines [split $good \n]
set index [line_index $lines {^last_otkeep_dao21_1_s1_short_c2=}]
::otkeep::pulse::write_text [file join $here pulse_log_missing_measure.log] [join [lreplace $lines $index $index] \n]

set index [line_index $lines {^peak_otkeep_dao21_1_b1_r1c1_full_1=}]
set warning "Warning: singular matrix:  check node xotkeep_dao21_1_b1_r1c1_full_1.n1"
::otkeep::pulse::write_text [file join $here pulse_log_unparsed.log] [join [linsert $lines [expr {$index + 1}] $warning] \n]
