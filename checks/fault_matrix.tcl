namespace eval ::otkeep::faults {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # the clean design and the three planted faults of the margin tests
    variable variants {
        clean {}
        keeper_removed tests/faults/keeper_removed.patch
        keeper_halved tests/faults/keeper_halved.patch
        foot_removed tests/faults/foot_removed.patch
    }

    # each margin test with the prefix of its rows
    variable tests {
        keeper_hold {droop of dyn, %}
        keeper_contention {contention ratio}
        charge_sharing {charge-sharing peak of X, %}
    }

    # the hand check of the no-keeper droop, with the current that charges
    # dyn for its capacitance and the swing it is measured over
    variable hand_cell otkeep_dor8_2
    variable hand_corner ff_125
    variable hand_current 1e-6
    variable hand_swing 0.1
    variable hand_band {0.5 2.0}

    proc fail {message} {
        error "faults: $message"
    }
}

source [file join $::otkeep::faults::root benches margins_post.tcl]
source [file join $::otkeep::faults::root char models.tcl]

namespace eval ::otkeep::faults {
    source [file join $root common text_files.tcl]
    source [file join $root common liberty_reader.tcl]
    source [file join $root common rst.tcl]
    source [file join $root common toml_reader.tcl]
    source [file join $root common commit.tcl]
    source [file join $root common options.tcl]
}

# limits

# Answers each [[spec]] row of the margin tests with its figure's limit and
# corners, and the names of all corners.
proc ::otkeep::faults::limits {path} {
    variable tests
    set entries [read_toml $path]
    set corners [lmap values [toml_array $entries corner] {dict get $values name}]
    set rows [dict create]
    foreach values [toml_array $entries spec] {
        set name [dict get $values name]
        set test [lsearch -inline -exact [dict keys $tests] [regsub {_[a-z0-9]+_[0-9]+$} $name ""]]
        if {$test eq ""} continue
        if {![dict exists $values max]} {
            fail "$path: row $name has no max"
        }
        set where $corners
        if {[dict exists $values corners]} {
            set where [dict get $values corners]
        }
        dict set rows $name [dict create test $test max [dict get $values max] corners $where]
    }
    if {[dict size $rows] == 0} {
        fail "$path has no row of the margin tests"
    }
    return [dict create rows $rows corners $corners]
}

# figures

# Answers a row's figure at its worst corner, the greatest, with that
# corner, whether it fails its limit at any of its corners, and the corners
# where it is negative.  A negative figure fails, as signoff fails a lone
# max met only by being negative.
proc ::otkeep::faults::judge {values row limit} {
    set worst ""
    foreach corner [dict get $limit corners] {
        if {![dict exists $values $row $corner]} {
            fail "row $row has no value at $corner"
        }
        set value [dict get $values $row $corner]
        if {$worst eq "" || $value > [lindex $worst 0]} {
            set worst [list $value $corner]
        }
    }
    set failing 0
    set negative {}
    foreach corner [dict get $limit corners] {
        set value [dict get $values $row $corner]
        if {$value > [dict get $limit max] || $value < 0} {
            set failing 1
        }
        if {$value < 0} {
            lappend negative $corner
        }
    }
    return [list {*}$worst $failing $negative]
}

# One entry of the matrix.  A figure that fails only by being negative at
# a corner other than the worst one would read as a catch at the worst
# corner, so the entry names the corners where it is negative.
proc ::otkeep::faults::verdict {variant judged} {
    lassign $judged value corner failing negative
    if {$variant eq "clean"} {
        set words [expr {$failing ? "fails" : "passes"}]
    } else {
        set words [expr {$failing ? "caught" : "not caught"}]
    }
    if {[llength $negative] > 0} {
        append words ", negative at [join $negative {, }]"
    }
    return "[format %.4g $value] at $corner, $words"
}

