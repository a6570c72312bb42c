namespace eval ::otkeep::keeper {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # candidates
    variable cells {dand2_1 dand4_1 dor4_1 dao21_1 dand4_2 dor8_2 dao22_1 doa22_1}
    variable forms {single split}
    variable widths {0.84 1.0}
    variable lengths {0.65 0.8 1.0 1.3}

    # corners of the delay penalty and of the contention-point delay
    variable delay_corners {tt_27 ss_n40}
    variable contention_corner ss_n40

    # dyn of the current table, in shares of VDD
    variable levels {90 0.9 50 0.5}

    # delay bench, in ns and pF: a precharge from a discharged start, then
    # CLK rises fast and the last input of a path rises with the datasheet
    # bench's slew
    variable load 0.005
    variable clock_fall 1.0
    variable clock_rise 6.0
    variable input_rise 7.0
    variable delay_stop 12.0

    # the choice rule
    variable narrowest 0.84
    variable droop_bound 10.0
    variable xpeak_bound 25.0
    variable site_gain 0.10
    variable rule_corner tt_27
    variable tie_corner ss_n40

    variable startup {
        "set num_threads=1" "set ng_nomodcheck" "set norefvalue" "set numdgt=10" "set ngbehavior=hsa"
    }
    variable options ".option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15"

    # figures of results.txt, those without a corner first
    variable figures {
        sites area_um2
        current_90_ua current_50_ua noise_droop_pct noise_xpeak_pct
        hold_droop_pct sharing_pct contention_ps
        delay_ps tied_delay_ps penalty
    }
    variable cornerless {sites area_um2}

    # the fault matrix of build/keeper/faults.txt
    variable fault_tests {keeper_hold contention charge_sharing noise_droop noise_xpeak}
    variable fault_patches {clean keeper_removed keeper_halved foot_removed}
    variable fault_words {
        keeper_hold {Keeper hold, droop of dyn in % of VDD}
        contention {Contention, evaluate delay over the Liberty delay}
        charge_sharing {Charge sharing, peak of X in % of VDD}
        noise_droop {Noise hold, droop of dyn in % of VDD}
        noise_xpeak {Noise hold, peak of X in % of VDD}
    }

    # the hand check of build/keeper/hand.txt
    variable hand_keys {
        cell corner predicted_droop_pct bench_droop_pct ratio band_low band_high
        keeper_current_ua pulldown_current_ua dyn_v
    }

    proc fail {message} {
        error "keeper: $message"
    }
}

source [file join $::otkeep::keeper::root scripts datasheets.tcl]
source [file join $::otkeep::keeper::root benches noise.tcl]
source [file join $::otkeep::keeper::root common measures.tcl]
source [file join $::otkeep::keeper::root char models.tcl]

namespace eval ::otkeep::keeper {
    source [file join $root common text_files.tcl]
    source [file join $root common liberty_reader.tcl]
    source [file join $root common toml_reader.tcl]
    source [file join $root common rst.tcl]
    source [file join $root common commit.tcl]
    source [file join $root studies keeper_probe.tcl]
    source [file join $root common sessions.tcl]
    source [file join $root common pool.tcl]
    source [file join $root common options.tcl]
}

# candidates

proc ::otkeep::keeper::tag {form width length} {
    return [format %s_%03d_%03d $form [expr {round($width * 100)}] [expr {round($length * 100)}]]
}

# Answers each candidate of the cells as a dict, in a fixed order: cell,
# form, width, length.
proc ::otkeep::keeper::candidates {cells forms} {
    variable widths
    variable lengths
    set found {}
    foreach cell $cells {
        if {![regexp {^([a-z0-9]+)_([0-9]+)$} $cell -> base drive]} {
            fail "$cell is not a base and drive"
        }
        foreach form $forms {
            foreach width $widths {
                foreach length $lengths {
                    set tag [tag $form $width $length]
                    lappend found [dict create cell $cell base $base drive $drive form $form \
                        width $width length $length tag $tag short ${cell}_$tag name otkeep_${cell}_$tag \
                        keeper [catalogue_text $form $width $length]]
                }
            }
        }
    }
    return $found
}

# Answers the cell, form, width and length of a candidate's study name.
proc ::otkeep::keeper::candidate_of {name} {
    if {![regexp {^otkeep_([a-z0-9]+_[0-9]+)_(single|split)_([0-9]{3})_([0-9]{3})$} $name -> cell form width length]} {
        fail "$name is not the name of a keeper candidate"
    }
    return [list $cell $form [expr {[scan $width %d] / 100.0}] [expr {[scan $length %d] / 100.0}]]
}

proc ::otkeep::keeper::catalogue_text {form width length} {
    set size [::otkeep::format_um $width]/[::otkeep::format_um $length]
    return [expr {$form eq "single" ? $size : "$form:$size"}]
}

proc ::otkeep::keeper::sentence_list {words} {
    if {[llength $words] < 2} {
        return [join $words]
    }
    return "[join [lrange $words 0 end-1] {, }] and [lindex $words end]"
}

proc ::otkeep::keeper::keeper_text {form width length} {
    return "$form [::otkeep::format_um $width]/[::otkeep::format_um $length] um"
}

# drawing and extraction

proc ::otkeep::keeper::draw {candidates folder magic} {
    variable root
    set lines [lmap candidate $candidates {
        dict with candidate {}
        list $base $drive $keeper $tag
    }]
    foreach candidate $candidates {
        file delete [file join $root build gds [dict get $candidate name].gds]
    }
    set log [file join $folder draw.log]
    set ::env(CANDIDATES) [join $lines \n]
    set ::env(OUT) $folder
    set status [catch {exec {*}$magic [file join $root studies keeper_draw.tcl] < /dev/null > $log 2>@1} message]
    unset ::env(CANDIDATES) ::env(OUT)
    if {$status} {
        fail "Magic did not draw every candidate ($message); see $log"
    }
    foreach candidate $candidates {
        set name [dict get $candidate name]
        foreach path [list [file join $root build gds $name.gds] [file join $folder lef $name.lef] [file join $folder cells $name.spice]] {
            if {![file exists $path]} {
                fail "Magic wrote no [file tail $path]; see $log"
            }
        }
    }
}

proc ::otkeep::keeper::study_config {candidates folder commit} {
    variable root
    set relative [string range $folder [string length $root/] end]
    set names [lmap candidate $candidates {format {"%s"} [dict get $candidate name]}]
    return [join [list \
        "# generated by tclsh studies/keeper.tcl at commit $commit from its candidates; a study, never signed off" \
        {kind = "cells"} {kit = "sky130"} "" {[library]} \
        "cells = \[[join $names {, }]\]" \
        {layout = "build/gds/{cell}.gds"} \
        "schematic = \"$relative/cells/{cell}.spice\""] \n]\n
}

proc ::otkeep::keeper::extract {config folder workers} {
    variable root
    set log [file join $folder extract.log]
    set here [pwd]
    cd $root
    set status [catch {exec signoff extract $config -j $workers --out [file join $folder signoff] \
        --to [file join $folder extracted] > $log 2>@1} message]
    cd $here
    if {$status} {
        fail "signoff extract failed ($message); see $log"
    }
}

