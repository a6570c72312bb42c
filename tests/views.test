package require tcltest
namespace import tcltest::*

# Keep every variable inside procs: tests/all.tcl sources this file at
# global level, where a test body's variables would reach its own.
namespace eval ::otkeep::views_test {
    namespace import ::tcltest::*

    variable root [file dirname [file dirname [file normalize [info script]]]]
    uplevel #0 [list source [file join $root tcl views.tcl]]

    proc case {name} {
        variable root
        set channel [open [file join $root tests cases $name]]
        set text [read $channel]
        close $channel
        return $text
    }

    proc cuts {name rects} {
        if {[catch {::otkeep::lef_cuts [case $name] otkeep_case_1 $rects} result]} {
            return "fail: $result"
        }
        return [lrange [split $result \n] 9 end]
    }

    test views-cuts-into-obs {the cuts join the last layer of an existing OBS} -body {
        cuts lef_with_obs.lef {{1.895 0.570 2.065 0.740} {0.145 -0.085 0.315 0.085}}
    } -result {{  OBS} {      LAYER li1 ;} {        RECT 0.195 0.255 0.365 0.865 ;} {      LAYER mcon ;} {        RECT 0.145 -0.085 0.315 0.085 ;} {        RECT 1.895 0.570 2.065 0.740 ;} {  END} {END otkeep_case_1} {END LIBRARY} {}}

    test views-cuts-new-obs {a LEF without OBS gets one holding the cuts} -body {
        cuts lef_without_obs.lef {{1.895 0.570 2.065 0.740}}
    } -result {{  OBS} {      LAYER mcon ;} {        RECT 1.895 0.570 2.065 0.740 ;} {  END} {END otkeep_case_1} {END LIBRARY} {}}

    test views-cuts-once {a cut listed twice is written once} -body {
        llength [lsearch -all [cuts lef_without_obs.lef {{1.0 1.0 1.17 1.17} {1.0 1.0 1.17 1.17}}] *RECT*]
    } -result 1

    test views-cuts-no-end {a LEF without the cell's END line fails} -body {
        cuts lef_no_end.lef {{1.895 0.570 2.065 0.740}}
    } -result {fail: otkeep: the LEF of otkeep_case_1 has no line 'END otkeep_case_1'}

    test views-cuts-none {a cell without cuts keeps its LEF} -body {
        expr {[::otkeep::lef_cuts [case lef_without_obs.lef] otkeep_case_1 {}] eq [case lef_without_obs.lef]}
    } -result 1

    # feedback that Magic's feedback save writes, in internal units of 5 nm

    proc entries {name} {
        if {[catch {::otkeep::parse_feedback [case $name]} result]} {
            return "fail: $result"
        }
        return $result
    }

    test views-feedback-two {each entry is read with its text and its area in um} -body {
        entries feedback_two.tcl
    } -result {{CIF error in cell otkeep_dand2_1, layer CONT: no room for contacts in area! (x 2.725 to 2.895, y 2.265 to 2.385 um)} {CIF error in cell otkeep_dand2_1, layer CONT: no room for contacts in area! (x 2.650 to 2.820, y 1.545 to 1.585 um)}}

    test views-feedback-garbled {an area with a missing coordinate fails} -body {
        entries feedback_garbled.tcl
    } -result {fail: otkeep: unparsed line in Magic's feedback: box 530 309 564}

    test views-feedback-no-entry {an area with no entry after it fails} -body {
        entries feedback_no_entry.tcl
    } -result {fail: otkeep: Magic's feedback ends with an area that has no entry}
}

cleanupTests