# runs
#
# signoff runs the bench on the clean design at every corner, and each
# [[fault]] entry runs it on a patched copy at the corners of its row.
# The charge-sharing rows take every corner, so the entries of one patch
# cover them all, and the matrix reads those logs rather than simulating
# the same trees again.

proc ::otkeep::faults::signoff_folder {{folder ""}} {
    variable root
    if {$folder eq ""} {
        set folder [file join $root build signoff otkeep]
    }
    set path [file join $folder report.json]
    if {![file exists $path]} {
        fail "$path is missing; run signoff run signoff/otkeep.toml first"
    }
    set text [read_text $path]
    if {![regexp {"not_run"\s*:\s*\[([^\]]*)\]} $text -> skipped]} {
        fail "$path has no list of checks not run"
    }
    foreach check {spec faults} {
        if {[string match "*\"$check\"*" $skipped]} {
            fail "the signoff run of $path did not run $check; run the whole signoff run signoff/otkeep.toml first"
        }
    }
    return $folder
}

proc ::otkeep::faults::run {folder log args} {
    if {[catch {exec {*}$args >& $log} message]} {
        fail "'[join $args]' in $folder failed; see $log"
    }
}

# Answers each corner's bench folder of one design.
proc ::otkeep::faults::bench_folders {folder variant patch names corners} {
    set found [dict create]
    foreach corner $corners {
        if {$variant eq "clean"} {
            set candidates [list [file join $folder spec margins $corner]]
        } else {
            set candidates [lmap name $names {file join $folder faults $name run spec margins $corner}]
        }
        foreach candidate $candidates {
            if {[file exists [file join $candidate run.log]]} {
                dict set found $corner $candidate
                break
            }
        }
        if {![dict exists $found $corner]} {
            fail "no signoff run of $variant ([expr {$patch eq {} ? {the clean design} : $patch}]) holds the margins bench at $corner under $folder"
        }
    }
    return $found
}

# Answers every corner's figure of each test and cell from the logs of the
# bench and of its post script, including corners where no row judges it.
proc ::otkeep::faults::corner_figures {folders corners cells} {
    variable tests
    set figures [dict create]
    foreach corner $corners {
        set run [dict get $folders $corner]
        set text "[read_text [file join $run run.log]]\n[read_text [file join $run post.log]]"
        foreach cell $cells {
            set short [string range $cell [string length otkeep_] end]
            set names [list droop_pct_$short contention_ratio_$short glitch_pct_$short]
            set found [::otkeep::margins_post::measures $text $run $names]
            foreach test [dict keys $tests] name $names {
                dict set figures ${test}_$short $corner [dict get $found $name]
            }
        }
    }
    return $figures
}

# hand check

# Answers the cell's subcircuit from a netlist with dyn added as its last
# port, under the name CELL_dyn.
proc ::otkeep::faults::with_dyn {text cell path} {
    if {![regexp -nocase "(?:^|\n)(\\.subckt\\s+$cell\\s\[^\n\]*(?:\n\\+\[^\n\]*)*)(.*?\n\\.ends\[^\n\]*)" $text -> header body]} {
        fail "$path has no subcircuit $cell"
    }
    if {![regexp -line {^\s*\S+ .*\mdyn\M} $body]} {
        fail "$path: $cell has no net dyn"
    }
    set header [regsub -nocase "^\\.subckt\\s+$cell\\M" [string map {"\n+" ""} $header] ".subckt ${cell}_dyn"]
    return "$header dyn$body\n"
}