# corners and rows

proc ::otkeep::keeper::corner_conditions {path} {
    set corners [dict create]
    foreach values [toml_array [read_toml $path] corner] {
        foreach key {name process vdd temp} {
            if {![dict exists $values $key]} {
                fail "$path has a \[\[corner\]\] without $key"
            }
        }
        dict set corners [dict get $values name] [dict create process [dict get $values process] \
            vdd [dict get $values vdd] temp [dict get $values temp]]
    }
    if {[dict size $corners] == 0} {
        fail "$path has no \[\[corner\]\]"
    }
    return $corners
}

# Answers the keeper-hold and charge-sharing rows of a cell, each with its
# max and corners, from the specification.
proc ::otkeep::keeper::rows {path cell corners} {
    set found [dict create]
    foreach values [toml_array [read_toml $path] spec] {
        if {![dict exists $values name]} continue
        foreach {row prefix} {hold keeper_hold sharing charge_sharing} {
            if {[dict get $values name] ne "${prefix}_$cell"} continue
            if {![dict exists $values max]} {
                fail "$path: row ${prefix}_$cell has no max"
            }
            set where $corners
            if {[dict exists $values corners]} {
                set where [dict get $values corners]
            }
            dict set found $row [dict create max [dict get $values max] corners $where]
        }
    }
    foreach {row prefix} {hold keeper_hold sharing charge_sharing} {
        if {![dict exists $found $row]} {
            fail "$path has no row ${prefix}_$cell"
        }
    }
    return $found
}

# decks

proc ::otkeep::keeper::ns {value} {
    return [format %.6fn $value]
}

# one instance of a subcircuit, each port on the net that connections
# gives it
proc ::otkeep::keeper::instance {name subckt ports connections} {
    set nets {}
    foreach port $ports {
        if {![dict exists $connections $port]} {
            fail "the bench does not connect port $port of $subckt"
        }
        lappend nets [dict get $connections $port]
    }
    return "x$name [join $nets] $subckt"
}

proc ::otkeep::keeper::supplies {} {
    return [dict create VPWR vpwr VPB vpwr VGND 0 VNB 0]
}

# Answers the keeper's current deck of one cell's candidates and its
# commands: DC points with CLK high, the inputs low, X low so that the
# keeper is on, and dyn and kdyn held at each level.
proc ::otkeep::keeper::current_deck {cell candidates ports conditions netlists} {
    variable levels
    variable options
    set lines [list "* keeper current of the candidates of otkeep_$cell" {*}[deck_header $conditions $netlists] \
        $options "vpwr vpwr 0 {vdd}"]
    set commands [list op]
    set names {}
    foreach {level share} $levels {
        lappend lines "vdyn_$level dyn_$level 0 {$share*vdd}"
    }
    foreach candidate $candidates {
        set short [dict get $candidate short]
        foreach {level share} $levels {
            set connections [supplies]
            foreach port $ports {
                if {![dict exists $connections $port]} {
                    dict set connections $port 0
                }
            }
            dict set connections CLK vpwr
            dict set connections dyn dyn_$level
            dict set connections kdyn k${level}_$short
            lappend lines [instance c${level}_$short [dict get $candidate name]_probe [concat $ports dyn kdyn] $connections] \
                "vk${level}_$short k${level}_$short 0 {$share*vdd}"
            lappend commands "let current_${level}_$short = i(vk${level}_$short)" "print current_${level}_$short"
            lappend names current_${level}_$short
        }
    }
    lappend lines .end
    return [list [join $lines \n]\n $commands $names]
}

# Answers the delay deck of one cell's candidates, and for each candidate
# the names of its delays and of its tied copy's.  Each single enabling
# path is taken once with each of its inputs rising last, CLK high and
# the path's other inputs high before.  The run starts from a DC point
# with CLK and every input high, so that dyn and every internal node start
# discharged, as in the margins deck's charge-sharing instances; CLK and
# the low inputs then fall together for a full precharge.
proc ::otkeep::keeper::delay_deck {cell candidates ports conditions netlists} {
    variable load
    variable clock_fall
    variable clock_rise
    variable input_rise
    variable delay_stop
    variable options
    set fast $::otkeep::datasheets::fast
    set ramp [expr {$::otkeep::datasheets::slew / 0.6}]
    set fallen [ns [expr {$clock_fall + $fast}]]
    set sets [::otkeep::margins::vectors otkeep_$cell]
    set lines [list "* delay of the candidates of otkeep_$cell against their tied copies" \
        {*}[deck_header $conditions $netlists] $options "vpwr vpwr 0 {vdd}" \
        "vclk clk 0 pwl(0 {vdd} [ns $clock_fall] {vdd} $fallen 0 [ns $clock_rise] 0 [ns [expr {$clock_rise + $fast}]] {vdd})" \
        "vlow low 0 pwl(0 {vdd} [ns $clock_fall] {vdd} $fallen 0)" \
        "vrise rise 0 pwl(0 {vdd} [ns $clock_fall] {vdd} $fallen 0 [ns $input_rise] 0 [ns [expr {$input_rise + $ramp}]] {vdd})"]
    set measures {}
    set names [dict create]
    foreach candidate $candidates {
        set short [dict get $candidate short]
        foreach {variant suffix} {delay "" tied _tied} {
            set index 0
            set found {}
            foreach vector [dict get $sets paths] {
                incr index
                foreach pin [dict keys $vector] {
                    if {![dict get $vector $pin]} continue
                    set name ${variant}_${short}_${index}_[string tolower $pin]
                    set connections [supplies]
                    dict for {other level} $vector {
                        dict set connections $other [expr {$level ? "vpwr" : "low"}]
                    }
                    dict set connections $pin rise
                    dict set connections CLK clk
                    dict set connections X ${name}_x
                    lappend lines [instance $name [dict get $candidate name]$suffix $ports $connections] \
                        "c$name ${name}_x 0 [format %g [expr {$load * 1000.0}]]f"
                    lappend measures ".save v(${name}_x)" ".meas tran $name trig v(rise) val='vdd/2' td=[ns $clock_rise] rise=1\
                        targ v(${name}_x) val='vdd/2' td=[ns $clock_rise] rise=1"
                    lappend found $name
                }
            }
            dict set names $short $variant $found
        }
    }
    lappend lines ".tran 10p [ns $delay_stop] 0 100p" ".save v(rise)" {*}$measures .end
    return [list [join $lines \n]\n $names]
}

