package require tcltest
package require sha256
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] magic.tcl]

# Keep every variable inside procs: tests/all.tcl sources this file at
# global level, where a test body's variables would reach its own.
#
# Each case draws in a copy of the tree, so that the views it writes stay
# out of the project's build/gds, lef and cells.
namespace eval ::otkeep::feedback_test {
    namespace import ::tcltest::*

    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable work [file join $root build tests feedback]

    proc run {tree name body {limit 60}} {
        variable work
        return [::otkeep::test::run_magic $tree $work $name $body $limit]
    }

    proc copy {name {patch ""}} {
        variable root
        variable work
        return [::otkeep::test::tree $root [file join $work $name] $patch]
    }

    # files under a folder, relative to it
    proc files {folder} {
        set found {}
        foreach path [exec find $folder -type f] {
            lappend found [string range $path [string length $folder/] end]
        }
        return [lsort $found]
    }

    proc read_text {path} {
        set channel [open $path]
        set text [read $channel]
        close $channel
        return $text
    }

    # Draw dand2_1 with the contact slivers of the planted bug, and answer
    # the error of otkeep::views line by line and the files it left.
    proc sliver {} {
        set tree [copy sliver feedback_sliver.patch]
        set values [run $tree sliver [string map [list @out [file join $tree out]] {
            otkeep::cell dand2
            set failed [catch {otkeep::views otkeep_dand2_1 -out @out} message]
            puts "otkeep-test: [list failed $failed]"
            foreach line [split $message \n] {
                puts "otkeep-test: [list line $line]"
            }
        }]]
        lappend values [list files [files $tree/build] [expr {[file exists $tree/out] ? [files $tree/out] : {}}]]
        return $values
    }

    # Draw dand2_1 with the default keeper, again with it, and then with a
    # 0.42/1.0 keeper in one session, and with the 0.42/1.0 keeper alone in
    # a fresh one.  Each drawing's views and GDS go to a folder of its own.
    proc redraw {} {
        set tree [copy redraw]
        set script {
            foreach {folder keeper} @drawings {
                set name [otkeep::cell dand2 -keeper $keeper]
                otkeep::views $name -out @tree/$folder
                file copy -force @tree/build/gds/$name.gds @tree/$folder/$name.gds
                puts "otkeep-test: [list $folder [feedback count]]"
            }
        }
        set values [run $tree once [string map [list @tree $tree @drawings {{first 0.84/0.65 again 0.84/0.65 other 0.42/1.0}}] $script]]
        lappend values {*}[run $tree fresh [string map [list @tree $tree @drawings {{fresh 0.42/1.0}}] $script]]
        return [list $tree $values]
    }

    # the views of one drawing, GDS without its dates
    proc views_of {tree folder} {
        set name otkeep_dand2_1
        return [list [read_text $tree/$folder/lef/$name.lef] [read_text $tree/$folder/cells/$name.spice] \
            [::otkeep::test::gds_without_dates $tree/$folder/$name.gds]]
    }

    # Draw and write every domino cell with keepers across the sizes that
    # the catalogue's rules allow, and the clock driver, and answer each one
    # that fails.
    proc keepers {} {
        set tree [copy keepers]
        set values [run $tree keepers [string map [list @out [file join $tree out]] {
            set failures {}
            foreach base {dand2 dand4 dor4 dao21 dao22 doa22} {
                foreach keeper {0.42/0.65 0.5/0.65 0.6/0.65 0.7/0.65 0.84/0.65 0.9/0.65 0.98/0.65 1.0/0.65
                        0.42/1.0 0.84/1.0 1.0/1.0 0.6/1.5} {
                    if {[catch {otkeep::views [otkeep::cell $base -keeper $keeper] -out @out} message]} {
                        lappend failures [list $base $keeper [lindex [split $message \n] 0]]
                    }
                }
            }
            if {[catch {otkeep::views [otkeep::cell ckdrv -drive 4] -out @out} message]} {
                lappend failures [list ckdrv 4 [lindex [split $message \n] 0]]
            }
            puts "otkeep-test: [list failures $failures]"
        }] 400]
        return $values
    }