# The off-state current into the pull-down, the inverter and the precharge
# device, from DC points with dyn held at each of the levels, and the
# capacitance of dyn, from the time that a current takes to pull it from
# VDD down by the swing, all with CLK high and the data inputs low.
proc ::otkeep::faults::hand_deck {cell ports conditions levels} {
    variable hand_current
    variable hand_swing
    set vdd [dict get $conditions vdd]
    set names {}
    for {set index 0} {$index < [llength $levels]} {incr index} {
        lappend names held_$index
    }
    set instances {}
    foreach name [concat $names pulled] {
        set connections {}
        foreach port $ports {
            switch -- $port {
                CLK - VPWR - VPB { lappend connections vpwr }
                VGND - VNB { lappend connections 0 }
                X { lappend connections x_$name }
                dyn { lappend connections dyn_$name }
                default { lappend connections 0 }
            }
        }
        lappend instances "x$name $connections ${cell}_dyn" "c$name x_$name 0 0.5f"
    }
    set sources {}
    set prints {}
    foreach name $names level $levels {
        lappend sources "v$name dyn_$name 0 $level"
        lappend prints "let leakage_$name = -i(v$name)" "print leakage_$name"
    }
    set low [expr {$vdd * (1.0 - $hand_swing)}]
    return [join [list "* hand check of the no-keeper droop of $cell" \
        {*}[::char::models_section [dict get $conditions process]] ".include cell.spice" \
        ".temp [dict get $conditions temp]" ".option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15" \
        "vpwr vpwr 0 $vdd" {*}$instances {*}$sources \
        "ipulled dyn_pulled 0 $hand_current" ".ic v(dyn_pulled)=$vdd" \
        ".control" "op" {*}$prints \
        "tran 1p 10n" "meas tran t_start when v(dyn_pulled)=[expr {$vdd * 0.999}] fall=1" \
        "meas tran t_end when v(dyn_pulled)=$low fall=1" ".endc" ".end"] \n]\n
}

# Answers the time that leakage takes to pull dyn from the first level to
# the last, the integral of C dV / I(V) with 1 / I taken as a straight line
# over each step.
proc ::otkeep::faults::fall_time {levels currents capacitance} {
    if {[llength $levels] < 2 || [llength $levels] != [llength $currents]} {
        fail "the hand check needs two levels or more, each with its current"
    }
    set time 0.0
    foreach high [lrange $levels 0 end-1] low [lrange $levels 1 end] \
            upper [lrange $currents 0 end-1] lower [lrange $currents 1 end] {
        if {$upper <= 0 || $lower <= 0} {
            fail "a leakage current of $upper or $lower A does not pull dyn down"
        }
        set time [expr {$time + $capacitance * ($high - $low) * (1.0 / $upper + 1.0 / $lower) / 2.0}]
    }
    return $time
}

proc ::otkeep::faults::hand_check {run} {
    variable root
    variable hand_cell
    variable hand_corner
    variable hand_current
    variable hand_swing
    variable hand_band
    set short [string range $hand_cell [string length otkeep_] end]
    set netlist [read_text [file join $run cells.spice]]
    set text [with_dyn $netlist $hand_cell [file join $run cells.spice]]
    regexp -nocase {^\.subckt\s+\S+\s+([^\n]*)} $text -> ports
    set folder [file join $root build faults hand]
    file delete -force $folder
    file mkdir $folder
    write_text [file join $folder cell.spice] $text
    write_text [file join $folder .spiceinit] "set num_threads=1\nset ngbehavior=hsa\n"

    set log [file join $run run.log]
    set bench [::otkeep::margins_post::measures [read_text $log] $log [list dyn_start_$short dyn_end_$short]]
    set start [dict get $bench dyn_start_$short]
    set end [dict get $bench dyn_end_$short]

    set conditions [corner_of [file join $root signoff otkeep.limits.toml] $hand_corner]
    set levels {}
    for {set index 0} {$index <= 8} {incr index} {
        lappend levels [format %.6f [expr {$start + ($end - $start) * $index / 8.0}]]
    }
    write_text [file join $folder hand.sp] [hand_deck $hand_cell $ports $conditions $levels]
    cd $folder
    run $folder [file join $folder hand.log] ngspice -b hand.sp
    cd $root
    set names {t_start t_end}
    for {set index 0} {$index <= 8} {incr index} {
        lappend names leakage_held_$index
    }
    set measures [::otkeep::margins_post::measures [read_text [file join $folder hand.log]] [file join $folder hand.log] $names]
    set currents [lmap index {0 1 2 3 4 5 6 7 8} {dict get $measures leakage_held_$index}]

    set vdd [dict get $conditions vdd]
    set capacitance [expr {$hand_current * ([dict get $measures t_end] - [dict get $measures t_start]) / ($vdd * ($hand_swing - 0.001))}]
    set time [fall_time $levels $currents $capacitance]
    set fall [expr {$start - $end}]
    set ratio [expr {$time / 1e-6}]
    lassign $hand_band low high
    return [dict create levels $levels currents $currents capacitance $capacitance time $time \
        start $start end $end fall $fall ratio $ratio vdd $vdd pass [expr {$ratio >= $low && $ratio <= $high}]]
}

