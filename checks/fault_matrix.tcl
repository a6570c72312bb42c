namespace eval ::otkeep::faults {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # the clean design and the three planted faults of the margin tests
    variable variants {
        clean {}
        keeper_removed tests/faults/keeper_removed.patch
        keeper_halved tests/faults/keeper_halved.patch
        foot_removed tests/faults/foot_removed.patch
    }

    # each margin test with the prefix of its rows, the words of its table
    # and the bench's figure
    variable tests {
        keeper_hold {droop of dyn, %}
        precharge {dyn as CLK starts to rise, %}
        keeper_contention {contention ratio}
        charge_sharing {charge-sharing peak of X, %}
    }
    variable figure_names {
        keeper_hold droop_pct
        precharge precharge_pct
        keeper_contention contention_ratio
        charge_sharing glitch_pct
    }

    # the hand check of the no-keeper droop, with the current that charges
    # dyn for its capacitance and the swing it is measured over
    variable hand_cell otkeep_dor8_2
    variable hand_corner ff_125
    variable hand_current 1e-6
    variable hand_swing 0.1
    variable hand_band {0.5 2.0}

    # the noise hold under three histories
    variable noise_cell otkeep_dor8_2
    variable noise_corner ff_125

    proc fail {message} {
        error "faults: $message"
    }
}

source [file join $::otkeep::faults::root benches margins_post.tcl]
source [file join $::otkeep::faults::root benches noise.tcl]
source [file join $::otkeep::faults::root char models.tcl]

namespace eval ::otkeep::faults {
    source [file join $root common text_files.tcl]
    source [file join $root common liberty_reader.tcl]
    source [file join $root common rst.tcl]
    source [file join $root common toml_reader.tcl]
    source [file join $root common commit.tcl]
    source [file join $root common options.tcl]
    source [file join $root common sessions.tcl]
}

# limits

# Answers each [[spec]] row of the margin tests with its figure's limits
# and corners, and the names of all corners, from the limits file and the
# files that add the library's own rows.
proc ::otkeep::faults::limits {path args} {
    variable tests
    set corners [lmap values [toml_array [read_toml $path] corner] {dict get $values name}]
    set rows [dict create]
    foreach file [concat [list $path] $args] {
        foreach values [toml_array [read_toml $file] spec] {
            set name [dict get $values name]
            set test [lsearch -inline -exact [dict keys $tests] [regsub {_[a-z0-9]+_[0-9]+$} $name ""]]
            if {$test eq ""} continue
            if {![dict exists $values max] && ![dict exists $values min]} {
                fail "$file: row $name has no max or min"
            }
            set where $corners
            if {[dict exists $values corners]} {
                set where [dict get $values corners]
            }
            set limit [dict create test $test corners $where]
            foreach key {max min} {
                if {[dict exists $values $key]} {
                    dict set limit $key [dict get $values $key]
                }
            }
            dict set rows $name $limit
        }
    }
    if {[dict size $rows] == 0} {
        fail "$path has no row of the margin tests"
    }
    return [dict create rows $rows corners $corners]
}

# figures

# Answers a row's figure at its worst corner, the greatest under a max
# and the least under a lone min, with that corner, whether it fails its
# limit at any of its corners, and the corners where it is negative.  A
# negative figure fails a lone max, as signoff fails a max met only by
# being negative.
proc ::otkeep::faults::judge {values row limit} {
    set least [expr {![dict exists $limit max]}]
    set worst ""
    foreach corner [dict get $limit corners] {
        if {![dict exists $values $row $corner]} {
            fail "row $row has no value at $corner"
        }
        set value [dict get $values $row $corner]
        if {$value eq "unmeasured"} {
            if {[lindex $worst 0] ne "unmeasured"} {
                set worst [list $value $corner]
            }
            continue
        }
        if {![string is double -strict $value]} {
            fail "row $row has '$value' at $corner, not a number"
        }
        if {$worst eq "" || ([lindex $worst 0] ne "unmeasured" && ($least ? $value < [lindex $worst 0] : $value > [lindex $worst 0]))} {
            set worst [list $value $corner]
        }
    }
    set failing 0
    set negative {}
    foreach corner [dict get $limit corners] {
        set value [dict get $values $row $corner]
        if {$value eq "unmeasured"} {
            set failing 1
            continue
        }
        if {[dict exists $limit max] && $value > [dict get $limit max]} {
            set failing 1
        }
        if {[dict exists $limit min] && $value < [dict get $limit min]} {
            set failing 1
        }
        if {!$least && ![dict exists $limit min] && $value < 0} {
            set failing 1
            lappend negative $corner
        }
    }
    return [list {*}$worst $failing $negative]
}