    test feedback-sliver {a contact sliver fails otkeep::views, naming the cell and each entry, and writes nothing} -body {
        set values [sliver]
        set lines [lmap value $values {
            if {[lindex $value 0] ne "line"} continue
            lindex $value 1
        }]
        list [lsearch -inline -index 0 $values failed] [lindex $lines 0] \
            [llength [lsearch -all -regexp [lrange $lines 1 end] {^  CIF error in cell otkeep_dand2_1, layer CONT: no room for contacts in area! \(x [0-9.]+ to [0-9.]+, y [0-9.]+ to [0-9.]+ um\)$}]] \
            [llength $lines] [lsearch -inline -index 0 $values files]
    } -result {{failed 1} {otkeep: Magic reported 2 feedback entries for otkeep_dand2_1, so no view of it was written:} 2 3 {files {} {}}}

    test feedback-redraw {dand2_1 draws again in one session, and its views equal a fresh session's} -body {
        lassign [redraw] tree values
        list $values \
            [expr {[views_of $tree first] eq [views_of $tree again]}] \
            [expr {[views_of $tree other] eq [views_of $tree fresh]}] \
            [lmap part [views_of $tree first] other [views_of $tree other] {expr {$part ne $other}}]
    } -result {{{first 0} {again 0} {other 0} {fresh 0}} 1 1 {1 1 1}}

    test feedback-keepers {every domino cell writes with no feedback across the keeper sizes, and so does ckdrv_4} -body {
        keepers
    } -result {{failures {}}}

    # views against the committed ones

    # Answers the digests of tests/cases/gds_digests.txt, or of the text
    # given, as a dict by cell.
    proc read_digests {{text ""}} {
        variable root
        if {$text eq ""} {
            set text [read_text [file join $root tests cases gds_digests.txt]]
        }
        set digests [dict create]
        foreach line [split $text \n] {
            if {$line eq "" || [string index $line 0] eq "#"} continue
            if {![regexp {^(otkeep_[a-z0-9_]+) ([0-9a-f]{64})$} $line -> name digest]} {
                error "gds_digests: unparsed line: $line"
            }
            dict set digests $name $digest
        }
        if {[dict size $digests] == 0} {
            error "gds_digests: no cell"
        }
        return $digests
    }

    # Answers each cell whose GDS digest, LEF or schematic differs from
    # the committed one, with the views that differ.
    proc changed_views {tree digests} {
        variable root
        set changed {}
        dict for {name digest} $digests {
            set differ {}
            set gds [file join $tree build gds $name.gds]
            if {![file exists $gds] || [sha2::sha256 -hex [::otkeep::test::gds_without_dates $gds]] ne $digest} {
                lappend differ gds
            }
            foreach {view path} [list lef lef/$name.lef schematic cells/$name.spice] {
                set drawn [file join $tree out $path]
                if {![file exists $drawn] || [read_text $drawn] ne [read_text [file join $root $path]]} {
                    lappend differ $view
                }
            }
            if {[llength $differ] > 0} {
                lappend changed [list $name $differ]
            }
        }
        return $changed
    }

    # Draws every cell of the digests in a copy of the tree, and answers
    # the failures and the cells whose views changed.
    proc unchanged {} {
        set tree [copy unchanged]
        set digests [read_digests]
        set values [run $tree unchanged [string map [list @out [file join $tree out] @cells [list [dict keys $digests]]] {
            set failures {}
            foreach name @cells {
                regexp {^otkeep_(.*)_([0-9]+)$} $name -> base drive
                if {[catch {otkeep::views [otkeep::cell $base -drive $drive] -out @out} message]} {
                    lappend failures [list $name [lindex [split $message \n] 0]]
                }
            }
            puts "otkeep-test: [list failures $failures]"
        }] 300]
        return [list {*}$values [list changed [changed_views $tree $digests]]]
    }