proc ::otkeep::faults::corner_of {path name} {
    foreach values [toml_array [read_toml $path] corner] {
        if {[dict get $values name] eq $name} {
            return [dict create process [dict get $values process] vdd [dict get $values vdd] temp [dict get $values temp]]
        }
    }
    fail "$path has no \[\[corner\]\] named $name"
}

# report

proc ::otkeep::faults::cell_names {path} {
    set names {}
    foreach values [toml_array [read_toml $path] cell] {
        if {[dict exists $values precharge]} {
            lappend names [dict get $values name]
        }
    }
    if {[llength $names] == 0} {
        fail "$path lists no domino cell"
    }
    return $names
}

# Answers the cells whose only charge-sharing vector leaves every input
# low, those without an internal node between dyn and the foot.
proc ::otkeep::faults::flat {cells} {
    set found {}
    foreach cell $cells {
        set stacks [dict get [::otkeep::margins::vectors $cell] stacks]
        if {[llength $stacks] == 1 && [lsort -unique [dict values [lindex $stacks 0]]] eq "0"} {
            lappend found $cell
        }
    }
    return $found
}

proc ::otkeep::faults::sentence_list {words} {
    if {[llength $words] < 2} {
        return [join $words]
    }
    return "[join [lrange $words 0 end-1] {, }] and [lindex $words end]"
}

# the [[fault]] entries of the configuration, by patch and row
# the [[fault]] entries of one patch, in the order of the file
proc ::otkeep::faults::fault_names {path patch} {
    set names {}
    foreach values [toml_array [read_toml $path] fault] {
        if {[dict get $values patch] eq $patch} {
            lappend names [dict get $values name]
        }
    }
    return $names
}

proc ::otkeep::faults::entries {path} {
    variable tests
    set found [dict create]
    foreach values [toml_array [read_toml $path] fault] {
        if {![regexp {^spec:(.+)$} [dict get $values fails] -> row]} continue
        if {![regexp {^(.+)_[a-z0-9]+_[0-9]+$} $row -> test] || ![dict exists $tests $test]} continue
        dict set found [file rootname [file tail [dict get $values patch]]] $row [dict get $values name]
    }
    return $found
}

