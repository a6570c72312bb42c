package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] magic.tcl]

# Keep every variable inside procs: tests/all.tcl sources this file at
# global level, where a test body's variables would reach its own.
namespace eval ::otkeep::gencell_test {
    namespace import ::tcltest::*

    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable work [file join $root build tests gencell]

    proc run_magic {name body} {
        variable root
        variable work
        return [::otkeep::test::run_magic $root $work $name $body]
    }

    # name, size and modification time to the nanosecond of every file
    proc gds_files {} {
        variable root
        set files [lsort [glob -nocomplain -directory [file join $root build gds] *]]
        if {[llength $files] == 0} {
            return {}
        }
        return [split [exec stat -c {%n %s %y} {*}$files] \n]
    }

    # The record is placed for its width by otkeep::ndevice and then given
    # that width, bypassing the circuit builder's refusal.
    proc clamp {} {
        return [run_magic clamp {
            set foot [otkeep::device_of [otkeep::circuit dand2] foot]
            foreach width {0.36 0.41 0.42} {
                set cell probe_[string map {. _} $width]
                load $cell -silent
                units internal
                snap internal
                drc off
                set device [otkeep::ndevice $foot 1 1.0 $width foot VGND 1 channel]
                dict set device w $width
                if {[catch {otkeep::draw_device $cell $device} message]} {
                    puts "otkeep-test: [list $width $message]"
                } else {
                    puts "otkeep-test: [list $width drawn]"
                }
            }
        }]
    }

    # Answer what Magic printed after the refusal and after an accepted
    # keeper, and whether any file under build/gds changed meanwhile.
    proc refusal {} {
        set before [gds_files]
        set values [run_magic refusal {
            set failed [catch {otkeep::cell dand2 -keeper 0.84/0.50} message]
            puts "otkeep-test: [list refused $failed $message]"
            puts "otkeep-test: [list exists [expr {[cellname list exists otkeep_dand2_1] ne "0"}]]"
            puts "otkeep-test: [list cells [lsearch -all -inline -not -exact [cellname list allcells] (UNNAMED)]]"
            otkeep::cell dand2 -keeper 0.84/0.65
            puts "otkeep-test: [list accepted [expr {[cellname list exists otkeep_dand2_1] ne "0"}]]"
        }]
        lappend values [list gds [expr {[gds_files] eq $before ? "unchanged" : "written"}]]
        return $values
    }

    test gencell-clamp {draw_device catches the gencell drawing 0.42 um for 0.36 and 0.41 um} -body {
        clamp
    } -result {{0.36 {otkeep: the gencell drew foot with w 0.42 for 0.36}} {0.41 {otkeep: the gencell drew foot with w 0.42 for 0.41}} {0.42 drawn}}

    test gencell-refuses-before-drawing {otkeep::cell refuses a 0.50 um keeper before drawing or writing anything} -body {
        refusal
    } -result {{refused 1 {otkeep: keeper length 0.5 um is under 0.65 um, where the ss model of a narrow hvt pfet is not monotonic in L}} {exists 0} {cells {}} {accepted 1} {gds unchanged}}
}

cleanupTests