    test feedback-unchanged {every drawn cell gives the GDS, LEF and schematic that were committed} -body {
        unchanged
    } -result {{failures {}} {changed {}}}

    test feedback-changed-digest {a digest that differs from the drawn GDS names that cell, and a missing GDS too} -body {
        set digests [read_digests]
        set name [lindex [dict keys $digests] 0]
        set other [dict create $name [string repeat 0 64] otkeep_nokit_1 [string repeat 0 64]]
        lsort [changed_views [file join $::otkeep::feedback_test::work unchanged] $other]
    } -result {{otkeep_dand2_1 gds} {otkeep_nokit_1 {gds lef schematic}}}

    test feedback-digests-garbled {a garbled digest line fails, and so does a file with no cell} -body {
        list [catch {read_digests "otkeep_dand2_1 07edec"} message] $message [catch {read_digests "# only a comment"} message] $message
    } -result {1 {gds_digests: unparsed line: otkeep_dand2_1 07edec} 1 {gds_digests: no cell}}

    # a pull-down of three parallel pairs in series, which no catalogue
    # entry has
    test feedback-fourth-trunk {a pull-down that needs a fourth trunk is refused with one line before any cell is drawn} -body {
        set tree [copy fourth]
        run $tree fourth {
            dict set otkeep::catalogue doa222 {
                kind domino group second nearest o22a_1
                function {CLK & (A1 | A2) & (B1 | B2) & (C1 | C2)} pulldown {(A1 | A2) & (B1 | B2) & (C1 | C2)}
                inputs {A1 A2 B1 B2 C1 C2}
                drives {1 {pulldown 0.65 foot 0.65 precharge 0.42 keeper {single 0.84 0.65} inverter {1.0 0.42} fingers 1}}
            }
            set failed [catch {otkeep::cell doa222} message]
            puts "otkeep-test: [list $failed [llength [split $message \n]] $message]"
            puts "otkeep-test: [list exists [cellname list exists otkeep_doa222_1]]"
        }
    } -result {{1 1 {otkeep: otkeep_doa222_1 needs a fourth trunk to join nets foot, dyn, n1, n2, and the domino template draws three}} {exists 0}}

    # dates, on the GDS that feedback-redraw wrote: the library's begin at
    # byte 6 and the structure's at byte 72 each carry 24 bytes of dates

    proc dated {name edit} {
        variable work
        set source [file join $work redraw first otkeep_dand2_1.gds]
        set channel [open $source rb]
        set data [read $channel]
        close $channel
        set data [{*}$edit $data]
        set path [file join $work $name.gds]
        set channel [open $path wb]
        puts -nonewline $channel $data
        close $channel
        return [expr {[::otkeep::test::gds_without_dates $path] eq [::otkeep::test::gds_without_dates $source]}]
    }

    proc other_byte {offset data} {
        binary scan $data @${offset}cu byte
        return [string replace $data $offset $offset [binary format c [expr {($byte + 1) % 256}]]]
    }

    proc cut {count data} {
        return [string range $data 0 end-$count]
    }

    test feedback-gds-dates {GDS that differs only in a date compares equal, one in a shape's byte does not} -body {
        set size [file size [file join $::otkeep::feedback_test::work redraw first otkeep_dand2_1.gds]]
        list [dated library {other_byte 16}] [dated structure {other_byte 80}] [dated shape [list other_byte [expr {$size - 20}]]]
    } -result {1 1 0}

    test feedback-gds-cut {a GDS cut in a record header or in a record's data fails} -body {
        list [catch {dated header {cut 2}} message] [string match {*cut short at byte *} $message] \
            [catch {dated data {cut 30}} message] [string match {*runs past the end} $message]
    } -result {1 1 1 1}
}

cleanupTests