proc ::otkeep::faults::report {figures limits cells entries hand commit} {
    variable tests
    variable variants
    variable hand_cell
    variable hand_corner
    variable hand_current
    variable hand_swing
    variable hand_band
    set corners [dict get $limits corners]
    set rows [dict get $limits rows]
    set lines [list ".. generated by make faults (tclsh checks/fault_matrix.tcl) at commit $commit; do not edit" "" \
        "Margin tests" "============" ""]
    lappend lines {*}[split [string trim {
benches/margins.sp runs the three margin tests of the specification on
every drawn domino cell at one corner, in one ngspice transient. signoff
runs it at each corner on the extracted netlists as the bench margins, and
benches/margins_post.tcl turns its measures into the figures of the rows.
tclsh benches/margins.tcl generates the deck from the catalogue.

Setup
-----

Keeper hold starts from a DC point with CLK and every data input high, so
that dyn and every internal node it can reach are discharged. CLK and the
inputs fall together at 1 ns, and CLK rises again at 6 ns after a full
precharge. The figure is the largest fall of dyn below VDD in the next
microsecond with every input low, in % of VDD. The rise of CLK lifts dyn
above VDD, and a cell without a keeper may stay there, so its droop can be
zero.

Keeper contention follows the characteriser's CLK rise arc. The data
inputs rise at 1 ns and stay high for 10 ns of precharge, the inputs off
the path fall, and CLK rises 0.3 ns later as a straight ramp whose 20 to
80% time is the slowest table slew, 1.5 ns. Each single enabling path has
its own instance, and X carries the lightest load of the cell's table. The
figure is the slowest path's delay from 50% of CLK to 50% of X over the
Liberty's cell_rise at the same slew and load, read from
lib/otkeep__<corner>.lib at full precision.

Charge sharing starts like keeper hold. One ns after CLK rises, the inputs
of one largest vector that leaves the pull-down off rise with the fastest
table slew. Each such vector opens the top of a stack above an input that
stays low, and has its own instance. The figure is the highest v(X) from
that rise to the end of the transient, over every vector of the cell, in %
of VDD.
    }] \n]
    set flat [flat $cells]
    if {[llength $flat] == 1} {
        lappend lines "[lindex $flat 0] has no internal node between dyn and the foot, so its only vector leaves every input low."
    } elseif {[llength $flat] > 1} {
        lappend lines "[sentence_list $flat] have no internal node between dyn and the foot, so their only vector leaves every input low."
    }
    lappend lines ""

    # clean figures
    lappend lines "Figures" "-------" "" "The clean design gives these figures at every corner. A row is judged only at the corners of its limit." ""
    foreach {test words} $tests {
        set header [list cell {*}$corners limit]
        set body {}
        foreach cell $cells {
            set short [string range $cell [string length otkeep_] end]
            set row ${test}_$short
            set limit [dict get $rows $row]
            set entry [list $cell]
            foreach corner $corners {
                lappend entry [format %.4g [dict get $figures clean $row $corner]]
            }
            lappend entry "at most [dict get $limit max] at [join [dict get $limit corners] {, }]"
            lappend body $entry
        }
        lappend lines "$test, $words" "" {*}[table $header $body]
    }

    # fault matrix
    lappend lines "Planted faults" "--------------" ""
    lappend lines {*}[split [string trim {
Each fault is a patch in tests/faults that begins with the words
"deliberate test bug". keeper_removed erases the channel of each keeper
device and drops the keeper from the schematic, keeper_halved halves the
keeper's width at the same length, and foot_removed fills the channel of every
foot finger with n diffusion and ties the pull-down's bottom to VGND. All
three act on every domino cell, the drive-2 cells included. Each entry
gives the figure at the row's worst corner with that corner, and whether
the row fails, which catches the fault. A negative figure fails, as it
fails in signoff, and its entry names the corners where it is negative. The
matrix is a score. The
[[fault]] entries of signoff/otkeep.toml, named in the last column, are
the nine that signoff runs.
    }] \n]
    lappend lines ""
    foreach cell $cells {
        set short [string range $cell [string length otkeep_] end]
        set body {}
        foreach {variant patch} $variants {
            set entry [list $variant]
            foreach {test words} $tests {
                set row ${test}_$short
                lappend entry [verdict $variant [judge [dict get $figures $variant] $row [dict get $rows $row]]]
            }
            set named {}
            if {[dict exists $entries $variant]} {
                dict for {row name} [dict get $entries $variant] {
                    if {[string match *_$short $row]} {
                        lappend named $name
                    }
                }
            }
            lappend entry [expr {[llength $named] ? [join $named ", "] : "none"}]
            lappend body $entry
        }
        lappend lines $cell "" {*}[table [list design {*}[dict keys $tests] "signoff entry"] $body]
    }

    # hand check
    lassign $hand_band low high
    lappend lines "Hand check" "----------" ""
    lappend lines {*}[split [format [string trim {
The no-keeper droop of %1$s at %2$s is compared once with a hand
calculation, t = C dV / I summed over the fall of dyn. The rise of CLK
lifts dyn above VDD, and the off-state current grows steeply above VDD,
so the calculation follows dyn from the level where the bench's hold
starts to the level where it ends, in eight steps with 1 / I taken as a
straight line over each. I is the current that a DC point draws from dyn
held at each level, with CLK high and the data inputs low, in the
keeper_removed netlist that the bench ran. C is the capacitance of dyn
in the same netlist, from the time that %3$g uA takes to pull dyn from
99.9%% to %4$g%% of VDD. The calculated time must lie within %5$g and %6$g
times the bench's microsecond, which a factor of 2 in I or C leaves.
    }] $hand_cell $hand_corner [expr {$hand_current * 1e6}] [expr {100 * (1 - $hand_swing)}] $low $high] \n]
    lappend lines ""
    set body {}
    foreach level [dict get $hand levels] current [dict get $hand currents] {
        lappend body [list [format "%.4f V" $level] [format "%.4g pA" [expr {$current * 1e12}]]]
    }
    lappend lines {*}[table {"dyn held at" "off-state current"} $body]
    lappend lines {*}[table {quantity value} [list \
        [list "capacitance of dyn, C" [format "%.4g fF" [expr {[dict get $hand capacitance] * 1e15}]]] \
        [list "bench fall of dyn over 1 us" [format "%.4g mV" [expr {[dict get $hand fall] * 1e3}]]] \
        [list "bench droop below VDD" [format "%.4g %%" [dict get $figures keeper_removed keeper_hold_[string range $hand_cell 7 end] $hand_corner]]] \
        [list "calculated time for that fall" [format "%.4g us" [expr {[dict get $hand time] * 1e6}]]] \
        [list "calculated time over 1 us" [format "%.4f" [dict get $hand ratio]]]]]
    lappend lines [expr {[dict get $hand pass] ? "The check passes." : "The check fails."}] ""

    lappend lines "Runs" "----" "" \
        "``make faults`` at commit $commit read every figure above from the bench logs of the last \`\`signoff run signoff/otkeep.toml\`\`, the clean design from its margins bench and each planted fault from the runs of its \[\[fault\]\] entries, which together cover every corner. It ran the DC points and the current pull of the hand check itself."
    return [join $lines \n]\n
}