# Answers the parts of one session of a cell at a corner, each {part deck
# commands}, the commands run after the deck is loaded, and the names of
# the delay part's measures.
proc ::otkeep::keeper::session_parts {cell candidates ports conditions corner extracted copies} {
    variable delay_corners
    variable contention_corner
    set names [lmap candidate $candidates {dict get $candidate name}]
    set netlists [concat [lmap name $names {file join $extracted $name.spice}] [lmap name $names {file join $copies $name.spice}]]
    lassign [current_deck $cell $candidates $ports $conditions $netlists] deck commands
    set parts [list [list current $deck $commands]]
    set delays {}
    if {$corner in $delay_corners} {
        lassign [delay_deck $cell $candidates $ports $conditions $netlists] deck delays
        lappend parts [list delay $deck run]
    }
    set originals [lmap name $names {file join $extracted $name.spice}]
    lappend parts [list noise [with_header [::otkeep::noise::deck $names] $conditions $originals] run]
    set margins [::otkeep::margins::deck $names]
    if {$corner ne $contention_corner} {
        set margins [without_contention $margins $cell $candidates]
    }
    lappend parts [list margins [with_header $margins $conditions $originals] run]
    return [list $parts $delays]
}

# Answers the margins deck without its contention instances, their
# sources, loads and saves, and their measures, for a corner where the
# study needs no contention delay.  They are most of the deck's instances
# for an OR cell.  The statements are counted, a source with its
# continuation lines as one.
proc ::otkeep::keeper::without_contention {deck cell candidates} {
    set cases [::otkeep::margins::contentions otkeep_$cell]
    set instances [llength [lsort -unique [lmap case $cases {dict get $case instance}]]]
    set sources [expr {[llength [dict get [::otkeep::margins::vectors otkeep_$cell] inputs]] + 1}]
    set each [expr {$instances * ($sources + 3) + [llength $cases]}]
    set kept {}
    set removed 0
    set dropping 0
    foreach line [split $deck \n] {
        if {[string index $line 0] eq "+"} {
            if {!$dropping} {
                lappend kept $line
            }
            continue
        }
        set dropping [regexp {^(?:vpath_|xpath_|cpath_|\.save v\(path_|\.meas tran contention_delay_)} $line]
        if {$dropping} {
            incr removed
            continue
        }
        lappend kept $line
    }
    if {$removed != $each * [llength $candidates]} {
        fail "the margins deck of otkeep_$cell has $removed statements of contention, not $each for each of [llength $candidates] candidates,\
            [llength $cases] measures and [expr {$sources + 3}] statements for each of its contention instances, of which benches/margins.tcl has $instances"
    }
    return [join $kept \n]
}

# Answers the rough cost of a session for the order of the runs: the
# instances of its 1 us transients by their pull-down devices.
proc ::otkeep::keeper::session_cost {cell corner count} {
    variable contention_corner
    regexp {^([a-z0-9]+)_([0-9]+)$} $cell -> base drive
    set sets [::otkeep::margins::vectors otkeep_$cell]
    set instances [expr {2 + [llength [dict get $sets stacks]]}]
    if {$corner eq $contention_corner} {
        incr instances [llength [lsort -unique [lmap case [::otkeep::margins::contentions otkeep_$cell] {dict get $case instance}]]]
    }
    set devices [expr {[llength [dict get $sets inputs]] * [dict get [::otkeep::entry $base] drives $drive fingers]}]
    return [expr {$count * $instances * $devices}]
}

# Answers the deck that runs the parts in one ngspice session, each
# loaded from its own file and announced by a marker line in the log.
# Each part's vectors and circuit are removed once its measures are
# printed, so that a session holds one part at a time.
proc ::otkeep::keeper::session_deck {title parts folder} {
    set lines [list "* $title" .control]
    foreach part $parts {
        lassign $part name deck commands
        lappend lines "echo keeper_part $name" "source [file join $folder $name.sp]" {*}$commands "destroy all" remcirc
    }
    lappend lines quit .endc .end
    return [join $lines \n]\n
}

# runs

# Runs each {key folder} of runs with its main.sp, at most workers at a
# time, in the order given.  Once a run has failed no other starts.
# Answers by key the time that each run took, in s.
proc ::otkeep::keeper::run_sessions {runs workers} {
    variable startup
    if {[auto_execok ngspice] eq ""} {
        fail "ngspice is not on PATH"
    }
    set jobs [lmap run $runs {
        lassign $run key folder
        dict create name $key log [file join $folder run.log] start [list start_ngspice $folder main.sp $startup]
    }]
    set results [run_jobs $jobs $workers]
    check_ngspice $runs $results
    set times [dict create]
    foreach run $runs {
        dict set times [lindex $run 0] [dict get $results [lindex $run 0] seconds]
    }
    return $times
}

# Splits a session's log at its part markers into one log a part, written
# beside it, and answers their paths by part.  A line that names an error
# anywhere fails.
proc ::otkeep::keeper::split_log {path parts} {
    set text [read_text $path]
    foreach line [split $text \n] {
        if {[regexp -nocase {\m(error|fatal|aborted|failed)\M|too small|singular|no such|cannot|unknown} $line]} {
            fail "$path: [string trim $line]"
        }
    }
    set pieces [dict create]
    set current ""
    foreach line [split $text \n] {
        if {[regexp {^keeper_part (\w+)$} $line -> name]} {
            if {[dict exists $pieces $name]} {
                fail "$path announces part $name twice"
            }
            set current $name
            dict set pieces $name {}
            continue
        }
        if {$current ne ""} {
            dict lappend pieces $current $line
        }
    }
    set paths [dict create]
    foreach part $parts {
        if {![dict exists $pieces $part]} {
            fail "$path has no part $part"
        }
        set piece [file join [file dirname $path] $part.log]
        write_text $piece [join [dict get $pieces $part] \n]\n
        dict set paths $part $piece
    }
    return $paths
}

# figures

proc ::otkeep::keeper::greatest {values} {
    set greatest [lindex $values 0]
    foreach value $values {
        if {$value > $greatest} {
            set greatest $value
        }
    }
    return $greatest
}

# Answers the figures of one session as lines {candidate corner figure
# value}.
proc ::otkeep::keeper::session_figures {cell candidates corner conditions logs delays} {
    variable levels
    variable contention_corner
    set vdd [dict get $conditions vdd]
    set sets [::otkeep::margins::vectors otkeep_$cell]
    set expected [dict create current {} noise {} margins {} delay {}]
    foreach candidate $candidates {
        set short [dict get $candidate short]
        foreach {level share} $levels {
            dict lappend expected current current_${level}_$short
        }
        dict lappend expected noise droop_pct_$short xpeak_pct_$short
        dict lappend expected margins droop_pct_$short
        # the first cases, the CLK arc of each single path, late, at the slowest slew
        if {$corner eq $contention_corner} {
            for {set index 1} {$index <= [llength [dict get $sets singles]]} {incr index} {
                dict lappend expected margins contention_delay_${short}_$index
            }
        }
        for {set index 1} {$index <= [llength [dict get $sets stacks]]} {incr index} {
            dict lappend expected margins glitch_peak_${short}_$index
        }
        if {[dict exists $logs delay]} {
            dict lappend expected delay {*}[dict get $delays $short delay] {*}[dict get $delays $short tied]
        }
    }
    foreach part [dict keys $logs] {
        set found($part) [::otkeep::measures::read_log [dict get $logs $part] [dict get $expected $part]]
    }

    set lines {}
    foreach candidate $candidates {
        set short [dict get $candidate short]
        set name [dict get $candidate name]
        foreach {level share} $levels {
            set current [dict get $found(current) current_${level}_$short]
            if {$current <= 0} {
                fail "the keeper of $name sources [format %.4g $current] A into dyn at $share VDD at $corner"
            }
            lappend lines [list $name $corner current_${level}_ua [format %.6g [expr {$current * 1e6}]]]
        }
        lappend lines [list $name $corner noise_droop_pct [format %.6g [dict get $found(noise) droop_pct_$short]]] \
            [list $name $corner noise_xpeak_pct [format %.6g [dict get $found(noise) xpeak_pct_$short]]] \
            [list $name $corner hold_droop_pct [format %.6g [dict get $found(margins) droop_pct_$short]]]
        set peaks {}
        for {set index 1} {$index <= [llength [dict get $sets stacks]]} {incr index} {
            lappend peaks [dict get $found(margins) glitch_peak_${short}_$index]
        }
        lappend lines [list $name $corner sharing_pct [format %.6g [expr {100.0 * [greatest $peaks] / $vdd}]]]
        if {$corner eq $contention_corner} {
            set contention {}
            for {set index 1} {$index <= [llength [dict get $sets singles]]} {incr index} {
                lappend contention [dict get $found(margins) contention_delay_${short}_$index]
            }
            lappend lines [list $name $corner contention_ps [format %.6g [expr {[greatest $contention] * 1e12}]]]
        }
        if {[dict exists $logs delay]} {
            set delay [greatest [lmap measure [dict get $delays $short delay] {dict get $found(delay) $measure}]]
            set tied [greatest [lmap measure [dict get $delays $short tied] {dict get $found(delay) $measure}]]
            if {$delay <= 0 || $tied <= 0} {
                fail "$name has a delay of $delay s or a tied delay of $tied s at $corner"
            }
            lappend lines [list $name $corner delay_ps [format %.6g [expr {$delay * 1e12}]]] \
                [list $name $corner tied_delay_ps [format %.6g [expr {$tied * 1e12}]]] \
                [list $name $corner penalty [format %.6f [expr {$delay / $tied - 1.0}]]]
        }
    }
    return $lines
}

# Answers the sites and the area of a candidate from its LEF.
proc ::otkeep::keeper::footprint {path name} {
    set text [read_text $path]
    if {![regexp "MACRO $name\\s.*?SITE (\\S+) ;" $text -> site] || $site ne "unithd"} {
        fail "$path places $name on no unithd site"
    }
    if {![regexp "MACRO $name\\s.*?SIZE (\\S+) BY (\\S+) ;" $text -> width height]} {
        fail "$path has no SIZE for $name"
    }
    if {![string is double -strict $width] || ![string is double -strict $height]} {
        fail "$path gives $name the SIZE $width BY $height, not two numbers"
    }
    set sites [expr {$width / $::otkeep::rules::site_width}]
    if {abs($sites - round($sites)) > 1e-6} {
        fail "$path gives $name a width of $width um, not a whole number of sites"
    }
    return [list [expr {round($sites)}] [format %.4f [expr {$width * $height}]]]
}

# results

# Reads results.txt into candidate, corner and figure, with - as the
# corner of a figure that has none.  A line that is not four words with a
# known corner, figure and a number, or that repeats an entry, fails.
proc ::otkeep::keeper::read_results {path corners} {
    variable figures
    variable cornerless
    set results [dict create]
    foreach entry [read_lines $path] {
        lassign $entry number line
        set words [regexp -all -inline {\S+} $line]
        lassign $words name corner figure value
        if {[llength $words] != 4 || ![regexp {^otkeep_\w+$} $name] || $figure ni $figures
                || ($figure in $cornerless ? $corner ne "-" : $corner ni $corners)
                || ![string is double -strict $value]} {
            fail "$path line $number is unreadable: $line"
        }
        if {[dict exists $results $name $corner $figure]} {
            fail "$path line $number gives $figure of $name at $corner a second time"
        }
        dict set results $name $corner $figure $value
    }
    if {[dict size $results] == 0} {
        fail "$path holds no figure"
    }
    return $results
}

proc ::otkeep::keeper::value {results name corner figure} {
    if {![dict exists $results $name $corner $figure]} {
        fail "the results give no $figure of $name[expr {$corner eq "-" ? "" : " at $corner"}]"
    }
    return [dict get $results $name $corner $figure]
}

# DR-4: the keeper's current falls with L at every corner, for each cell,
# form, width and level of dyn.
proc ::otkeep::keeper::check_currents {results candidates corners} {
    variable levels
    set series [dict create]
    foreach candidate $candidates {
        dict with candidate {}
        dict lappend series [list $cell $form $width] [list $length $name]
    }
    dict for {key members} $series {
        set members [lsort -real -index 0 $members]
        foreach corner $corners {
            foreach {level share} $levels {
                set previous ""
                foreach member $members {
                    lassign $member length name
                    set current [value $results $name $corner current_${level}_ua]
                    if {$previous ne "" && $current >= [lindex $previous 1]} {
                        fail "the keeper current of [lindex $previous 0] is [lindex $previous 1] uA and of $name $current uA at $corner with dyn at $share VDD; it does not fall with L (DR-4)"
                    }
                    set previous [list $name $current]
                }
            }
        }
    }
}

# choice

# Answers why a candidate is not admissible, or nothing when it is.
proc ::otkeep::keeper::objections {results name corners rows} {
    variable narrowest
    variable droop_bound
    variable xpeak_bound
    lassign [candidate_of $name] cell form width length
    set found {}
    if {$width < $narrowest - 1e-9} {
        lappend found "it is narrower than [::otkeep::format_um $narrowest] um"
    }
    foreach corner $corners {
        set droop [value $results $name $corner noise_droop_pct]
        set xpeak [value $results $name $corner noise_xpeak_pct]
        if {!($droop < $droop_bound)} {
            lappend found "dyn droops [figure $droop 5]% of VDD under noise at $corner"
        }
        if {!($xpeak < $xpeak_bound)} {
            lappend found "X peaks at [figure $xpeak 5]% of VDD under noise at $corner"
        }
    }
    foreach {row figure words} {hold hold_droop_pct "the keeper-hold droop" sharing sharing_pct "the charge-sharing peak"} {
        set limit [dict get $rows $row]
        foreach corner [dict get $limit corners] {
            set value [value $results $name $corner $figure]
            if {$value > [dict get $limit max] || $value < 0} {
                lappend found "$words is [figure $value 5]% of VDD at $corner against [dict get $limit max]%"
            }
        }
    }
    return $found
}

# the candidate of least delay penalty at the rule's corner, the tie
# broken at the tie corner and then by name
proc ::otkeep::keeper::least_penalty {results names} {
    variable rule_corner
    variable tie_corner
    set keys [lmap name $names {
        list [value $results $name $rule_corner penalty] [value $results $name $tie_corner penalty] $name
    }]
    return [lindex [lsort -real -index 0 [lsort -real -index 1 [lsort -index 2 $keys]]] 0 2]
}

# Answers the choice of a cell's keeper: the chosen candidate, the
# least-site best, the objections to each candidate and the reason.
proc ::otkeep::keeper::choose {results cell corners rows} {
    variable site_gain
    variable rule_corner
    set names {}
    foreach name [dict keys $results] {
        if {[lindex [candidate_of $name] 0] eq $cell} {
            lappend names $name
        }
    }
    if {[llength $names] == 0} {
        fail "the results hold no candidate of otkeep_$cell"
    }
    set admissible {}
    set objections [dict create]
    foreach name $names {
        set found [objections $results $name $corners $rows]
        dict set objections $name $found
        if {[llength $found] == 0} {
            lappend admissible $name
        }
    }
    if {[llength $admissible] == 0} {
        fail "no candidate of otkeep_$cell is admissible: [join [lmap name $names {format "%s (%s)" $name [join [dict get $objections $name] {; }]}] {, }]"
    }

    set fewest [lindex [lsort -integer [lmap name $admissible {value $results $name - sites}]] 0]
    set base [least_penalty $results [lmap name $admissible {
        expr {[value $results $name - sites] == $fewest ? $name : [continue]}
    }]]
    set limit [expr {(1.0 - $site_gain) * [value $results $base $rule_corner delay_ps]}]
    set pool [list $base]
    set declined {}
    foreach name $admissible {
        if {[value $results $name - sites] <= $fewest} continue
        if {[value $results $name $rule_corner delay_ps] <= $limit} {
            lappend pool $name
        } else {
            lappend declined $name
        }
    }
    set chosen [least_penalty $results $pool]
    return [dict create chosen $chosen base $base fewest $fewest admissible $admissible \
        declined $declined objections $objections]
}

# fault matrix and hand check

# Reads build/keeper/faults.txt, lines TEST PATCH CELL CORNER VALUE, into
# test, cell and corner, then patch.  Every test must meet every patch,
# and every cell and corner of a test must have every patch.
proc ::otkeep::keeper::read_faults {path} {
    variable fault_tests
    variable fault_patches
    set matrix [dict create]
    set seen [dict create]
    foreach entry [read_lines $path] {
        lassign $entry number line
        set words [regexp -all -inline {\S+} $line]
        lassign $words test patch cell corner value
        if {[llength $words] != 5 || $test ni $fault_tests || $patch ni $fault_patches
                || ![regexp {^otkeep_[a-z0-9]+_[0-9]+$} $cell] || ![regexp {^[a-z]+_n?[0-9]+$} $corner]
                || ![string is double -strict $value]} {
            fail "$path line $number is unreadable: $line"
        }
        if {[dict exists $matrix $test [list $cell $corner] $patch]} {
            fail "$path line $number repeats $test $patch $cell $corner"
        }
        dict set matrix $test [list $cell $corner] $patch $value
        dict set seen $test $patch 1
    }
    foreach test $fault_tests {
        foreach patch $fault_patches {
            if {![dict exists $seen $test $patch]} {
                fail "$path has no entry of $test with $patch"
            }
        }
        dict for {place values} [dict get $matrix $test] {
            foreach patch $fault_patches {
                if {![dict exists $values $patch]} {
                    fail "$path has no entry of $test with $patch on [join $place { at }]"
                }
            }
        }
    }
    return $matrix
}

# Answers the words of a generated file's first line that name its run.
proc ::otkeep::keeper::origin {path} {
    if {![regexp {^# (generated by [^;\n]+)} [read_text $path] -> words]} {
        fail "$path names no generator on its first line"
    }
    return $words
}

# Reads build/keeper/hand.txt, lines KEY VALUE, each key of studies/keeper_hand.tcl once.
proc ::otkeep::keeper::read_hand {path} {
    variable hand_keys
    set entries [dict create]
    foreach entry [read_lines $path] {
        lassign $entry number line
        if {![regexp {^(\w+)\s+(\S+)$} $line -> key value]} {
            fail "$path line $number is unreadable: $line"
        }
        if {[dict exists $entries $key]} {
            fail "$path line $number gives $key a second time"
        }
        dict set entries $key $value
    }
    foreach key $hand_keys {
        if {![dict exists $entries $key]} {
            fail "$path has no $key"
        }
        if {$key ni {cell corner} && ![string is double -strict [dict get $entries $key]]} {
            fail "$path gives $key as '[dict get $entries $key]', not a number"
        }
    }
    return $entries
}

# the page

proc ::otkeep::keeper::heading {text underline} {
    return [list $text [string repeat $underline [string length $text]] ""]
}

proc ::otkeep::keeper::figure {value {digits 4}} {
    return [format %.${digits}g $value]
}

proc ::otkeep::keeper::percent {value} {
    return [format %.1f [expr {$value * 100.0}]]
}

proc ::otkeep::keeper::page {results run cells corners conditions rows choices faults hand origins commit} {
    variable droop_bound
    variable xpeak_bound
    variable site_gain
    variable narrowest
    variable rule_corner
    variable tie_corner
    variable delay_corners
    variable contention_corner
    variable levels
    variable load

    set lines [list ".. generated by tclsh studies/keeper.tcl at commit $commit from the figures of $run; do not edit" ""]
    lappend lines {*}[heading "Keeper study" =]
    lappend lines "The keeper holds dyn high against leakage and noise on the inputs while X is low.\
        This page sizes it for each drawn domino cell from the cases that need one, and gives the figures that the choice rests on.\
        Every candidate is drawn under a study name by studies/keeper_draw.tcl, extracted by signoff extract through a study configuration in build/keeper,\
        and simulated with the corner's model section and signoff's simulator options, one ngspice session for each cell and corner.\
        The figures are those of $run." ""

    lappend lines {*}[heading "Forms" -]
    lappend lines "The single keeper is one pfet_01v8_hvt from VPWR to dyn, gated by X, of width W and length L.\
        Its whole gate loads X, so a keeper made weak by length slows the cell." ""
    lappend lines "The split keeper is a pfet of length 0.15 um gated by X, from dyn to a node keep, in series with a pfet of length L gated by VGND, from keep to VPWR.\
        Both are W wide. The long device sets the strength and X sees only the short gate." ""
    lappend lines "A catalogue entry names its keeper as W/L for the single form and as split:W/L for the split form, in um.\
        Each candidate is named otkeep_BASE_DRIVE_FORM_W_L, with W and L in hundredths of a um, and is never a library cell." ""
    lappend lines {*}[current_ratio $results $cells $corners]
    lappend lines [format "The candidates are both forms with W of %s um and L of %s um, on %s." \
        [sentence_list [lmap width $::otkeep::keeper::widths {::otkeep::format_um $width}]] \
        [sentence_list [lmap length $::otkeep::keeper::lengths {::otkeep::format_um $length}]] \
        [sentence_list [lmap cell $cells {format otkeep_%s $cell}]]] ""

    lappend lines {*}[heading "Benches" -]
    lappend lines "Every bench runs at the corners of the specification." ""
    lappend lines {*}[table {corner process "VDD (V)" "temperature (C)"} [lmap corner $corners {
        list $corner [dict get $conditions $corner process] [dict get $conditions $corner vdd] [dict get $conditions $corner temp]
    }]]
    lappend lines [format "The keeper current is the keeper's own drain current at a DC point with CLK high, the inputs low and X at 0 V, with dyn held at %s of VDD.\
        A rewritten copy of the extracted subcircuit brings out dyn and the keeper's terminal on dyn, and a source on that terminal carries the current." \
        [join [lmap {level share} $levels {format %g%% [expr {$share * 100}]}] " and "]] ""
    lappend lines "The noise hold is benches/noise.sp as benches/noise.tcl writes it for the candidates.\
        Every input is held at VDD/4 from the worst history through a 1 us evaluate, and the bench gives the droop of dyn below VDD and the peak of X, in % of VDD, at every corner." ""
    lappend lines [format "The delay is the slowest input to X at %g fF, at %s.\
        Each single enabling path is taken with each of its inputs rising last, with CLK already high, at the input slew of the datasheet bench, %g ps from 20 to 80%%.\
        The tied delay is the same for a copy of the extracted candidate with the gate of the keeper's X-gated device on VPWR, and the delay penalty is the delay over the tied delay, less one." \
        [expr {$load * 1000}] [join $delay_corners " and "] [expr {$::otkeep::datasheets::slew * 1000}]] ""
    lappend lines "The keeper-hold and charge-sharing figures are the measures of benches/margins.sp, as benches/margins.tcl writes it for the candidates, judged against the rows of the specification.\
        The contention row needs the candidate's own Liberty delay at the contention point, which the study does not characterise.\
        This page gives each candidate's evaluate delay at that point at $contention_corner, and the contention row is judged by signoff only for the adopted keepers.\
        At the other corners the deck runs without its contention instances." ""

    lappend lines {*}[heading "Rule" -]
    lappend lines [format "A candidate is admissible when W is at least %s um, when the noise hold keeps the droop of dyn under %g%% of VDD and X under %g%% of VDD at every corner,\
        and when the keeper-hold and charge-sharing rows of the specification are met.\
        Among the admissible candidates of a cell the library takes the least delay penalty at %s, and the penalty at %s breaks a tie.\
        A candidate with more sites than the best of the fewest sites is taken only when its delay at %s is at least %g%% below that best's." \
        [::otkeep::format_um $narrowest] $droop_bound $xpeak_bound $rule_corner $tie_corner $rule_corner [expr {$site_gain * 100}]] ""
    lappend lines "The study fails unless the keeper current falls with L at every corner, in each form and width, at both levels of dyn (DR-4)." ""

    lappend lines {*}[heading "Chosen keepers" -]
    set rows_text {}
    foreach cell $cells {
        set chosen [dict get $choices $cell chosen]
        lassign [candidate_of $chosen] -> form width length
        lappend rows_text [list otkeep_$cell [keeper_text $form $width $length] [catalogue_text $form $width $length] \
            [value $results $chosen - sites] [figure [value $results $chosen $rule_corner delay_ps]] \
            [percent [value $results $chosen $rule_corner penalty]]]
    }
    lappend lines "The catalogue column gives each keeper as -keeper spells it." ""
    lappend lines {*}[table [list cell keeper catalogue sites "delay at $rule_corner (ps)" "penalty at $rule_corner (%)"] $rows_text]

    foreach cell $cells {
        lappend lines {*}[cell_section $results $cell $corners [dict get $rows $cell] [dict get $choices $cell]]
    }

    lappend lines {*}[fault_section $faults [dict get $origins faults]]
    lappend lines {*}[hand_section $hand [dict get $origins hand]]
    return [join $lines \n]
}

# The split keeper's current against the single one's of the same size,
# over every cell, corner and level of dyn, at the smallest size.
proc ::otkeep::keeper::current_ratio {results cells corners} {
    variable levels
    variable widths
    variable lengths
    set width [lindex $widths 0]
    set length [lindex $lengths 0]
    set ratios {}
    foreach cell $cells {
        set single otkeep_${cell}_[tag single $width $length]
        set split otkeep_${cell}_[tag split $width $length]
        foreach corner $corners {
            foreach {level share} $levels {
                lappend ratios [expr {[value $results $split $corner current_${level}_ua] / [value $results $single $corner current_${level}_ua]}]
            }
        }
    }
    set ratios [lsort -real $ratios]
    return [list [format "The split %s/%s um keeper sources %.2f to %.2f of the current of the single keeper of the same size,\
        over every cell, corner and level of dyn in the current tables below, so a keeper's form is part of its strength." [::otkeep::format_um $width] [::otkeep::format_um $length] [lindex $ratios 0] [lindex $ratios end]] ""]
}

proc ::otkeep::keeper::cell_section {results cell corners rows choice} {
    variable levels
    variable delay_corners
    variable contention_corner
    variable rule_corner
    variable site_gain
    set names [lsort -command [list ::otkeep::keeper::by_candidate] [lmap name [dict keys $results] {
        expr {[lindex [candidate_of $name] 0] eq $cell ? $name : [continue]}
    }]]
    set lines [heading otkeep_$cell -]
    lappend lines {*}[heading "Keeper current" ~]
    foreach {level share} $levels {
        lappend lines [format "Drain current of the keeper in uA, dyn at %g%% of VDD." [expr {$share * 100}]] ""
        set table {}
        foreach name $names {
            lassign [candidate_of $name] -> form width length
            lappend table [list [keeper_text $form $width $length] {*}[lmap corner $corners {figure [value $results $name $corner current_${level}_ua]}]]
        }
        lappend lines {*}[table [list keeper {*}$corners] $table]
    }

    lappend lines {*}[heading "Noise hold" ~]
    lappend lines "Droop of dyn and peak of X in % of VDD, with every input at VDD/4 through a 1 us evaluate." ""
    set table {}
    foreach name $names {
        lassign [candidate_of $name] -> form width length
        set row [list [keeper_text $form $width $length]]
        foreach corner $corners {
            lappend row "[figure [value $results $name $corner noise_droop_pct] 3] / [figure [value $results $name $corner noise_xpeak_pct] 3]"
        }
        lappend table $row
    }
    lappend lines {*}[table [list keeper {*}[lmap corner $corners {format "%s droop / X" $corner}]] $table]

    lappend lines {*}[heading "Delay and margins" ~]
    set hold [dict get $rows hold]
    set sharing [dict get $rows sharing]
    lappend lines [format "Delays in ps at %g fF, penalties in %%, the keeper-hold droop in %% of VDD at %s, the greatest charge-sharing peak in %% of VDD over %s, and the contention-point evaluate delay in ps at %s." \
        [expr {$::otkeep::keeper::load * 1000}] [sentence_list [dict get $hold corners]] [sentence_list [dict get $sharing corners]] $contention_corner] ""
    set header [list keeper sites "area (um2)"]
    foreach corner $delay_corners {
        lappend header "delay $corner" "tied $corner" "penalty $corner"
    }
    lappend header "hold droop" "charge sharing" "contention $contention_corner" admissible
    set table {}
    foreach name $names {
        lassign [candidate_of $name] -> form width length
        set row [list [keeper_text $form $width $length] [value $results $name - sites] [figure [value $results $name - area_um2]]]
        foreach corner $delay_corners {
            lappend row [figure [value $results $name $corner delay_ps]] [figure [value $results $name $corner tied_delay_ps]] \
                [percent [value $results $name $corner penalty]]
        }
        lappend row [figure [greatest [lmap corner [dict get $hold corners] {value $results $name $corner hold_droop_pct}]] 3] \
            [figure [greatest [lmap corner [dict get $sharing corners] {value $results $name $corner sharing_pct}]] 3] \
            [figure [value $results $name $contention_corner contention_ps]] \
            [expr {[llength [dict get $choice objections $name]] == 0 ? "yes" : "no"}]
        lappend table $row
    }
    lappend lines {*}[table $header $table]

    lappend lines {*}[heading "Choice" ~]
    set chosen [dict get $choice chosen]
    set base [dict get $choice base]
    lassign [candidate_of $chosen] -> form width length
    set rejected [lmap name $names {expr {$name in [dict get $choice admissible] ? [continue] : $name}}]
    set count [llength [dict get $choice admissible]]
    if {$count == [llength $names]} {
        set text "All [llength $names] candidates are admissible."
    } else {
        set text [format "Of the %d candidates, %d are admissible." [llength $names] $count]
    }
    foreach name $rejected {
        lassign [candidate_of $name] -> other_form other_width other_length
        append text " The [keeper_text $other_form $other_width $other_length] keeper is not, because [join [dict get $choice objections $name] {, and }]."
    }
    lappend lines $text ""
    lassign [candidate_of $base] -> base_form base_width base_length
    set text [format "Of the admissible candidates on %d sites, the %s keeper has the least delay penalty at %s, %s%% against a delay of %s ps." \
        [dict get $choice fewest] [keeper_text $base_form $base_width $base_length] $rule_corner \
        [percent [value $results $base $rule_corner penalty]] [figure [value $results $base $rule_corner delay_ps]]]
    set declined [llength [dict get $choice declined]]
    set more [llength [lmap name [dict get $choice admissible] {
        expr {[value $results $name - sites] > [dict get $choice fewest] ? $name : [continue]}
    }]]
    if {$more > 0 && $declined == $more} {
        set fastest [lindex [lsort -real -index 1 [lmap name [dict get $choice declined] {
            list $name [value $results $name $rule_corner delay_ps]
        }]] 0 0]
        lassign [candidate_of $fastest] -> fastest_form fastest_width fastest_length
        append text [format " None of the %d admissible candidates on more sites is at least %g%% faster at %s.\
            The fastest of them, the %s keeper on %d sites, is %s%% faster." \
            $more [expr {$site_gain * 100}] $rule_corner [keeper_text $fastest_form $fastest_width $fastest_length] \
            [value $results $fastest - sites] \
            [percent [expr {1.0 - [value $results $fastest $rule_corner delay_ps] / [value $results $base $rule_corner delay_ps]}]]]
    } elseif {$more > 0} {
        append text [format " Of the %d admissible candidates on more sites, %d are at least %g%% faster at %s and are weighed by their penalty." \
            $more [expr {$more - $declined}] [expr {$site_gain * 100}] $rule_corner]
    }
    if {$chosen eq $base} {
        append text " The library takes the [keeper_text $base_form $base_width $base_length] keeper."
    } else {
        append text [format " The %s keeper on %d sites is %s%% faster at %s and has a penalty of %s%%, so the library takes it." \
            [keeper_text $form $width $length] [value $results $chosen - sites] \
            [percent [expr {1.0 - [value $results $chosen $rule_corner delay_ps] / [value $results $base $rule_corner delay_ps]}]] \
            $rule_corner [percent [value $results $chosen $rule_corner penalty]]]
    }
    lappend lines $text ""
    return $lines
}

# candidates in the order of the study: form, width, length
proc ::otkeep::keeper::by_candidate {a b} {
    lassign [candidate_of $a] -> form_a width_a length_a
    lassign [candidate_of $b] -> form_b width_b length_b
    foreach x [list [lsearch $::otkeep::keeper::forms $form_a] $width_a $length_a] \
            y [list [lsearch $::otkeep::keeper::forms $form_b] $width_b $length_b] {
        if {$x < $y} {
            return -1
        }
        if {$x > $y} {
            return 1
        }
    }
    return 0
}

proc ::otkeep::keeper::fault_section {matrix origin} {
    variable fault_tests
    variable fault_patches
    variable fault_words
    set lines [heading "Fault matrix" -]
    lappend lines "Each test of the specification and the noise hold is run on the clean design and with each planted fault of tests/faults,\
        the keeper removed, the keeper halved in width and the foot removed, on the library cells as the catalogue draws them at the commit named below.\
        The figures are those of build/keeper/faults.txt, $origin." ""
    foreach test $fault_tests {
        lappend lines {*}[heading [dict get $fault_words $test] ~]
        set table {}
        dict for {place values} [dict get $matrix $test] {
            lassign $place cell corner
            lappend table [list $cell $corner {*}[lmap patch $fault_patches {figure [dict get $values $patch]}]]
        }
        lappend lines {*}[table [list cell corner {*}[lmap patch $fault_patches {string map {_ " "} $patch}]] $table]
    }
    return $lines
}

proc ::otkeep::keeper::hand_section {hand origin} {
    dict with hand {}
    set lines [heading "Hand check" -]
    set inside [expr {$ratio >= $band_low && $ratio <= $band_high}]
    lappend lines [format "The noise-hold droop of %s at %s is predicted from DC operating points with every input at VDD/4.\
        The keeper's current of %s uA meets the pull-down's of %s uA with dyn at %s V, a droop of %s%% of VDD.\
        The bench gives %s%%, so the prediction is %s of the bench's figure, %s the band of %s to %s that a factor of 2 leaves outside.\
        The figures are those of build/keeper/hand.txt, %s." \
        $cell $corner [figure $keeper_current_ua] [figure $pulldown_current_ua] [figure $dyn_v] [figure $predicted_droop_pct] \
        [figure $bench_droop_pct] [figure $ratio 3] [expr {$inside ? "within" : "outside"}] $band_low $band_high $origin] ""
    return $lines
}

# main

proc ::otkeep::keeper::usage {} {
    fail "usage: tclsh studies/keeper.tcl ?-j N? ?--magic COMMAND? ?--cells \"CELL ...\"? ?--forms \"FORM ...\"? ?--corners \"CORNER ...\"? ?--render?"
}

proc ::otkeep::keeper::main {arguments} {
    variable root
    variable cells
    variable forms

    set options [read_options $arguments [dict create -j "" --magic "" --cells $cells --forms $forms --corners ""] --render]
    set folder [file join $root build keeper]
    set limits [file join $root signoff otkeep.limits.toml]
    set conditions [corner_conditions $limits]
    set all_corners [dict keys $conditions]
    set whole [expr {[dict get $options --cells] eq $cells && [dict get $options --forms] eq $forms
        && [dict get $options --corners] in [list "" $all_corners]}]
    set results_path [file join $folder results.txt]

    if {![dict get $options --render]} {
        set corners [dict get $options --corners]
        if {$corners eq ""} {
            set corners $all_corners
        }
        foreach corner $corners {
            if {![dict exists $conditions $corner]} {
                fail "$limits has no corner $corner"
            }
        }
        set workers [worker_count [dict get $options -j]]
        set magic [dict get $options --magic]
        if {$magic eq ""} {
            fail "--magic gives the Magic command; make keeper passes it"
        }
        run_study [candidates [dict get $options --cells] [dict get $options --forms]] $corners $conditions \
            $folder $workers $magic [expr {$whole ? "make keeper" : "a partial run of tclsh studies/keeper.tcl"}]
        if {!$whole} {
            puts "a partial run: wrote [file join build keeper results.txt], and chose no keeper"
            return
        }
    }

    # choice and page
    set text [read_text $results_path]
    if {![regexp {^# generated by tclsh studies/keeper.tcl in (make keeper) at commit ([^;]+);} $text -> how commit]} {
        fail "$results_path names no run of make keeper; run make keeper first"
    }
    set run "$how at commit $commit"
    set results [read_results $results_path $all_corners]
    set all [candidates $cells $forms]
    foreach candidate $all {
        if {![dict exists $results [dict get $candidate name]]} {
            fail "$results_path has no figure of [dict get $candidate name]"
        }
    }
    check_currents $results $all $all_corners
    set choices [dict create]
    set cell_rows [dict create]
    foreach cell $cells {
        dict set cell_rows $cell [rows $limits $cell $all_corners]
        dict set choices $cell [choose $results $cell $all_corners [dict get $cell_rows $cell]]
    }
    set faults [read_faults [file join $folder faults.txt]]
    set hand [read_hand [file join $folder hand.txt]]
    set origins [dict create faults [origin [file join $folder faults.txt]] hand [origin [file join $folder hand.txt]]]
    set out [file join $root doc keeper.rst]
    write_text $out [page $results $run $cells $all_corners $conditions $cell_rows $choices $faults $hand $origins [commit $root]]\n
    puts "wrote doc/keeper.rst"
    foreach cell $cells {
        set chosen [dict get $choices $cell chosen]
        lassign [candidate_of $chosen] -> form width length
        puts [format "otkeep_%s: -keeper %s (%s)" $cell [catalogue_text $form $width $length] $chosen]
    }
}

proc ::otkeep::keeper::elapsed {started} {
    return [format %.0f [expr {([clock milliseconds] - $started) / 1000.0}]]
}

proc ::otkeep::keeper::run_study {candidates corners conditions folder workers magic how} {
    variable root
    set commit [commit $root]
    set started [clock milliseconds]
    foreach part {lef cells extracted copies decks runs signoff} {
        file delete -force [file join $folder $part]
    }
    file delete [file join $folder results.txt]
    file mkdir $folder

    # draw and extract
    draw $candidates $folder $magic
    puts "drew [llength $candidates] candidates in [elapsed $started] s"
    set config [file join $folder study.toml]
    write_text $config [study_config $candidates $folder $commit]
    set step [clock milliseconds]
    extract $config $folder $workers
    puts "extracted them in [elapsed $step] s"

    # rewritten copies
    set extracted [file join $folder extracted]
    set copies [file join $folder copies]
    set ports [dict create]
    foreach candidate $candidates {
        set name [dict get $candidate name]
        set path [file join $extracted $name.spice]
        set copy [rewritten [read_text $path] $path $name]
        write_text [file join $copies $name.spice] [dict get $copy text]
        set cell [dict get $candidate cell]
        if {[dict exists $ports $cell] && [dict get $ports $cell] ne [dict get $copy ports]} {
            fail "the candidates of otkeep_$cell differ in their ports"
        }
        dict set ports $cell [dict get $copy ports]
    }

    # sessions
    set cells {}
    foreach candidate $candidates {
        if {[dict get $candidate cell] ni $cells} {
            lappend cells [dict get $candidate cell]
        }
    }
    set sessions {}
    set plans [dict create]
    foreach cell $cells {
        set members [lmap candidate $candidates {expr {[dict get $candidate cell] eq $cell ? $candidate : [continue]}}]
        foreach corner $corners {
            set decks [file join $folder decks $cell $corner]
            set run [file join $folder runs $cell $corner]
            file mkdir $decks $run
            lassign [session_parts $cell $members [dict get $ports $cell] [dict get $conditions $corner] $corner $extracted $copies] parts delays
            foreach part $parts {
                lassign $part name deck
                write_text [file join $decks $name.sp] $deck
            }
            write_text [file join $run main.sp] [session_deck "keeper study of otkeep_$cell at $corner" $parts $decks]
            lappend sessions [list $cell/$corner $run [session_cost $cell $corner [llength $members]]]
            dict set plans $cell/$corner [dict create cell $cell corner $corner members $members \
                parts [lmap part $parts {lindex $part 0}] run $run delays $delays]
        }
    }

    # the longest sessions first
    set runs [lmap session [lsort -real -decreasing -index 2 $sessions] {lrange $session 0 1}]
    set step [clock milliseconds]
    set times [run_sessions $runs $workers]
    puts "ran [llength $runs] sessions on $workers workers in [elapsed $step] s"

    # figures
    set lines {}
    foreach candidate $candidates {
        set name [dict get $candidate name]
        lassign [footprint [file join $folder lef $name.lef] $name] sites area
        lappend lines [list $name - sites $sites] [list $name - area_um2 $area]
    }
    foreach cell $cells {
        foreach corner $corners {
            set plan [dict get $plans $cell/$corner]
            set logs [split_log [file join [dict get $plan run] run.log] [dict get $plan parts]]
            lappend lines {*}[session_figures $cell [dict get $plan members] $corner [dict get $conditions $corner] \
                $logs [dict get $plan delays]]
        }
    }
    set ordered {}
    foreach candidate $candidates {
        foreach line $lines {
            if {[lindex $line 0] eq [dict get $candidate name]} {
                lappend ordered [join $line]
            }
        }
    }
    set header "# generated by tclsh studies/keeper.tcl in $how at commit $commit; each line is candidate, corner, figure and value"
    set times_text [join [lmap {key seconds} $times {format "%s %.0f s" $key $seconds}] ", "]
    write_text [file join $folder results.txt] [join [list $header "# session times: $times_text" \
        "# the whole run took [elapsed $started] s on $workers workers" {*}$ordered] \n]\n
    puts "wrote build/keeper/results.txt after [elapsed $started] s"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::otkeep::keeper::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