# One entry of the matrix.  A figure that fails only by being negative at
# a corner other than the worst one would read as a catch at the worst
# corner, so the entry names the corners where it is negative.
#
# A keeper-hold entry of a design that fails the precharge row of the cell
# says so, since its droop counts from VDD and holds the incomplete
# precharge as well.
proc ::otkeep::faults::verdict {variant judged {precharge 0}} {
    lassign $judged value corner failing negative
    if {$variant eq "clean"} {
        set words [expr {$failing ? "fails" : "passes"}]
    } else {
        set words [expr {$failing ? "caught" : "not caught"}]
    }
    if {[llength $negative] > 0} {
        append words ", negative at [join $negative {, }]"
    }
    if {$precharge} {
        append words [expr {$failing ? ", and the precharge row fails" : ", only the precharge row fails"}]
    }
    return "[figure_text $value] at $corner, $words"
}

# A figure as the report prints it, "no value" where its measure failed.
proc ::otkeep::faults::figure_text {value} {
    if {$value eq "unmeasured"} {
        return "no value"
    }
    return [format %.4g $value]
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
proc ::otkeep::faults::bench_folders {folder variant patch names corners {bench margins}} {
    set found [dict create]
    foreach corner $corners {
        if {$variant eq "clean"} {
            set candidates [list [file join $folder spec $bench $corner]]
        } else {
            set candidates [lmap name $names {file join $folder faults $name run spec $bench $corner}]
        }
        foreach candidate $candidates {
            if {[file exists [file join $candidate run.log]]} {
                dict set found $corner $candidate
                break
            }
        }
        if {![dict exists $found $corner]} {
            fail "no signoff run of $variant ([expr {$patch eq {} ? {the clean design} : $patch}]) holds the $bench bench at $corner under $folder"
        }
    }
    return $found
}

# Answers every corner's figure of each test and cell from the logs of the
# bench and of its post script, including corners where no row judges it.
# A contention or charge-sharing figure that the post left out, because
# ngspice reported a measure of that kind on the cell failed, reads
# unmeasured.
proc ::otkeep::faults::corner_figures {folders corners cells} {
    variable figure_names
    set measure_kinds {contention_ratio contention_delay glitch_pct glitch_peak}
    set figures [dict create]
    foreach corner $corners {
        set run [dict get $folders $corner]
        set log [read_text [file join $run run.log]]
        set text "$log\n[read_text [file join $run post.log]]"
        set failed {}
        foreach line [split $log \n] {
            set name [::otkeep::margins_post::failed_name $line]
            if {$name ne ""} {
                lappend failed $name
            }
        }
        foreach cell $cells {
            set short [string range $cell [string length otkeep_] end]
            set names {}
            foreach {test prefix} $figure_names {
                set name ${prefix}_$short
                if {[dict exists $measure_kinds $prefix] && ![regexp -line "^\\s*$name\\s*=" $text]
                    && [lsearch -regexp $failed "^[dict get $measure_kinds $prefix]_${short}_\[0-9\]+\$"] >= 0} {
                    dict set figures ${test}_$short $corner unmeasured
                    continue
                }
                lappend names $name
            }
            set found [::otkeep::margins_post::measures $text $run $names]
            foreach {test prefix} $figure_names {
                if {"${prefix}_$short" in $names} {
                    dict set figures ${test}_$short $corner [dict get $found ${prefix}_$short]
                }
            }
        }
    }
    return $figures
}

# hand check

# Answers the cell's subcircuit from a netlist with dyn added as its last
# port, under the name CELL_dyn.
proc ::otkeep::faults::with_dyn {text cell path} {
    set lines [subcircuit_lines $text $cell $path]
    set header [lindex $lines 0]
    set body [lrange $lines 1 end]
    while {[llength $body] > 0 && [string index [lindex $body 0] 0] eq "+"} {
        append header [string range [lindex $body 0] 1 end]
        set body [lrange $body 1 end]
    }
    set body [join $body \n]
    if {![regexp -line {^\s*\S+ .*\mdyn\M} $body]} {
        fail "$path: $cell has no net dyn"
    }
    set header [regsub -nocase "^\\.subckt\\s+$cell\\M" $header ".subckt ${cell}_dyn"]
    return "$header dyn\n$body\n"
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
    set count [llength [::otkeep::margins::held $hand_cell]]
    set names {}
    for {set index 1} {$index <= $count} {incr index} {
        foreach prefix {droop_pct dyn_rise dyn_settled dyn_end} {
            lappend names ${prefix}_${short}_$index
        }
    }
    set bench [::otkeep::margins_post::measures [read_text $log] $log $names]
    set droops {}
    for {set index 1} {$index <= $count} {incr index} {
        lappend droops [dict get $bench droop_pct_${short}_$index]
    }
    set index [greatest_index $droops]
    set start [dict get $bench dyn_settled_${short}_$index]
    set end [dict get $bench dyn_end_${short}_$index]
    set step [expr {[dict get $bench dyn_rise_${short}_$index] - $start}]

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
    set span [expr {($::otkeep::margins::hold - $::otkeep::margins::settle) * 1e-9}]
    set ratio [expr {$time / $span}]
    lassign $hand_band low high
    return [dict create levels $levels currents $currents capacitance $capacitance time $time span $span \
        instance $index step $step start $start end $end fall $fall ratio $ratio vdd $vdd pass [expr {$ratio >= $low && $ratio <= $high}]]
}

# Answers the place, from 1, of the greatest of values, the first of
# equals.
proc ::otkeep::faults::greatest_index {values} {
    if {[llength $values] == 0} {
        fail "no value to take the greatest of"
    }
    set found 1
    set index 0
    foreach value $values {
        incr index
        if {$value > [lindex $values $found-1]} {
            set found $index
        }
    }
    return $found
}

# noise hold and history

# Answers a deck of the noise hold of one cell under three histories, each
# on an instance of its own: the bench's, a DC precharge with every input
# at VDD/4, and a DC precharge with input held high until gap before CLK
# rises.
proc ::otkeep::faults::noise_deck {cell input conditions netlist} {
    set fast $::otkeep::noise::fast
    set rise $::otkeep::noise::rise
    set high [expr {$rise + $fast}]
    set end [expr {$high + $::otkeep::noise::hold}]
    set early [expr {$rise - $::otkeep::margins::gap}]
    set sets [::otkeep::noise::cell $cell]
    set inputs [dict get $sets inputs]
    set none [dict create]
    foreach pin $inputs {
        dict set none $pin 0
    }
    set lines [list "* noise hold of $cell under three histories" {*}[deck_header $conditions [list $netlist]] \
        $::otkeep::margins::options "vpwr vpwr 0 {vdd}" \
        "vclk_bench clk_bench 0 pwl(0 {vdd} [ns $::otkeep::noise::fall] {vdd} [ns [expr {$::otkeep::noise::fall + $fast}]] 0 [ns $rise] 0 [ns $high] {vdd})" \
        "vnoise_bench noise_bench 0 pwl(0 {vdd} [ns $::otkeep::noise::fall] {vdd} [ns [expr {$::otkeep::noise::fall + $fast}]] 0 [ns $::otkeep::noise::noise] 0 [ns [expr {$::otkeep::noise::noise + $fast}]] {vdd/4})" \
        "vclk_settled clk_settled 0 pwl(0 0 [ns $rise] 0 [ns $high] {vdd})" \
        "vquarter quarter 0 {vdd/4}" \
        "vheld held 0 pwl(0 {vdd} [ns $early] {vdd} [ns [expr {$early + $fast}]] {vdd/4})"]
    set load [dict get $sets load]
    lappend lines {*}[::otkeep::margins::instance bench $cell $inputs $none noise_bench noise_bench clk_bench $load] \
        {*}[::otkeep::margins::instance settled $cell $inputs $none quarter quarter clk_settled $load] \
        {*}[::otkeep::margins::instance held $cell $inputs [dict set none $input 1] held quarter clk_settled $load] \
        ".tran 10p [ns [expr {$end + 1.0}]] 0 1n"
    foreach history {bench settled held} {
        lappend lines ".meas tran dyn_min_$history min v(x$history.dyn) from=[ns $high] to=[ns $end]" \
            ".meas tran droop_pct_$history param='100*max(vdd-dyn_min_$history,0)/vdd'"
    }
    lappend lines .end
    return [join $lines \n]\n
}

proc ::otkeep::faults::ns {value} {
    return [format %.6fn $value]
}

# Runs the noise hold of the cell under the three histories on the
# netlists of a clean and a keeper_halved run of signoff's noise bench,
# and answers the droop of each.
proc ::otkeep::faults::noise_histories {clean halved} {
    variable root
    variable noise_cell
    variable noise_corner
    set input [lindex [::otkeep::margins::held $noise_cell] 0 0]
    set conditions [corner_of [file join $root signoff otkeep.limits.toml] $noise_corner]
    set found [dict create cell $noise_cell corner $noise_corner input $input]
    foreach {variant run} [list clean $clean halved $halved] {
        set netlist [file join $run cells.spice]
        if {![file exists $netlist]} {
            fail "$netlist is missing"
        }
        set folder [file join $root build faults noise $variant]
        file delete -force $folder
        file mkdir $folder
        write_text [file join $folder main.sp] [noise_deck $noise_cell $input $conditions [file normalize $netlist]]
        write_text [file join $folder .spiceinit] "set num_threads=1\nset ngbehavior=hsa\n"
        cd $folder
        run $folder [file join $folder run.log] ngspice -b main.sp
        cd $root
        set log [file join $folder run.log]
        set measures [::otkeep::margins_post::measures [read_text $log] $log {droop_pct_bench droop_pct_settled droop_pct_held}]
        foreach history {bench settled held} {
            dict set found $variant $history [dict get $measures droop_pct_$history]
        }
    }
    return $found
}

# Answers the greatest of values less the least.
proc ::otkeep::faults::spread {values} {
    if {[llength $values] < 2} {
        fail "a spread needs two values or more, not [llength $values]"
    }
    set least [lindex $values 0]
    set greatest $least
    foreach value $values {
        if {$value < $least} {
            set least $value
        }
        if {$value > $greatest} {
            set greatest $value
        }
    }
    return [expr {$greatest - $least}]
}

# report

proc ::otkeep::faults::limit_words {limit} {
    set words {}
    if {[dict exists $limit min]} {
        lappend words "at least [dict get $limit min]"
    }
    if {[dict exists $limit max]} {
        lappend words "at most [dict get $limit max]"
    }
    return [join $words " and "]
}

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

proc ::otkeep::faults::report {figures limits cells entries hand noise commit} {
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

Keeper hold starts from the worst legal history of each cell, fixed by its
physics. The run starts from a DC point in precharge, with CLK low and the
held inputs high, so that every node has settled. The held inputs fall at
1 ns and CLK rises 0.3 ns later, the gap of the characteriser's history.
Where the pull-down has a stack, the inputs below the tops of its stacks
are held. Their fall drives the floating nodes under the top devices
negative, and the top devices then conduct from dyn. An OR of single
devices holds one input, so that its fingers charge the foot to a
threshold below VDD and few falling fingers couple it down. At CLK's rise
the foot device pulls the foot to ground and dyn follows through their
coupling. The inputs of an OR differ only by their place in the layout, so
each is held in turn on an instance of its own and the greatest droop
counts. The figure is the largest fall of dyn below VDD in the microsecond
after CLK reaches VDD, with every input low, in % of VDD. It counts from
VDD, so it holds an incomplete precharge as well. The precharge figure is
dyn as CLK starts to rise, the least over the cell's instances, in % of
VDD. Its row is the library's own, at least 99 at every corner, and names
an incomplete precharge as such. studies/hold_history.tcl sweeps every
single input and every set of all inputs but one at ff_125 and keeps the
choice as a test (reports/hold_history.txt).

Keeper contention runs every evaluate arc through each single enabling
path, the CLK arc and the arc of each input that decides the path, and
through the other states that the characteriser tries, the CLK arc with
every input high and each input's arc in every state of the others that
lets it decide with more than one path held. Each runs from both legal
histories of the characteriser, at the three slews of the width table,
0.01, 0.122 and 1.5 ns. Each case starts after a true
evaluate with every input high, and CLK falls at 1 ns into its cycle. In
the late history every input stays high for 10 ns of precharge, and the
inputs low in the evaluate fall 0.3 ns before CLK rises. In the low
history they fall with CLK and stay low through the precharge. CLK, or the
data input 0.3 ns after CLK, rises as a straight ramp whose 20 to 80% time
is the slew. An instance runs one case every 16 ns and the cases of one
rising pin, and X carries the lightest load of the cell's
table. The figure is the greatest over the cases of the delay from 50% of
the rising input to 50% of X over the Liberty's cell_rise of the same arc,
slew and load, read from lib/otkeep__<corner>.lib at full precision.

Charge sharing starts from a DC point with CLK and every data input high,
so that dyn and every internal node it can reach are discharged. CLK and
the inputs fall together at 1 ns, and CLK rises again at 6 ns after a full
precharge. One ns after CLK rises, the inputs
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
                lappend entry [figure_text [dict get $figures clean $row $corner]]
            }
            lappend entry "[limit_words $limit] at [join [dict get $limit corners] {, }]"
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
the row fails, which catches the fault. The worst corner of the precharge
row is its least figure. A negative figure fails a lone max, as it fails
in signoff, and its entry names the corners where it is negative. A
keeper-hold entry says so where the precharge row of the same design
fails, since the droop counts from VDD and holds an incomplete precharge.
Where X never rises in a contention case or never peaks in a
charge-sharing case, ngspice reports the measure failed, the bench prints
no figure of that test for the cell, and the entry reads no value, which
fails the row as it fails in signoff. The matrix is a score. The [[fault]] entries of
signoff/otkeep.toml, named in the last column, are the ten that signoff
runs.
    }] \n]
    lappend lines ""
    foreach cell $cells {
        set short [string range $cell [string length otkeep_] end]
        set body {}
        foreach {variant patch} $variants {
            set entry [list $variant]
            set incomplete [lindex [judge [dict get $figures $variant] precharge_$short [dict get $rows precharge_$short]] 2]
            foreach {test words} $tests {
                set row ${test}_$short
                set judged [judge [dict get $figures $variant] $row [dict get $rows $row]]
                lappend entry [verdict $variant $judged [expr {$test eq "keeper_hold" && $incomplete}]]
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
calculation. It has two parts. At CLK's rise the foot device pulls the
foot to ground, and dyn takes a step down through their coupling, less the
lift that CLK gives it through the precharge device. Leakage then pulls dyn
down for the rest of the hold. The calculation covers the leakage, as
t = C dV / I summed over the fall of dyn from the level it has settled at
%7$g ns after CLK reaches VDD to the level where the hold ends, in eight
steps with 1 / I taken as a straight line over each. It takes the hold
instance with the greatest droop. I is the current that a DC point draws
from dyn held at each level, with CLK high and the data inputs low, in the
keeper_removed netlist that the bench ran. C is the capacitance of dyn
in the same netlist, from the time that %3$g uA takes to pull dyn from
99.9%% to %4$g%% of VDD. The calculated time must lie within %5$g and %6$g
times the bench's time for that fall, which a factor of 2 in I or C
leaves. The step at CLK's rise is given but not calculated.
    }] $hand_cell $hand_corner [expr {$hand_current * 1e6}] [expr {100 * (1 - $hand_swing)}] $low $high $::otkeep::margins::settle] \n]
    lappend lines ""
    set body {}
    foreach level [dict get $hand levels] current [dict get $hand currents] {
        lappend body [list [format "%.4f V" $level] [format "%.4g pA" [expr {$current * 1e12}]]]
    }
    lappend lines {*}[table {"dyn held at" "off-state current"} $body]
    set inputs [::otkeep::margins::held $hand_cell]
    lappend lines {*}[table {quantity value} [list \
        [list "hold instance" "[dict get $hand instance], [join [lindex $inputs [dict get $hand instance]-1] { }] held"] \
        [list "capacitance of dyn, C" [format "%.4g fF" [expr {[dict get $hand capacitance] * 1e15}]]] \
        [list "bench step of dyn at CLK's rise" [format "%.4g mV" [expr {[dict get $hand step] * 1e3}]]] \
        [list "bench fall of dyn after it" [format "%.4g mV" [expr {[dict get $hand fall] * 1e3}]]] \
        [list "bench droop below VDD" [format "%.4g %%" [dict get $figures keeper_removed keeper_hold_[string range $hand_cell 7 end] $hand_corner]]] \
        [list "bench time for the fall" [format "%.4g us" [expr {[dict get $hand span] * 1e6}]]] \
        [list "calculated time for the fall" [format "%.4g us" [expr {[dict get $hand time] * 1e6}]]] \
        [list "calculated over bench time" [format "%.4f" [dict get $hand ratio]]]]]
    lappend lines [expr {[dict get $hand pass] ? "The check passes." : "The check fails."}] ""

    # noise hold and history
    lappend lines "Noise hold and history" "----------------------" ""
    lappend lines {*}[split [format [string trim {
benches/noise.sp starts its hold from a DC point with CLK and every input
high, so that dyn and every internal node start discharged, and holds the
inputs at VDD/4 from 3 ns. Its droop does not depend on that history,
because the minimum of dyn is the steady balance of the keeper and the
pull-down with every input at VDD/4, not a step at CLK's rise. This run
shows it on %1$s at %2$s, for the clean design and with the keeper halved,
under three histories. The first is the bench's own. In the second, a DC
point in precharge has every input at VDD/4 and CLK rises at 6 ns. The
third is the keeper-hold history, a DC point in precharge with input %3$s
high, falling to VDD/4 %4$g ns before CLK rises. The figure is the droop
of dyn below VDD over the microsecond after CLK reaches VDD, in %% of VDD.
    }] [dict get $noise cell] [dict get $noise corner] [dict get $noise input] $::otkeep::margins::gap] \n]
    lappend lines ""
    set body {}
    foreach history {bench settled held} words {"the bench's own" "DC precharge at VDD/4" "keeper-hold history"} {
        lappend body [list $words [format %.4g [dict get $noise clean $history]] [format %.4g [dict get $noise halved $history]]]
    }
    lappend lines {*}[table {history clean keeper_halved} $body]
    lappend lines [format "The three histories differ by at most %.2g %% of VDD on the clean design and %.2g %% with the keeper halved." \
        [spread [dict values [dict get $noise clean]]] [spread [dict values [dict get $noise halved]]]] ""

    lappend lines "Runs" "----" "" \
        "``make faults`` at commit $commit read every figure above from the bench logs of the last \`\`signoff run signoff/otkeep.toml\`\`, the clean design from its margins bench and each planted fault from the runs of its \[\[fault\]\] entries, which together cover every corner. It ran the DC points and the current pull of the hand check and the three noise-hold histories itself, the latter on the netlists of signoff's noise bench at [dict get $noise corner] and of its keeper_halved run."
    return [join $lines \n]\n
}

proc ::otkeep::faults::usage {} {
    fail "usage: tclsh checks/fault_matrix.tcl ?--out FILE?"
}

proc ::otkeep::faults::main {arguments} {
    variable root
    variable variants
    variable noise_corner
    set out [file normalize [dict get [read_options $arguments [dict create --out [file join $root doc margins.rst]]] --out]]
    set commit [commit $root]
    set limits [limits [file join $root signoff otkeep.limits.toml] [file join $root signoff otkeep.toml]]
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
    set clean [dict get [bench_folders $folder clean {} {} [list $noise_corner] noise] $noise_corner]
    set names [fault_names [file join $root signoff otkeep.toml] tests/faults/keeper_halved.patch]
    set halved [dict get [bench_folders $folder keeper_halved tests/faults/keeper_halved.patch $names [list $noise_corner] noise] $noise_corner]
    set noise [noise_histories $clean $halved]
    write_text $out [report $figures $limits $cells $entries $hand $noise $commit]
    puts "wrote $out"
    if {![dict get $hand pass]} {
        fail "the hand check of the no-keeper droop fails: the calculated time is [format %.4f [dict get $hand ratio]] of the bench's time for the fall"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::otkeep::faults::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