proc ::otkeep::faults::usage {} {
    fail "usage: tclsh checks/fault_matrix.tcl ?--out FILE?"
}

proc ::otkeep::faults::main {arguments} {
    variable root
    variable variants
    set out [file normalize [dict get [read_options $arguments [dict create --out [file join $root doc margins.rst]]] --out]]
    set commit [commit $root]
    set limits [limits [file join $root signoff otkeep.limits.toml]]
    set cells [cell_names [file join $root signoff otkeep.toml]]
    set entries [entries [file join $root signoff otkeep.toml]]
    set folder [signoff_folder]
    set figures [dict create]
    set runs [dict create]
    foreach {variant patch} $variants {
        set names [fault_names [file join $root signoff otkeep.toml] $patch]
        dict set runs $variant [bench_folders $folder $variant $patch $names [dict get $limits corners]]
        dict set figures $variant [corner_figures [dict get $runs $variant] [dict get $limits corners] $cells]
    }
    set hand [hand_check [dict get $runs keeper_removed $::otkeep::faults::hand_corner]]
    write_text $out [report $figures $limits $cells $entries $hand $commit]
    puts "wrote $out"
    if {![dict get $hand pass]} {
        fail "the hand check of the no-keeper droop fails: the calculated time is [format %.4f [dict get $hand ratio]] of the bench's microsecond"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::otkeep::faults::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
